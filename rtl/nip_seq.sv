// ---------------------------------------------------------------------------
// nip_seq.sv   loopback self-test sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each wait covers 1.2 times the detector's slowest time with mismatch
// (ss_cold), with one IF half-period (100 ns) added first where the time
// rests on the IF peaks. The margin is 20%, not 10%, because an 18-cycle
// ready wait left the hold higher at every weakened strobe (0.05 dB less
// margin at ss_cold). FORGET is held above its bound for the same reason.
module nip_seq #(
    parameter int READY_CYCLES  = 20,  // ready after test 1.64 us, bound 1.96 us
    parameter int FORGET_CYCLES = 14,  // hold droop 0.60 us, bound 0.84 us
    parameter int ATTACK_CYCLES = 4    // hold charge 160 ns, bound 312 ns
) (
    input  logic       clock,          // tester clock, 10 MHz
    input  logic       test_enable,    // asynchronous, active high, tied low in the field
    input  logic [2:0] user_code,      // {g2, g1, g0} of normal operation
    input  logic       det,            // detector decision, 1 = present
    output logic       test,
    output logic       loop,
    output logic       pad,            // 1 weakens the tester tone by the smallest step
    output logic       strobe,         // detector clk pin
    output logic [2:0] code,           // {g2, g1, g0}
    output logic [2:0] pass_mask,      // bit k for code k
    output logic       done
);

    typedef enum logic [1:0] {
        LAUNCH,
        WAIT,
        STROBE,
        FINISHED
    } state_t;

    typedef enum logic [1:0] {
        ABSENT,
        WEAKENED,
        OWN_LEVEL
    } phase_t;

    localparam int LONGEST_WAIT = (READY_CYCLES > FORGET_CYCLES)
                                  ? ((READY_CYCLES > ATTACK_CYCLES) ? READY_CYCLES : ATTACK_CYCLES)
                                  : ((FORGET_CYCLES > ATTACK_CYCLES) ? FORGET_CYCLES : ATTACK_CYCLES);
    localparam int COUNT_BITS   = $clog2(LONGEST_WAIT + 1);

    logic [1:0]            enable_sync;
    logic                  running;

    state_t                state;
    phase_t                phase;
    logic [1:0]            index;
    logic [COUNT_BITS-1:0] count;
    logic                  right_so_far;

    logic                  test_reg;
    logic                  loop_reg;
    logic                  pad_reg;
    logic                  strobe_reg;
    logic [2:0]            code_reg;
    logic [2:0]            pass_mask_reg;
    logic                  done_reg;

    function automatic logic [2:0] one_hot(input logic [1:0] position);
        return 3'b001 << position;
    endfunction

    // Enable synchroniser
    // test_enable clears both flops at once and is released through them,
    // so every other flop leaves its cleared state on a clock edge.
    always_ff @(posedge clock or negedge test_enable) begin
        if (!test_enable) enable_sync <= 2'b00;
        else              enable_sync <= {enable_sync[0], 1'b1};
    end

    assign running = enable_sync[1];

    // Sequence
    // det is read on the edge that ends a strobe, about 95 ns after the
    // StrongARM has decided, so it needs no synchroniser.
    always_ff @(posedge clock or negedge running) begin
        if (!running) begin
            state         <= LAUNCH;
            phase         <= ABSENT;
            index         <= 2'd2;
            count         <= '0;
            right_so_far  <= 1'b0;
            test_reg      <= 1'b0;
            loop_reg      <= 1'b0;
            pad_reg       <= 1'b0;
            strobe_reg    <= 1'b0;
            code_reg      <= 3'b000;
            pass_mask_reg <= 3'b000;
            done_reg      <= 1'b0;
        end else begin
            case (state)
                LAUNCH: begin
                    test_reg <= 1'b1;
                    code_reg <= one_hot(index);
                    count    <= COUNT_BITS'(READY_CYCLES - 1);
                    state    <= WAIT;
                end

                WAIT: begin
                    if (count == 0) begin
                        strobe_reg <= 1'b1;
                        state      <= STROBE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                STROBE: begin
                    strobe_reg <= 1'b0;
                    state      <= WAIT;
                    // The pad goes in with the loop, so that no forget
                    // wait comes before the weakened strobe.
                    case (phase)
                        ABSENT: begin
                            right_so_far <= ~det;
                            loop_reg     <= 1'b1;
                            pad_reg      <= 1'b1;
                            count        <= COUNT_BITS'(ATTACK_CYCLES - 1);
                            phase        <= WEAKENED;
                        end

                        WEAKENED: begin
                            right_so_far <= right_so_far & ~det;
                            pad_reg      <= 1'b0;
                            count        <= COUNT_BITS'(ATTACK_CYCLES - 1);
                            phase        <= OWN_LEVEL;
                        end

                        default: begin
                            loop_reg             <= 1'b0;
                            pass_mask_reg[index] <= right_so_far & det;
                            phase                <= ABSENT;
                            if (index == 2'd0) begin
                                test_reg <= 1'b0;
                                done_reg <= 1'b1;
                                state    <= FINISHED;
                            end else begin
                                index    <= index - 1'b1;
                                code_reg <= one_hot(index - 1'b1);
                                count    <= COUNT_BITS'(FORGET_CYCLES - 1);
                            end
                        end
                    endcase
                end

                default: ;
            endcase
        end
    end

    // Pins
    // test_enable also gates the pins, because a flop that has seen no edge
    // of it since power-up reads unknown in simulation, and the pins must
    // be known from time zero in the field. Outside the sequence the code
    // pins follow user_code with no clock.
    logic in_sequence;

    assign in_sequence = test_enable & test_reg;

    assign test      = in_sequence;
    assign loop      = test_enable & loop_reg;
    assign pad       = test_enable & pad_reg;
    assign strobe    = test_enable & strobe_reg;
    assign code      = in_sequence ? code_reg : user_code;
    assign pass_mask = {3{test_enable}} & pass_mask_reg;
    assign done      = test_enable & done_reg;

endmodule
