// ---------------------------------------------------------------------------
// nip_analog_model.sv   loopback path and detector, behavioural
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_analog_model #(
    parameter int  READY_LATENCY  = 14,   // detector tail and bias, 1.4 us
    parameter int  SETTLE_LATENCY = 10,   // IF settling after a code change, 1 us
    parameter int  ATTACK_LATENCY = 3,    // hold charge and AC coupling
    parameter int  DROOP_LATENCY  = 10,   // hold droop below the threshold
    parameter real DECIDE_NS      = 5.0   // StrongARM decision after the clk edge
) (
    input  logic       clock,
    input  logic       test,
    input  logic       loop,
    input  logic [2:0] code,
    input  logic       strobe,
    input  logic       tone,              // tester tone on tp, tn
    input  logic [2:0] path_good,         // bit k: code k's tap and gain work
    input  logic       stuck_present,
    input  logic       stuck_absent,
    output logic       det
);

    localparam int SATURATE = 255;

    int   ready_count;
    int   settle_count;
    int   on_count;
    int   off_count;
    logic charged;
    logic [2:0] last_code;

    logic one_hot;
    logic tone_at_if;
    logic hold_high;

    assign one_hot    = (code == 3'b001) || (code == 3'b010) || (code == 3'b100);
    assign tone_at_if = test && loop && tone && one_hot && ((code & path_good) != 3'b000);
    assign hold_high  = (on_count >= ATTACK_LATENCY) || (charged && off_count < DROOP_LATENCY);

    // Latencies in tester cycles
    always_ff @(posedge clock) begin
        if (!test) ready_count <= 0;
        else if (ready_count < SATURATE) ready_count <= ready_count + 1;

        last_code <= code;
        if (code !== last_code) settle_count <= 0;
        else if (settle_count < SATURATE) settle_count <= settle_count + 1;

        if (tone_at_if) begin
            if (on_count < SATURATE) on_count <= on_count + 1;
            off_count <= 0;
            if (on_count + 1 >= ATTACK_LATENCY) charged <= 1'b1;
        end else begin
            on_count <= 0;
            if (off_count < SATURATE) off_count <= off_count + 1;
            if (off_count + 1 >= DROOP_LATENCY) charged <= 1'b0;
        end
    end

    initial begin
        ready_count  = 0;
        settle_count = 0;
        on_count     = 0;
        off_count    = SATURATE;
        charged      = 1'b0;
        last_code    = 3'b000;
        det          = 1'b0;
    end

    // Comparator
    // A strobe before the detector is ready, or with the IF still settling
    // from a code change, gives no defined decision, so the model answers x
    // and the sequencer's mask shows it.
    always @(posedge strobe) begin
        #(DECIDE_NS);
        if (stuck_present)                       det = 1'b1;
        else if (stuck_absent)                   det = 1'b0;
        else if (!test)                          det = 1'b0;
        else if (ready_count < READY_LATENCY)    det = 1'bx;
        else if (settle_count < SETTLE_LATENCY)  det = 1'bx;
        else                                     det = hold_high;
    end

    // Stuck output and unpowered detector
    always @(posedge stuck_present) det = 1'b1;
    always @(posedge stuck_absent)  det = 1'b0;
    always @(negedge test) if (!stuck_present) det = 1'b0;

endmodule
