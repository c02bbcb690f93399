`timescale 1ns/1ps

// Self-checking testbench of glacol_seq on behavioural columns with planted shorts
module glacol_seq_tb;

    localparam int COLUMNS = 5;
    localparam int SHORT_WALK = 4;
    localparam int WALK_LIMIT = 400;
    localparam int CLOCK_LIMIT = 5000;

    localparam logic [1:0] OP_READ = 2'b00;
    localparam logic [1:0] OP_TEST1 = 2'b10;
    localparam logic [1:0] OP_TEST2 = 2'b11;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic [COLUMNS-1:0] start = '0;
    logic [COLUMNS-1:0] supply_short = '0;
    logic [COLUMNS-1:0] ground_short = '0;

    logic [COLUMNS-1:0][3:0] addr;
    logic [COLUMNS-1:0] wlen;
    logic [COLUMNS-1:0][1:0] op;
    logic [COLUMNS-1:0] stb;
    logic [COLUMNS-1:0] q;
    logic [COLUMNS-1:0][31:0] fail;
    logic [COLUMNS-1:0] done;
    logic [COLUMNS-1:0][31:0] breaches;

    int failures = 0;
    int clocks = 0;

    // pulses seen in the current walk, by the monitor below
    int wlen_pulses [COLUMNS];
    int stb_pulses [COLUMNS];
    logic [COLUMNS-1:0] wlen_seen = '0;
    logic [COLUMNS-1:0] stb_seen = '0;
    logic [COLUMNS-1:0] done_seen = '0;

    always #5 clk = ~clk;

    // count-limited watchdog, so a stuck sequence ends without a figure line
    always @(posedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) begin
            $display("error: bench still running after %0d clocks", CLOCK_LIMIT);
            $fatal(1);
        end
    end

    // four full columns and a two-row walk
    for (genvar c = 0; c < COLUMNS - 1; c++) begin : full
        glacol_seq sequencer (
            .clk(clk), .rst(rst), .start(start[c]), .q(q[c]),
            .addr(addr[c]), .wlen(wlen[c]), .op(op[c]), .stb(stb[c]), .fail(fail[c]), .done(done[c])
        );
        glacol_column column (
            .addr(addr[c]), .wlen(wlen[c]), .op(op[c]), .stb(stb[c]),
            .supply_short(supply_short[c]), .ground_short(ground_short[c]),
            .q(q[c]), .breaches(breaches[c])
        );
    end

    glacol_seq #(.FIRST_ROW(3), .ROWS(2)) short_sequencer (
        .clk(clk), .rst(rst), .start(start[SHORT_WALK]), .q(q[SHORT_WALK]),
        .addr(addr[SHORT_WALK]), .wlen(wlen[SHORT_WALK]), .op(op[SHORT_WALK]), .stb(stb[SHORT_WALK]),
        .fail(fail[SHORT_WALK]), .done(done[SHORT_WALK])
    );
    glacol_column short_column (
        .addr(addr[SHORT_WALK]), .wlen(wlen[SHORT_WALK]), .op(op[SHORT_WALK]), .stb(stb[SHORT_WALK]),
        .supply_short(supply_short[SHORT_WALK]), .ground_short(ground_short[SHORT_WALK]),
        .q(q[SHORT_WALK]), .breaches(breaches[SHORT_WALK])
    );

    function automatic int first_row(int c);
        return c == SHORT_WALK ? 3 : 0;
    endfunction

    function automatic int rows(int c);
        return c == SHORT_WALK ? 2 : 16;
    endfunction

    // From the start edge: three clocks to the first WLEN, seven a test, two more at the change
    // to Test 2 and one to done after the last WLEN falls (228 clocks for sixteen rows).
    function automatic int walk_clocks(int c);
        return 14 * rows(c) + 4;
    endfunction

    function automatic logic [31:0] expected_map(int c);
        logic [31:0] row_bits;
        row_bits = ((32'd1 << rows(c)) - 32'd1) << first_row(c);
        return (supply_short[c] ? row_bits : 32'd0) | (ground_short[c] ? row_bits << 16 : 32'd0);
    endfunction

    function automatic string label(int c);
        string shorts;
        if (supply_short[c] && ground_short[c])
            shorts = "supply and ground shorts";
        else if (supply_short[c])
            shorts = "supply short";
        else if (ground_short[c])
            shorts = "ground short";
        else
            shorts = "no short";
        if (c == SHORT_WALK)
            return $sformatf("column %0d (rows 3 and 4, %s)", c, shorts);
        return $sformatf("column %0d (%s)", c, shorts);
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic check_idle(input int c, input string when);
        check(addr[c] === 4'd0 && wlen[c] === 1'b0 && op[c] === OP_READ && stb[c] === 1'b0,
              $sformatf("%s %s: addr %h, wlen %b, op %b, stb %b, expected all 0", label(c), when,
                        addr[c], wlen[c], op[c], stb[c]));
    endtask

    task automatic check_reset(input int c, input string when);
        check_idle(c, when);
        check(fail[c] === 32'd0 && done[c] === 1'b0,
              $sformatf("%s %s: fail map %h, done %b, expected 0", label(c), when, fail[c], done[c]));
    endtask

    // Each WLEN pulse must carry the next row and test of the walk, in order.
    always @(negedge clk) begin
        int row;
        logic [1:0] mode;

        for (int c = 0; c < COLUMNS; c++) begin
            if (wlen[c] === 1'b1 && !wlen_seen[c]) begin
                row = first_row(c) + wlen_pulses[c] % rows(c);
                mode = wlen_pulses[c] < rows(c) ? OP_TEST1 : OP_TEST2;
                check(wlen_pulses[c] < 2 * rows(c) && op[c] === mode && addr[c] === 4'(row),
                      $sformatf("%s: WLEN pulse %0d carries op %b, addr %0d, expected op %b, addr %0d",
                                label(c), wlen_pulses[c] + 1, op[c], addr[c], mode, row));
                wlen_pulses[c]++;
            end
            if (stb[c] === 1'b1 && !stb_seen[c])
                stb_pulses[c]++;
            if (done[c] === 1'b1 && !done_seen[c]) begin
                check(wlen_pulses[c] == 2 * rows(c) && stb_pulses[c] == 2 * rows(c),
                      $sformatf("%s: %0d WLEN and %0d STB pulses in the walk, expected %0d of each",
                                label(c), wlen_pulses[c], stb_pulses[c], 2 * rows(c)));
                wlen_pulses[c] = 0;
                stb_pulses[c] = 0;
            end
            wlen_seen[c] = wlen[c] === 1'b1;
            stb_seen[c] = stb[c] === 1'b1;
            done_seen[c] = done[c] === 1'b1;
        end
    end

    // start has just been sampled: map and done cleared, Test 1 on the first row, WLEN still low
    task automatic check_started(input logic [COLUMNS-1:0] columns, input string when);
        for (int c = 0; c < COLUMNS; c++) begin
            if (columns[c]) begin
                check(fail[c] === 32'd0 && done[c] === 1'b0,
                      $sformatf("%s, %s: fail map %h, done %b after start, expected 0", label(c), when,
                                fail[c], done[c]));
                check(op[c] === OP_TEST1 && addr[c] === 4'(first_row(c)) && wlen[c] === 1'b0,
                      $sformatf("%s, %s: op %b, addr %0d, wlen %b after start, expected op 10, addr %0d, wlen 0",
                                label(c), when, op[c], addr[c], wlen[c], first_row(c)));
            end
        end
    endtask

    // Wait for done on every column in play, and check the map and the walk's length.
    task automatic finish(input logic [COLUMNS-1:0] columns, input string when);
        logic [COLUMNS-1:0] waiting;

        waiting = columns;
        for (int k = 1; k <= WALK_LIMIT && waiting != '0; k++) begin
            @(negedge clk);
            for (int c = 0; c < COLUMNS; c++) begin
                if (waiting[c] && done[c] === 1'b1) begin
                    waiting[c] = 1'b0;
                    $display("%s, %s: done after %0d clocks", label(c), when, k);
                    check(k == walk_clocks(c),
                          $sformatf("%s, %s: done after %0d clocks, expected %0d", label(c), when, k,
                                    walk_clocks(c)));
                    check(fail[c] === expected_map(c),
                          $sformatf("%s, %s: fail map %h, expected %h", label(c), when, fail[c],
                                    expected_map(c)));
                    check_idle(c, $sformatf("at done, %s", when));
                end
            end
        end

        for (int c = 0; c < COLUMNS; c++)
            check(!waiting[c], $sformatf("%s, %s: no done within %0d clocks", label(c), when, WALK_LIMIT));
    endtask

    task automatic walk(input logic [COLUMNS-1:0] columns, input string when);
        @(negedge clk);
        start = columns;
        @(negedge clk);
        start = '0;
        check_started(columns, when);
        finish(columns, when);
    endtask

    task automatic plant(input logic [COLUMNS-1:0] supply, input logic [COLUMNS-1:0] ground);
        supply_short = supply;
        ground_short = ground;
    endtask

    localparam logic [COLUMNS-1:0] EVERY = '1;
    localparam logic [COLUMNS-1:0] FULL = 5'b01111;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int c = 0; c < COLUMNS; c++) begin
            wlen_pulses[c] = 0;
            stb_pulses[c] = 0;
        end

        // power-up reset
        rst = 1'b1;
        repeat (3) @(negedge clk);
        rst = 1'b0;
        for (int c = 0; c < COLUMNS; c++)
            check_reset(c, "after power-up reset");

        // first walk: clean, supply, ground, both, and both on the two-row walk
        plant(5'b11010, 5'b11100);
        walk(EVERY, "first walk");

        // done and the map hold while start stays low
        repeat (20) @(negedge clk);
        for (int c = 0; c < COLUMNS; c++)
            check(done[c] === 1'b1 && fail[c] === expected_map(c),
                  $sformatf("%s: done %b, fail map %h 20 clocks after the walk, expected 1 and %h",
                            label(c), done[c], fail[c], expected_map(c)));

        // second walk with other shorts, which must leave none of the first map
        plant(5'b11001, 5'b00011);
        walk(EVERY, "second walk");

        // Start held high through done: one walk, then done and the map hold until start falls,
        // and a new rising edge starts the next walk.
        plant(5'b00110, 5'b01010);
        @(negedge clk);
        start = FULL;
        @(negedge clk);
        check_started(FULL, "start held");
        finish(FULL, "start held");
        repeat (20) @(negedge clk);
        for (int c = 0; c < COLUMNS - 1; c++)
            check(done[c] === 1'b1 && fail[c] === expected_map(c) && wlen_pulses[c] == 0,
                  $sformatf("%s: done %b, fail map %h, %0d WLEN pulses 20 clocks after done with start held, expected 1, %h, 0",
                            label(c), done[c], fail[c], wlen_pulses[c], expected_map(c)));
        start = '0;
        plant(5'b01001, 5'b00110);
        walk(FULL, "start raised again");

        // Reset in Test 2, on the clock where STB is high
        plant(5'b11010, 5'b11100);
        @(negedge clk);
        start = EVERY;
        @(negedge clk);
        start = '0;
        repeat (149) @(negedge clk);
        for (int c = 0; c < COLUMNS - 1; c++) begin
            check(wlen[c] === 1'b1 && stb[c] === 1'b1 && op[c] === OP_TEST2,
                  $sformatf("%s: wlen %b, stb %b, op %b before the reset, expected 1, 1, 11", label(c),
                            wlen[c], stb[c], op[c]));
        end
        check(fail[1] !== 32'd0, "column 1 has an empty fail map before the reset");
        // WLEN and STB drop at the first reset edge, A and OP follow a clock later
        rst = 1'b1;
        @(negedge clk);
        for (int c = 0; c < COLUMNS; c++) begin
            check(wlen[c] === 1'b0 && stb[c] === 1'b0 && fail[c] === 32'd0 && done[c] === 1'b0,
                  $sformatf("%s one clock into a reset in Test 2: wlen %b, stb %b, fail map %h, done %b, expected 0",
                            label(c), wlen[c], stb[c], fail[c], done[c]));
            if (c < COLUMNS - 1)
                check(addr[c] === 4'd4 && op[c] === OP_TEST2,
                      $sformatf("%s one clock into a reset in Test 2: addr %0d, op %b moved with WLEN, expected 4 and 11",
                                label(c), addr[c], op[c]));
        end
        @(negedge clk);
        rst = 1'b0;
        for (int c = 0; c < COLUMNS; c++) begin
            check_reset(c, "two clocks into a reset in Test 2");
            wlen_pulses[c] = 0;
            stb_pulses[c] = 0;
        end
        repeat (5) @(negedge clk);
        for (int c = 0; c < COLUMNS; c++)
            check_reset(c, "five clocks after the reset");
        walk(EVERY, "walk after the reset");

        // a start held high through a reset launches no walk
        @(negedge clk);
        start = EVERY;
        rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        repeat (10) @(negedge clk);
        for (int c = 0; c < COLUMNS; c++)
            check(wlen_pulses[c] == 0 && op[c] === 2'b00 && done[c] === 1'b0,
                  $sformatf("%s: %0d WLEN pulses, op %b, done %b with start held through a reset, expected 0, 00, 0",
                            label(c), wlen_pulses[c], op[c], done[c]));
        start = '0;
        @(negedge clk);
        walk(EVERY, "walk after a start held through reset");

        // pin rules broken anywhere in the run
        for (int c = 0; c < COLUMNS; c++) begin
            if (breaches[c] != 0) begin
                failures += breaches[c];
                $display("FAIL: %s broke the pin rules %0d times in the run", label(c), breaches[c]);
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
