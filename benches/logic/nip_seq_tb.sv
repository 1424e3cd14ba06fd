// ---------------------------------------------------------------------------
// nip_seq_tb.sv   self-checking bench of the self-test sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_seq_tb;

    localparam real CLOCK_NS   = 100.0;  // tester clock, 10 MHz
    localparam int  MAX_CYCLES = 20000;

    logic clock = 1'b0;
    always #(CLOCK_NS / 2) clock = ~clock;

    // The product's waits on the tester, a part in the field, and long
    // waits on the tester, whose sequence of 39.6 us gets 48 us as the
    // product's 8.4 us gets 10 us
    nip_seq_harness #(.CLOCK_NS(CLOCK_NS))                tester (.clock(clock));
    nip_seq_harness #(.FIELD(1'b1), .CLOCK_NS(CLOCK_NS)) field  (.clock(clock));
    nip_seq_harness #(.LONG_WAITS(1'b1), .SEQUENCE_CYCLES(480), .CLOCK_NS(CLOCK_NS))
                    tester_long (.clock(clock));

    // Cycle limit
    int cycle = 0;
    always @(posedge clock) begin
        cycle++;
        if (cycle > MAX_CYCLES) $fatal(1, "TIMEOUT after %0d cycles", MAX_CYCLES);
    end

    // Cases
    //                  name               tone  good    high    low     stuck 1 stuck 0 mask    drop
    initial begin
        field.run_field();
        tester.check_power_up();

        tester.run_case("all_pass",        1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b111, -1);
        tester.run_case("g2_fails",        1'b1, 3'b011, 3'b000, 3'b000, 1'b0,   1'b0,   3'b011, -1);
        tester.run_case("g1_fails",        1'b1, 3'b101, 3'b000, 3'b000, 1'b0,   1'b0,   3'b101, -1);
        tester.run_case("g0_fails",        1'b1, 3'b110, 3'b000, 3'b000, 1'b0,   1'b0,   3'b110, -1);
        tester.run_case("g2_step_high",    1'b1, 3'b111, 3'b100, 3'b000, 1'b0,   1'b0,   3'b011, -1);
        tester.run_case("g1_step_low",     1'b1, 3'b111, 3'b000, 3'b010, 1'b0,   1'b0,   3'b101, -1);
        tester.run_case("g0_step_high",    1'b1, 3'b111, 3'b001, 3'b000, 1'b0,   1'b0,   3'b110, -1);
        tester.run_case("g0_step_low",     1'b1, 3'b111, 3'b000, 3'b001, 1'b0,   1'b0,   3'b110, -1);
        tester.run_case("stuck_present",   1'b1, 3'b111, 3'b000, 3'b000, 1'b1,   1'b0,   3'b000, -1);
        tester.run_case("stuck_absent",    1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b1,   3'b000, -1);
        tester.run_case("tone_off",        1'b0, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b000, -1);
        tester.run_case("drop_in_sync",    1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b111, 1);
        tester.run_case("drop_in_ready",   1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b111, 8);
        tester.run_case("drop_at_strobe",  1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b111, 23);
        tester.run_case("drop_weakened",   1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b111, 27);
        tester.run_case("drop_late",       1'b1, 3'b111, 3'b000, 3'b000, 1'b0,   1'b0,   3'b111, 70);
        tester.run_case("drop_after_done", 1'b1, 3'b011, 3'b000, 3'b000, 1'b0,   1'b0,   3'b011, 90);

        // Long waits: drops with the counter beyond 5 bits, in the ready
        // wait (count 32) and in the first forget wait (count 63)
        tester_long.run_case("all_pass",       1'b1, 3'b111, 3'b000, 3'b000, 1'b0, 1'b0, 3'b111, -1);
        tester_long.run_case("g2_step_high",   1'b1, 3'b111, 3'b100, 3'b000, 1'b0, 1'b0, 3'b011, -1);
        tester_long.run_case("g0_step_low",    1'b1, 3'b111, 3'b000, 3'b001, 1'b0, 1'b0, 3'b110, -1);
        tester_long.run_case("stuck_present",  1'b1, 3'b111, 3'b000, 3'b000, 1'b1, 1'b0, 3'b000, -1);
        tester_long.run_case("tone_off",       1'b0, 3'b111, 3'b000, 3'b000, 1'b0, 1'b0, 3'b000, -1);
        tester_long.run_case("drop_in_ready",  1'b1, 3'b111, 3'b000, 3'b000, 1'b0, 1'b0, 3'b111, 10);
        tester_long.run_case("drop_in_forget", 1'b1, 3'b111, 3'b000, 3'b000, 1'b0, 1'b0, 3'b111, 120);

        $display("END-OF-TEST checks %0d failures %0d",
                 tester.checks + field.checks + tester_long.checks,
                 tester.failures + field.failures + tester_long.failures);
        $finish(0);
    end

endmodule
