// ---------------------------------------------------------------------------
// nip_seq_harness.sv   sequencer, analog model and checks
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_seq_harness #(
    parameter bit  FIELD           = 1'b0,   // test_enable tied low and no clock from time zero
    parameter bit  LONG_WAITS      = 1'b0,   // the sequencer's one override, below
    parameter int  SEQUENCE_CYCLES = 100,    // 10 us
    parameter real CLOCK_NS        = 100.0
) (
    input logic clock
);

    // Stimulus
    // In the field test_enable is low from time zero, which gives the
    // sequencer no edge of it. On the tester it starts unknown.
    logic       test_enable   = FIELD ? 1'b0 : 1'bx;
    bit         clock_on      = !FIELD;
    logic [2:0] user_code     = 3'b010;
    logic       tone          = 1'b1;
    logic [2:0] path_good     = 3'b111;
    logic [2:0] step_high     = 3'b000;
    logic [2:0] step_low      = 3'b000;
    logic       stuck_present = 1'b0;
    logic       stuck_absent  = 1'b0;

    logic       sequencer_clock;
    logic       det;
    logic       test;
    logic       loop;
    logic       pad;
    logic       strobe;
    logic [2:0] code;
    logic [2:0] pass_mask;
    logic       done;

    // clock_on changes only while the clock is low.
    assign sequencer_clock = clock & clock_on;

    // Sequencer
    // The product's waits, or long waits that overflow the 5-bit counter
    // the defaults need (longest 20 cycles). Each is chosen so that, cut to
    // 5 bits, it falls below its latency in the model and the strobe checks
    // see it: ready 40 to 8 cycles (1.96 us), attack 34 to 2 (312 ns) and
    // forget 70 to 6 (838 ns). Forget is the longest, and it also overflows
    // the 6 bits of a counter sized from ready alone, again to 6 cycles
    // (design failure 7.1).
    if (LONG_WAITS) begin : long_waits
        nip_seq #(
            .READY_CYCLES  (40),
            .FORGET_CYCLES (70),
            .ATTACK_CYCLES (34)
        ) sequencer (.clock(sequencer_clock), .*);
    end else begin : product_waits
        nip_seq sequencer (.clock(sequencer_clock), .*);
    end

    nip_analog_model analog (
        .test          (test),
        .loop          (loop),
        .pad           (pad),
        .code          (code),
        .strobe        (strobe),
        .tone          (tone),
        .path_good     (path_good),
        .step_high     (step_high),
        .step_low      (step_low),
        .stuck_present (stuck_present),
        .stuck_absent  (stuck_absent),
        .det           (det)
    );

    // ---------------------------------------------------------------------------
    // Results
    // ---------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic judge(input string case_name, input bit ok, input string what);
        checks++;
        if (ok) begin
            $display("PASS %m %s: %s", case_name, what);
        end else begin
            failures++;
            $display("FAIL %m %s: %s", case_name, what);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Monitors
    // ---------------------------------------------------------------------------

    bit         armed            = FIELD;
    bit         power_up_unknown = 1'b0;
    bit         unknown_seen;
    bit         disabled_bad;
    bit         after_done_bad;
    bit         code_in_test_bad;
    bit         pad_bad;
    bit         early_strobe;
    bit         short_wait;
    bit         bad_strobe;
    int         done_edges;

    realtime    test_rise_ns;
    realtime    loop_rise_ns;
    realtime    loop_fall_ns;
    realtime    pad_fall_ns;
    bit         first_code;
    int         strobe_count [3];
    logic [1:0] strobe_kind  [3][3];  // {loop, pad} of each strobe at each code
    int         code_order;

    function automatic int index_of(input logic [2:0] value);
        case (value)
            3'b001:  return 0;
            3'b010:  return 1;
            3'b100:  return 2;
            default: return -1;
        endcase
    endfunction

    function automatic bit pins_unknown();
        // $isunknown on a concatenation is true for known bits in Icarus
        // 13, so the parity is tested.
        return (^{test, loop, pad, strobe, code, pass_mask, done}) === 1'bx;
    endfunction

    function automatic bit pins_cleared();
        return test === 1'b0 && loop === 1'b0 && pad === 1'b0 && strobe === 1'b0
            && done === 1'b0 && pass_mask === 3'b000 && code === user_code;
    endfunction

    task automatic clear_monitors();
        unknown_seen     = 1'b0;
        disabled_bad     = 1'b0;
        after_done_bad   = 1'b0;
        code_in_test_bad = 1'b0;
        pad_bad          = 1'b0;
        early_strobe     = 1'b0;
        short_wait       = 1'b0;
        bad_strobe       = 1'b0;
        done_edges       = 0;
        first_code       = 1'b1;
        code_order       = 0;
        foreach (strobe_count[k]) begin
            strobe_count[k] = 0;
            for (int n = 0; n < 3; n++) strobe_kind[k][n] = 2'bxx;
        end
    endtask

    initial clear_monitors();

    // Unknown pins
    // Checked at every change and at both edges of the bench clock, which
    // runs when the sequencer's is stopped. Time zero itself is left to
    // the field case, since the nets are still settling within it.
    always @(clock, test, loop, pad, strobe, code, pass_mask, done) begin
        if ($realtime > 0.0 && pins_unknown()) begin
            if (armed) unknown_seen     = 1'b1;
            else       power_up_unknown = 1'b1;
        end
    end

    always @(negedge test_enable) armed = 1'b1;

    // Pins with test_enable low, and once done
    // Read on the rising edge, half a period after the stimulus changes.
    always @(posedge clock) begin
        if (armed && test_enable === 1'b0 && !pins_cleared()) disabled_bad = 1'b1;
        if (done === 1'b1) begin
            done_edges++;
            if (test !== 1'b0 || loop !== 1'b0 || pad !== 1'b0 || strobe !== 1'b0 || code !== user_code)
                after_done_bad = 1'b1;
        end
        if (test === 1'b1 && index_of(code) < 0) code_in_test_bad = 1'b1;
        if (pad === 1'b1 && (test !== 1'b1 || loop !== 1'b1)) pad_bad = 1'b1;
    end

    // Strobe timing and order
    always @(posedge test) test_rise_ns = $realtime;
    always @(posedge loop) loop_rise_ns = $realtime;
    always @(negedge loop) loop_fall_ns = $realtime;
    always @(negedge pad)  pad_fall_ns  = $realtime;

    // Each strobe is timed against the analog model's latencies, which
    // follow the rule of the sequencer's waits.
    always @(posedge strobe) begin : strobe_monitor
        int index;

        index = index_of(code);
        if (test !== 1'b1 || index < 0) bad_strobe = 1'b1;
        if ($realtime - test_rise_ns < analog.READY_NS) early_strobe = 1'b1;

        if (loop === 1'b0) begin
            if (!first_code && $realtime - loop_fall_ns < analog.FORGET_NS) short_wait = 1'b1;
        end else if (pad === 1'b1) begin
            if ($realtime - loop_rise_ns < analog.ATTACK_NS) short_wait = 1'b1;
        end else begin
            if ($realtime - loop_rise_ns < analog.ATTACK_NS || $realtime - pad_fall_ns < analog.ATTACK_NS)
                short_wait = 1'b1;
        end

        // code_order lists the codes as digits, first code first
        if (index >= 0) begin
            if (strobe_count[index] == 0) code_order = 10 * code_order + index;
            if (strobe_count[index] < 3) strobe_kind[index][strobe_count[index]] = {loop, pad};
            strobe_count[index]++;
        end
        first_code = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    // Stimulus changes on the falling edge, away from the sequencer's.
    task automatic hold_disabled(input int cycles);
        @(negedge clock) test_enable = 1'b0;
        repeat (cycles) @(negedge clock);
        clear_monitors();
        test_enable = 1'b1;
    endtask

    // Unknown check
    // The pins are unknown until test_enable is first driven, so the check
    // must have seen them.
    task automatic check_power_up();
        $display("CASE %m power_up");
        judge("power_up", power_up_unknown, "unknown pins seen before test_enable is driven");
    endtask

    // Field
    // No clock and test_enable low from time zero
    task automatic run_field();
        bit at_zero_ok;
        bit follow_ok = 1'b1;

        $display("CASE %m field");
        #0.001;
        at_zero_ok = !pins_unknown() && pins_cleared();

        for (int value = 0; value < 8; value++) begin
            #(CLOCK_NS * 1.3) user_code = 3'(value ^ 3'b101);
            #1.0;
            if (code !== user_code || !pins_cleared()) follow_ok = 1'b0;
        end
        #(CLOCK_NS * 2);

        judge("field", at_zero_ok, "test, loop, pad, strobe low and code = user_code at time zero");
        judge("field", follow_ok, "user_code reaches code with no clock");
        judge("field", !unknown_seen, "no unknown pin from time zero");
        judge("field", !disabled_bad, "pins cleared throughout");
    endtask

    // Tester
    localparam logic [11:0] STOPPED_CODES = {3'b001, 3'b111, 3'b000, 3'b101};

    task automatic run_case(
        input string      case_name,
        input logic       tone_on,
        input logic [2:0] good,
        input logic [2:0] high,
        input logic [2:0] low,
        input logic       present_stuck,
        input logic       absent_stuck,
        input logic [2:0] expected_mask,
        input int         drop_after        // cycles into the sequence, or -1
    );
        bit drop_ok        = 1'b1;
        bit through_ok;
        bit stopped_ok     = 1'b1;
        bit order_ok       = 1'b1;
        bit count_ok;
        int waited         = 0;

        $display("CASE %m %s", case_name);
        @(negedge clock);
        tone          = tone_on;
        path_good     = good;
        step_high     = high;
        step_low      = low;
        stuck_present = present_stuck;
        stuck_absent  = absent_stuck;
        user_code     = 3'b010;
        hold_disabled(3);

        // test_enable dropped in the middle of the sequence
        // The pins are read 1 ns later, with no clock edge between.
        if (drop_after >= 0) begin
            repeat (drop_after) @(negedge clock);
            test_enable = 1'b0;
            #1.0;
            drop_ok = pins_cleared();
            hold_disabled(1);
        end

        // user_code changed during the sequence
        while (done !== 1'b1 && waited < 4 * SEQUENCE_CYCLES) begin
            @(negedge clock);
            waited++;
            if (waited == 10) user_code = 3'b011;
            if (waited == 60) user_code = 3'b110;
        end
        through_ok = done === 1'b1 && code === user_code && user_code === 3'b110;

        // user_code changed after done with the clock stopped
        repeat (2) @(negedge clock);
        clock_on = 1'b0;
        for (int n = 0; n < 4; n++) begin
            @(negedge clock) user_code = STOPPED_CODES[3 * n +: 3];
            #1.0;
            if (code !== user_code) stopped_ok = 1'b0;
        end
        @(negedge clock) clock_on = 1'b1;
        repeat (2) @(negedge clock);

        foreach (strobe_count[k])
            if (strobe_kind[k][0] !== 2'b00 || strobe_kind[k][1] !== 2'b11 || strobe_kind[k][2] !== 2'b10)
                order_ok = 1'b0;
        count_ok = code_order == 210
            && strobe_count[0] == 3 && strobe_count[1] == 3 && strobe_count[2] == 3;

        if (drop_after >= 0) judge(case_name, drop_ok, "pins cleared at once when test_enable falls");
        judge(case_name, !disabled_bad, "pins cleared while test_enable is low");
        judge(case_name, done === 1'b1 && waited <= SEQUENCE_CYCLES, "done within the sequence budget");
        judge(case_name, pass_mask === expected_mask,
              $sformatf("pass_mask %b, expected %b", pass_mask, expected_mask));
        judge(case_name, !unknown_seen, "no unknown pin after test_enable is first low");
        judge(case_name, !code_in_test_bad, "user_code ignored during the sequence");
        judge(case_name, through_ok, "user_code passed through once done");
        judge(case_name, done_edges > 0 && !after_done_bad, "test, loop, pad low and code = user_code after done");
        judge(case_name, stopped_ok, "user_code reaches code after done with the clock stopped");
        judge(case_name, !early_strobe, "no strobe before the detector is ready");
        judge(case_name, !short_wait, "each strobe after its latency");
        judge(case_name, !pad_bad, "pad only with the loop closed in test");
        judge(case_name, order_ok, "absent, weakened and own-level strobes in order at each code");
        judge(case_name, count_ok, $sformatf("three strobes per code in order g2 g1 g0 (order %0d, counts %0d %0d %0d)",
              code_order, strobe_count[2], strobe_count[1], strobe_count[0]));
        judge(case_name, !bad_strobe, "strobes only in test with a one-hot code");
    endtask

endmodule
