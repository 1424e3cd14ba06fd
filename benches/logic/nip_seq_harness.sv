// ---------------------------------------------------------------------------
// nip_seq_harness.sv   sequencer, analog model and checks
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_seq_harness #(
    parameter int  READY_CYCLES    = 20,
    parameter int  FORGET_CYCLES   = 14,
    parameter int  ATTACK_CYCLES   = 4,
    parameter int  SEQUENCE_CYCLES = 100,  // 10 us
    parameter real CLOCK_NS        = 100.0
) (
    input logic clock
);

    // Stimulus
    logic       reset         = 1'b1;
    logic [2:0] user_code     = 3'b010;
    logic       tone          = 1'b1;
    logic [2:0] path_good     = 3'b111;
    logic       stuck_present = 1'b0;
    logic       stuck_absent  = 1'b0;

    logic       det;
    logic       test;
    logic       loop;
    logic       strobe;
    logic [2:0] code;
    logic [2:0] pass_mask;
    logic       done;

    nip_seq #(
        .READY_CYCLES  (READY_CYCLES),
        .FORGET_CYCLES (FORGET_CYCLES),
        .ATTACK_CYCLES (ATTACK_CYCLES)
    ) sequencer (
        .clock     (clock),
        .reset     (reset),
        .user_code (user_code),
        .det       (det),
        .test      (test),
        .loop      (loop),
        .strobe    (strobe),
        .code      (code),
        .pass_mask (pass_mask),
        .done      (done)
    );

    nip_analog_model analog (
        .clock         (clock),
        .test          (test),
        .loop          (loop),
        .code          (code),
        .strobe        (strobe),
        .tone          (tone),
        .path_good     (path_good),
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

    bit         reset_seen   = 1'b0;
    bit         unknown_seen = 1'b0;
    bit         after_done_bad;
    bit         early_strobe;
    bit         short_wait;
    bit         bad_strobe;
    int         done_edges;
    logic [2:0] user_code_last;

    realtime    test_rise_ns;
    realtime    code_change_ns;
    realtime    loop_rise_ns;
    bit         first_code;
    int         strobe_count [3];
    logic       first_loop   [3];
    logic       second_loop  [3];
    int         code_order;

    function automatic int index_of(input logic [2:0] value);
        case (value)
            3'b001:  return 0;
            3'b010:  return 1;
            3'b100:  return 2;
            default: return -1;
        endcase
    endfunction

    function automatic int cycles_since(input realtime start_ns);
        return int'(($realtime - start_ns) / CLOCK_NS);
    endfunction

    task automatic clear_monitors();
        after_done_bad = 1'b0;
        early_strobe   = 1'b0;
        short_wait     = 1'b0;
        bad_strobe     = 1'b0;
        done_edges     = 0;
        first_code     = 1'b1;
        code_order     = 0;
        foreach (strobe_count[k]) begin
            strobe_count[k] = 0;
            first_loop[k]   = 1'bx;
            second_loop[k]  = 1'bx;
        end
    endtask

    initial clear_monitors();

    // Unknown outputs at either clock edge
    // The edge that takes the first reset still shows the power-up
    // unknowns, so the check starts at the edge after it. Icarus 13 gives
    // $isunknown true on a known concatenation, so the parity is tested.
    always @(clock) begin
        if (reset_seen && (^{test, loop, strobe, code, pass_mask, done}) === 1'bx)
            unknown_seen = 1'b1;
        if (clock === 1'b1 && reset === 1'b1) reset_seen = 1'b1;
    end

    // Outputs once done
    always @(posedge clock) begin
        if (done === 1'b1) begin
            done_edges++;
            if (test !== 1'b0 || loop !== 1'b0 || strobe !== 1'b0 || code !== user_code_last)
                after_done_bad = 1'b1;
        end
        user_code_last = user_code;
    end

    // Strobe timing and order
    always @(posedge test) test_rise_ns = $realtime;
    always @(code)         code_change_ns = $realtime;
    always @(posedge loop) loop_rise_ns = $realtime;

    always @(posedge strobe) begin : strobe_monitor
        int index;

        index = index_of(code);
        if (test !== 1'b1 || index < 0) bad_strobe = 1'b1;
        if (cycles_since(test_rise_ns) < READY_CYCLES) early_strobe = 1'b1;

        if (loop === 1'b0) begin
            if (!first_code && cycles_since(code_change_ns) < FORGET_CYCLES) short_wait = 1'b1;
        end else begin
            if (cycles_since(loop_rise_ns) < ATTACK_CYCLES) short_wait = 1'b1;
        end

        // code_order lists the codes as digits, first code first
        if (index >= 0) begin
            if (strobe_count[index] == 0) begin
                code_order        = 10 * code_order + index;
                first_loop[index] = loop;
            end
            if (strobe_count[index] == 1) second_loop[index] = loop;
            strobe_count[index]++;
        end
        first_code = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // One case
    // ---------------------------------------------------------------------------

    // Stimulus changes on the falling edge, away from the sequencer's.
    task automatic hold_reset(input int cycles);
        @(negedge clock) reset = 1'b1;
        repeat (cycles) @(negedge clock);
        clear_monitors();
        reset = 1'b0;
    endtask

    task automatic run_case(
        input string      case_name,
        input logic       tone_on,
        input logic [2:0] good,
        input logic       present_stuck,
        input logic       absent_stuck,
        input logic [2:0] expected_mask,
        input int         reset_after      // cycles into the sequence, or -1
    );
        bit reset_state_ok = 1'b1;
        bit order_ok       = 1'b1;
        bit count_ok;
        int waited         = 0;

        $display("CASE %m %s", case_name);
        @(negedge clock);
        unknown_seen  = 1'b0;
        tone          = tone_on;
        path_good     = good;
        stuck_present = present_stuck;
        stuck_absent  = absent_stuck;
        user_code     = 3'b010;
        hold_reset(3);

        // Reset in the middle of the sequence
        if (reset_after >= 0) begin
            repeat (reset_after) @(negedge clock);
            reset = 1'b1;
            @(negedge clock);
            if (test !== 1'b0 || loop !== 1'b0 || strobe !== 1'b0 || done !== 1'b0
                    || pass_mask !== 3'b000 || code !== user_code)
                reset_state_ok = 1'b0;
            hold_reset(1);
        end

        while (done !== 1'b1 && waited < 4 * SEQUENCE_CYCLES) begin
            @(negedge clock);
            waited++;
        end

        // Normal operation after done
        repeat (3) @(negedge clock);
        user_code = 3'b101;
        repeat (3) @(negedge clock);

        foreach (strobe_count[k])
            if (first_loop[k] !== 1'b0 || second_loop[k] !== 1'b1) order_ok = 1'b0;
        count_ok = code_order == 210
            && strobe_count[0] == 2 && strobe_count[1] == 2 && strobe_count[2] == 2;

        if (reset_after >= 0) judge(case_name, reset_state_ok, "outputs in reset state during reset");
        judge(case_name, done === 1'b1 && waited <= SEQUENCE_CYCLES, "done within the sequence budget");
        judge(case_name, pass_mask === expected_mask,
              $sformatf("pass_mask %b, expected %b", pass_mask, expected_mask));
        judge(case_name, !unknown_seen, "no unknown output after the first reset");
        judge(case_name, done_edges > 0 && !after_done_bad, "test, loop low and code from user_code after done");
        judge(case_name, !early_strobe, "no strobe before the ready wait");
        judge(case_name, !short_wait, "each strobe after its wait");
        judge(case_name, order_ok, "absent strobe before present strobe at each code");
        judge(case_name, count_ok, $sformatf("two strobes per code in order g2 g1 g0 (order %0d, counts %0d %0d %0d)",
              code_order, strobe_count[2], strobe_count[1], strobe_count[0]));
        judge(case_name, !bad_strobe, "strobes only in test with a one-hot code");
    endtask

endmodule
