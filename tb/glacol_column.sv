`timescale 1ns/1ps

// Behavioural Glacol column for the sequencer benches (not for synthesis)
module glacol_column #(
    parameter real DECISION_NS = 2.0,
    parameter real READ_NS = 6.5
) (
    input  logic [3:0]  addr,
    input  logic        wlen,
    input  logic [1:0]  op,
    input  logic        stb,
    input  logic        supply_short,
    input  logic        ground_short,
    output logic        q,
    output logic [31:0] breaches
);

    localparam logic [1:0] OP_READ = 2'b00;
    localparam logic [1:0] OP_TEST1 = 2'b10;
    localparam logic [1:0] OP_TEST2 = 2'b11;

    // pin rules of the top cell
    localparam realtime MODE_SETUP_NS = 20.0;
    localparam realtime ADDR_SETUP_NS = 1.0;
    localparam realtime WLEN_LOW_NS = 10.0;
    localparam realtime STROBE_NS = 40.0;
    localparam realtime TOLERANCE_NS = 0.001;

    realtime wlen_rise = -1.0e9;
    realtime wlen_fall = -1.0e9;
    realtime op_change = -1.0e9;
    realtime addr_change = -1.0e9;
    realtime wlen_drop = -1.0e9;

    logic wlen_last = 1'bx;
    logic stb_last = 1'bx;
    logic [1:0] op_last = 2'bxx;
    logic [3:0] addr_last = 4'bxxxx;

    // bumped on every WLEN edge, so a decision still pending from an earlier pulse never lands
    int pulse = 0;

    // Pins that start known raise no event, so their first values are taken here.
    initial begin
        q = 1'bx;
        breaches = 0;
        #0;
        wlen_last = wlen;
        stb_last = stb;
        op_last = op;
        addr_last = addr;
    end

    task automatic breach(input string rule);
        breaches = breaches + 1;
        $display("column breach in %m: %s at %0.3f ns", rule, $realtime);
    endtask

    // latch decision, dropped if WLEN moves before it lands
    event decision;
    int decision_pulse;
    real decision_delay;
    logic decision_verdict;

    task automatic decide(input int own_pulse, input real delay, input logic verdict);
        decision_pulse = own_pulse;
        decision_delay = delay;
        decision_verdict = verdict;
        -> decision;
    endtask

    always @(decision) begin
        int own_pulse;
        logic verdict;

        own_pulse = decision_pulse;
        verdict = decision_verdict;
        #(decision_delay);
        if (pulse == own_pulse)
            q = verdict;
    end

    // Every check waits #0 after its own edge and records its edge time before that wait. The
    // sequencer moves several pins in one nonblocking update, so only then do the other pins show
    // the values of this time step.

    always @(wlen) begin
        logic rising, falling;
        realtime previous_fall;

        rising = wlen === 1'b1 && wlen_last !== 1'b1;
        falling = wlen === 1'b0 && wlen_last !== 1'b0;
        previous_fall = wlen_fall;
        if (rising) begin
            wlen_rise = $realtime;
            pulse++;
            q = 1'bx;
        end
        if (falling && wlen_last === 1'b1)
            wlen_drop = $realtime;
        if (falling) begin
            wlen_fall = $realtime;
            pulse++;
        end
        if ($isunknown(wlen) && !$isunknown(wlen_last))
            breach("WLEN went unknown");
        wlen_last = wlen;

        #0;
        if (rising) begin
            if ($realtime - op_change < MODE_SETUP_NS - TOLERANCE_NS)
                breach("OP changed less than 20 ns before WLEN rose");
            if ($realtime - addr_change < ADDR_SETUP_NS - TOLERANCE_NS)
                breach("address changed less than 1 ns before WLEN rose");
            if ($realtime - previous_fall < WLEN_LOW_NS - TOLERANCE_NS)
                breach("WLEN low for less than 10 ns between operations");
            if (op === OP_READ)
                decide(pulse, READ_NS, 1'b0);
        end
        if (falling && stb === 1'b1)
            breach("WLEN fell while STB was high");
    end

    always @(op) begin
        logic known_before;

        known_before = !$isunknown(op_last);
        op_last = op;
        op_change = $realtime;
        if ($isunknown(op) && known_before)
            breach("OP went unknown");

        #0;
        if ((wlen === 1'b1 && wlen_rise < $realtime) || wlen_drop == $realtime)
            breach("OP changed while WLEN was high");
    end

    always @(addr) begin
        logic known_before;

        known_before = !$isunknown(addr_last);
        addr_last = addr;
        addr_change = $realtime;
        if ($isunknown(addr) && known_before)
            breach("address went unknown");

        #0;
        if ((wlen === 1'b1 && wlen_rise < $realtime) || wlen_drop == $realtime)
            breach("address changed while WLEN was high");
    end

    always @(stb) begin
        logic rising;
        int own_pulse;

        rising = stb === 1'b1 && stb_last !== 1'b1;
        if ($isunknown(stb) && !$isunknown(stb_last))
            breach("STB went unknown");
        stb_last = stb;

        #0;
        own_pulse = pulse;
        if (rising) begin
            if (wlen !== 1'b1)
                breach("STB rose while WLEN was low");
            else if ($realtime - wlen_rise < STROBE_NS - TOLERANCE_NS)
                breach("STB rose less than 40 ns after WLEN");
            else if (op === OP_TEST1)
                decide(own_pulse, DECISION_NS, supply_short);
            else if (op === OP_TEST2)
                decide(own_pulse, DECISION_NS, ground_short);
        end
    end

endmodule
