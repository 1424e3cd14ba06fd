// ---------------------------------------------------------------------------
// nip_analog_model.sv   loopback path and detector, behavioural
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_analog_model #(
    parameter real READY_SLOWEST_NS  = 1635.0,  // detector ready after test, ss_cold, mismatch
    parameter real FORGET_SLOWEST_NS = 598.0,   // hold droop after a present tone, ss_cold, mismatch
    parameter real ATTACK_SLOWEST_NS = 160.0,   // hold charge after the tone rises, ss_cold, mismatch
    parameter real IF_HALF_PERIOD_NS = 100.0,   // IF at 5 MHz
    parameter real MARGIN            = 1.20,
    parameter real DECIDE_NS         = 5.0      // StrongARM decision after the clk edge
) (
    input  logic       test,
    input  logic       loop,
    input  logic       pad,
    input  logic [2:0] code,
    input  logic       strobe,
    input  logic       tone,              // tester tone on tp, tn
    input  logic [2:0] path_good,         // bit k: code k's tap and gain work
    input  logic [2:0] step_high,         // bit k: code k's gain one step too high
    input  logic [2:0] step_low,          // bit k: code k's gain one step too low
    input  logic       stuck_present,
    input  logic       stuck_absent,
    output logic       det
);

    // Latencies
    // The rule of the sequencer's waits: MARGIN over the slowest measured
    // time, with one IF half-period added first where the time rests on
    // the hold's charge at the IF peaks. Ready is a timer.
    localparam real READY_NS  = READY_SLOWEST_NS * MARGIN;                         // 1962.0 ns
    localparam real FORGET_NS = (FORGET_SLOWEST_NS + IF_HALF_PERIOD_NS) * MARGIN;  // 837.6 ns
    localparam real ATTACK_NS = (ATTACK_SLOWEST_NS + IF_HALF_PERIOD_NS) * MARGIN;  // 312.0 ns

    // IF level against the trip point
    // The level is counted in smallest gain steps. A good code lies less
    // than one step above the trip point, so the pad takes it below, and a
    // code one step high or low reads wrong at one of its strobes.
    logic       one_hot;
    logic [2:0] selected;
    int         steps_above;
    logic       above;

    assign one_hot  = (code == 3'b001) || (code == 3'b010) || (code == 3'b100);
    assign selected = code & path_good;

    always_comb begin
        steps_above = 0;
        for (int k = 0; k < 3; k++)
            if (code[k]) steps_above = int'(step_high[k]) - int'(step_low[k]);
        if (pad) steps_above = steps_above - 1;
    end

    assign above = test && loop && tone && one_hot && (selected != 3'b000) && (steps_above >= 0);

    // Hold
    // The hold rises past the trip point ATTACK_NS after the tone does, and
    // falls below it FORGET_NS after the tone goes.
    realtime test_rise_ns  = 0.0;
    realtime tone_rise_ns  = 0.0;
    realtime tone_fall_ns  = 0.0;
    logic    lit           = 1'b0;
    logic    high_at_rise  = 1'b0;
    logic    high_at_fall  = 1'b0;

    function automatic logic hold_high(input realtime at_ns);
        if (lit) return high_at_rise || (at_ns - tone_rise_ns >= ATTACK_NS);
        else     return high_at_fall && (at_ns - tone_fall_ns < FORGET_NS);
    endfunction

    always @(above) begin : follow_tone
        logic was_high;

        was_high = hold_high($realtime);
        if (above === 1'b1 && !lit) begin
            high_at_rise = was_high;
            tone_rise_ns = $realtime;
            lit          = 1'b1;
        end else if (above !== 1'b1 && lit) begin
            high_at_fall = was_high && test === 1'b1;
            tone_fall_ns = $realtime;
            lit          = 1'b0;
        end
    end

    always @(posedge test) test_rise_ns = $realtime;

    // Comparator
    // A strobe before the detector is ready gives no defined decision, so
    // the model answers x and the sequencer's mask shows it.
    initial det = 1'b0;

    always @(posedge strobe) begin : decide
        realtime strobe_ns;

        strobe_ns = $realtime;
        #(DECIDE_NS);
        if (stuck_present)                            det = 1'b1;
        else if (stuck_absent)                        det = 1'b0;
        else if (test !== 1'b1)                       det = 1'b0;
        else if (strobe_ns - test_rise_ns < READY_NS) det = 1'bx;
        else                                          det = hold_high(strobe_ns);
    end

    // Stuck output and unpowered detector
    always @(posedge stuck_present) det = 1'b1;
    always @(posedge stuck_absent)  det = 1'b0;
    always @(negedge test) if (!stuck_present) det = 1'b0;

endmodule
