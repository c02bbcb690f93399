`timescale 1ns/1ps
// Bench wrapper that runs the column benches' self-test from glacol_seq under d_cosim in ngspice.
// Each column run (benches/columns.py) simulates one column with its own sequencer on its pins and
// its Q. The fail map goes to sequencer.txt in the run folder once the sequencer is done.
module glacol_seq_cosim #(
    parameter int FIRST_ROW = 0,
    parameter int ROWS = 16
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       q,
    output logic [3:0] addr,
    output logic       wlen,
    output logic [1:0] op,
    output logic       stb
);

    logic started = 1'b0;
    logic done;
    logic [31:0] fail;

    glacol_seq #(.FIRST_ROW(FIRST_ROW), .ROWS(ROWS)) seq (
        .clk, .rst, .start, .q, .addr, .wlen, .op, .stb, .fail, .done);

    always @(posedge start) started <= 1'b1;

    always @(done) begin
        if (started && done === 1'b1) begin
            int file;
            file = $fopen("sequencer.txt", "w");
            $fdisplay(file, "rows %0d %0d", FIRST_ROW, ROWS);
            $fdisplay(file, "map %08h", fail);
            $fdisplay(file, "done_ns %0.1f", $realtime);
            $fclose(file);
        end
    end

endmodule
