// ---------------------------------------------------------------------------
// nip_seq_tb.sv   self-checking bench of the self-test sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_seq_tb;

    localparam real CLOCK_NS   = 100.0;  // tester clock, 10 MHz
    localparam int  MAX_CYCLES = 20000;

    logic clock = 1'b0;
    always #(CLOCK_NS / 2) clock = ~clock;

    // Wait counts of the product, and long ones that need a wider counter
    nip_seq_harness #(.CLOCK_NS(CLOCK_NS)) nominal (.clock(clock));

    nip_seq_harness #(
        .READY_CYCLES    (20),
        .FORGET_CYCLES   (40),
        .ATTACK_CYCLES   (6),
        .SEQUENCE_CYCLES (200),
        .CLOCK_NS        (CLOCK_NS)
    ) long_waits (.clock(clock));

    // Cycle limit
    int cycle = 0;
    always @(posedge clock) begin
        cycle++;
        if (cycle > MAX_CYCLES) $fatal(1, "TIMEOUT after %0d cycles", MAX_CYCLES);
    end

    // Cases
    //                   name              tone  good    stuck 1 stuck 0 mask    reset
    initial begin
        nominal.run_case("all_pass",       1'b1, 3'b111, 1'b0,   1'b0,   3'b111, -1);
        nominal.run_case("g2_fails",       1'b1, 3'b011, 1'b0,   1'b0,   3'b011, -1);
        nominal.run_case("g1_fails",       1'b1, 3'b101, 1'b0,   1'b0,   3'b101, -1);
        nominal.run_case("g0_fails",       1'b1, 3'b110, 1'b0,   1'b0,   3'b110, -1);
        nominal.run_case("stuck_present",  1'b1, 3'b111, 1'b1,   1'b0,   3'b000, -1);
        nominal.run_case("stuck_absent",   1'b1, 3'b111, 1'b0,   1'b1,   3'b000, -1);
        nominal.run_case("tone_off",       1'b0, 3'b111, 1'b0,   1'b0,   3'b000, -1);
        nominal.run_case("reset_in_ready", 1'b1, 3'b111, 1'b0,   1'b0,   3'b111, 8);
        nominal.run_case("reset_at_strobe",1'b1, 3'b111, 1'b0,   1'b0,   3'b111, 17);
        nominal.run_case("reset_late",     1'b1, 3'b111, 1'b0,   1'b0,   3'b111, 50);
        long_waits.run_case("all_pass",    1'b1, 3'b111, 1'b0,   1'b0,   3'b111, -1);
        long_waits.run_case("reset_late",  1'b1, 3'b111, 1'b0,   1'b0,   3'b111, 70);

        $display("END-OF-TEST checks %0d failures %0d",
                 nominal.checks + long_waits.checks, nominal.failures + long_waits.failures);
        $finish(0);
    end

endmodule
