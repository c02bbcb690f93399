`timescale 1ns/1ps
// Bench wrapper that runs the column benches' self-test from glacol_seq under d_cosim in ngspice.
// The benches carry three columns (clean, a supply short, a ground short) on one set of pin drivers,
// so each column gets its own sequencer on its own Q, and the clean column's sequencer drives the
// pins. The other two run in lockstep and only capture, and any clock in which their pins differ is
// counted. Each fail map goes to sequencer.txt in the run folder once every sequencer is done.
module glacol_seq_cosim #(
    parameter int FIRST_ROW = 0,
    parameter int ROWS = 16
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       q_clean,
    input  logic       q_sup,
    input  logic       q_gnd,
    output logic [3:0] addr,
    output logic       wlen,
    output logic [1:0] op,
    output logic       stb
);

    logic started = 1'b0;
    logic [2:0] done;
    logic [31:0] fail [3];
    logic [7:0] pins [3];
    int differ = 0;

    glacol_seq #(.FIRST_ROW(FIRST_ROW), .ROWS(ROWS)) seq_clean (
        .clk, .rst, .start, .q(q_clean), .addr(pins[0][7:4]), .wlen(pins[0][3]), .op(pins[0][2:1]),
        .stb(pins[0][0]), .fail(fail[0]), .done(done[0]));
    glacol_seq #(.FIRST_ROW(FIRST_ROW), .ROWS(ROWS)) seq_sup (
        .clk, .rst, .start, .q(q_sup), .addr(pins[1][7:4]), .wlen(pins[1][3]), .op(pins[1][2:1]),
        .stb(pins[1][0]), .fail(fail[1]), .done(done[1]));
    glacol_seq #(.FIRST_ROW(FIRST_ROW), .ROWS(ROWS)) seq_gnd (
        .clk, .rst, .start, .q(q_gnd), .addr(pins[2][7:4]), .wlen(pins[2][3]), .op(pins[2][2:1]),
        .stb(pins[2][0]), .fail(fail[2]), .done(done[2]));

    assign {addr, wlen, op, stb} = pins[0];

    always @(posedge start) started <= 1'b1;

    always @(posedge clk) begin
        if (pins[1] !== pins[0] || pins[2] !== pins[0]) differ <= differ + 1;
    end

    always @(done) begin
        if (started && done === 3'b111) begin
            int file;
            file = $fopen("sequencer.txt", "w");
            $fdisplay(file, "rows %0d %0d", FIRST_ROW, ROWS);
            $fdisplay(file, "clean %08h", fail[0]);
            $fdisplay(file, "sup %08h", fail[1]);
            $fdisplay(file, "gnd %08h", fail[2]);
            $fdisplay(file, "pins_differ %0d", differ);
            $fdisplay(file, "done_ns %0.1f", $realtime);
            $fclose(file);
        end
    end

endmodule
