// Self-test sequencer of one Glacol column.
// On a rising edge of start it walks the rows through Test 1 (shorts to supply) and then Test 2
// (shorts to ground), one test every seven clocks, and captures Q into the fail map as each test's
// word-line enable falls. Bit ROW holds Test 1 of a row and bit 16 + ROW its Test 2. OP changes three
// clocks ahead of the next WLEN, the address one clock ahead, and STB rises four clocks after WLEN.
// From power-up, rst must be held for two clocks.
module glacol_seq #(
    parameter int FIRST_ROW = 0,
    parameter int ROWS = 16
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic        q,
    output logic [3:0]  addr,
    output logic        wlen,
    output logic [1:0]  op,
    output logic        stb,
    output logic [31:0] fail,
    output logic        done
);

    localparam logic [1:0] OP_READ = 2'b00;
    localparam logic [1:0] OP_TEST1 = 2'b10;
    localparam logic [1:0] OP_TEST2 = 2'b11;
    localparam logic [3:0] LAST_ROW = 4'(FIRST_ROW + ROWS - 1);

    // clocks from WLEN's rise to STB and to the capture, and from an OP change to WLEN
    localparam logic [2:0] STROBE_TICK = 3'd3;
    localparam logic [2:0] CAPTURE_TICK = 3'd4;
    localparam logic [1:0] MODE_WAIT = 2'd2;

    typedef enum logic [1:0] {IDLE, ARM, PULSE, GAP} state_t;

    state_t state;
    logic [2:0] tick;
    logic [1:0] wait_count;
    logic second_test;
    logic start_last;

    // A start held high launches one walk, so done and the map stay until start is raised again.
    // A start held through a reset launches none.
    always_ff @(posedge clk) begin
        if (rst) begin
            start_last <= 1'b1;
        end else begin
            start_last <= start;
        end
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            state <= IDLE;
            tick <= '0;
            wait_count <= '0;
            second_test <= 1'b0;
            wlen <= 1'b0;
            stb <= 1'b0;
            fail <= '0;
            done <= 1'b0;

            // A reset in a test moves A and OP a clock after WLEN falls, as a walk does, so no word
            // line opens on another row and the mode never changes under WLEN.
            if (!wlen) begin
                addr <= '0;
                op <= OP_READ;
            end
        end else begin
            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        op <= OP_TEST1;
                        addr <= 4'(FIRST_ROW);
                        second_test <= 1'b0;
                        fail <= '0;
                        done <= 1'b0;
                        wait_count <= MODE_WAIT;
                        state <= ARM;
                    end else begin
                        addr <= '0;
                        op <= OP_READ;
                    end
                end

                // address and mode stable, WLEN low
                ARM: begin
                    if (wait_count == '0) begin
                        wlen <= 1'b1;
                        tick <= '0;
                        state <= PULSE;
                    end else begin
                        wait_count <= wait_count - 2'd1;
                    end
                end

                PULSE: begin
                    tick <= tick + 3'd1;
                    if (tick == STROBE_TICK) begin
                        stb <= 1'b1;
                    end
                    if (tick == CAPTURE_TICK) begin
                        wlen <= 1'b0;
                        stb <= 1'b0;
                        fail[{second_test, addr}] <= q;
                        state <= GAP;
                    end
                end

                // WLEN low for a clock before the address moves, so no word line opens on the old row
                GAP: begin
                    wait_count <= '0;
                    state <= ARM;
                    if (addr != LAST_ROW) begin
                        addr <= addr + 4'd1;
                    end else if (!second_test) begin
                        second_test <= 1'b1;
                        op <= OP_TEST2;
                        addr <= 4'(FIRST_ROW);
                        wait_count <= MODE_WAIT;
                    end else begin
                        op <= OP_READ;
                        addr <= '0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
