`timescale 1ns/1ps

// Drives the behavioural column through each pin rule, met at its limit and broken by 0.5 ns
module column_rules;

    logic [3:0] addr = 4'd0;
    logic wlen = 1'b0;
    logic [1:0] op = 2'b00;
    logic stb = 1'b0;
    logic supply_short = 1'b1;
    logic ground_short = 1'b0;
    logic q;
    logic [31:0] breaches;
    int counted;

    glacol_column column (
        .addr(addr), .wlen(wlen), .op(op), .stb(stb), .supply_short(supply_short),
        .ground_short(ground_short), .q(q), .breaches(breaches)
    );

    task automatic report(input string name);
        $display("case %s %0d", name, breaches - counted);
        counted = breaches;
    endtask

    initial begin
        #100;
        counted = breaches;

        // every rule met exactly at its limit, WLEN low for 10 ns between the two pulses
        op = 2'b10;
        #19 addr = 4'd1;
        #1 wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #9 addr = 4'd2;
        #1 wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("legal");

        op = 2'b11;
        #19.5 wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("mode_setup");

        op = 2'b10;
        #20 wlen = 1'b1;
        #10 op = 2'b11;
        #30 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("mode_while_high");

        #19.5 addr = 4'd4;
        #0.5 wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("addr_setup");

        wlen = 1'b1;
        #20 addr = 4'd3;
        #20 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("addr_while_high");

        wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #9.5 wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("wlen_low_short");

        addr = 4'bxxxx;
        #10 addr = 4'd0;
        #50;
        report("addr_unknown");

        wlen = 1'b1;
        #39.5 stb = 1'b1;
        #10.5 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("strobe_early");

        stb = 1'b1;
        #5 stb = 1'b0;
        #50;
        report("strobe_while_low");

        wlen = 1'b1;
        #40 stb = 1'b1;
        #10 wlen = 1'b0;
        #1 stb = 1'b0;
        #50;
        report("wlen_fell_under_strobe");

        // an abort: WLEN, STB, OP and the address all drop in one step, so OP and the address each
        // move under a falling WLEN
        op = 2'b10;
        addr = 4'd5;
        #20 wlen = 1'b1;
        #40 stb = 1'b1;
        #5;
        wlen = 1'b0;
        stb = 1'b0;
        op = 2'b00;
        addr = 4'd0;
        #50;
        report("abort");

        // decision 2 ns after STB, Test 1 on the supply short and Test 2 on the ground short
        op = 2'b11;
        #20 wlen = 1'b1;
        #1 $display("q %s %b", "after_rise", q);
        #39 stb = 1'b1;
        #1.9 $display("q %s %b", "before_decision", q);
        #0.2 $display("q %s %b", "test2_clean", q);
        #7.9 wlen = 1'b0;
        stb = 1'b0;
        #30 $display("q %s %b", "held_after_fall", q);
        ground_short = 1'b1;
        #20 wlen = 1'b1;
        #40 stb = 1'b1;
        #2.1 $display("q %s %b", "test2_ground", q);
        #7.9 wlen = 1'b0;
        stb = 1'b0;
        #10 op = 2'b10;
        supply_short = 1'b0;
        #20 wlen = 1'b1;
        #40 stb = 1'b1;
        #2.1 $display("q %s %b", "test1_clean", q);
        #7.9 wlen = 1'b0;
        stb = 1'b0;
        #50;
        report("decisions");

        // WLEN falls before the decision lands, so Q stays unknown
        supply_short = 1'b1;
        #20 wlen = 1'b1;
        #40 stb = 1'b1;
        #1 wlen = 1'b0;
        stb = 1'b0;
        #5 $display("q %s %b", "fell_before_decision", q);
        #50;

        $finish;
    end

endmodule
