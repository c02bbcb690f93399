`timescale 1ns/1ps

// Power-up reset of glacol_seq in Icarus: every output bit known after a reset of two clocks
module glacol_seq_reset;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic start = 1'bx;
    logic q = 1'bx;

    logic [3:0] addr;
    logic wlen;
    logic [1:0] op;
    logic stb;
    logic [31:0] fail;
    logic done;

    int unknown_outputs = 0;

    glacol_seq sequencer (
        .clk(clk), .rst(rst), .start(start), .q(q),
        .addr(addr), .wlen(wlen), .op(op), .stb(stb), .fail(fail), .done(done)
    );

    always #5 clk = ~clk;

    function automatic int unknown_bits(input logic [40:0] bits);
        int count = 0;
        for (int i = 0; i < 41; i++)
            if ($isunknown(bits[i]))
                count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count;
        count = unknown_bits({addr, wlen, op, stb, fail, done});
        unknown_outputs += count;
        if (count != 0)
            $display("FAIL %s: addr %b, wlen %b, op %b, stb %b, fail %b, done %b", when, addr, wlen, op,
                     stb, fail, done);
    endtask

    initial begin
        // Reset is held for exactly two rising edges while start and q are still unknown, as they
        // are when the MCU's own logic comes out of power-up alongside the sequencer. The first edge
        // drops WLEN and the second parks A and OP, which never move on the edge that WLEN falls.
        #1;
        $display("before the first clock, %0d of 41 output bits unknown",
                 unknown_bits({addr, wlen, op, stb, fail, done}));
        repeat (2) @(negedge clk);
        rst = 1'b0;
        sample("after a reset of two clocks");

        // idle with start low, q still unknown
        start = 1'b0;
        repeat (4) @(negedge clk);
        sample("four idle clocks after reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
