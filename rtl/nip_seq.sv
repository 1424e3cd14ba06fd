// ---------------------------------------------------------------------------
// nip_seq.sv   loopback self-test sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nip_seq #(
    parameter int READY_CYCLES  = 20,  // detector ready timer, 1.46 us at ss_cold, and IF settling
    parameter int FORGET_CYCLES = 14,  // hold droop after a present tone, 0.92 us at ss_cold
    parameter int ATTACK_CYCLES = 4    // hold charge after the tap closes, 89 ns at ff_hot
) (
    input  logic       clock,          // tester clock, 10 MHz
    input  logic       reset,          // synchronous, active high
    input  logic [2:0] user_code,      // {g2, g1, g0} of normal operation
    input  logic       det,            // detector decision, 1 = present
    output logic       test,
    output logic       loop,
    output logic       strobe,         // detector clk pin
    output logic [2:0] code,           // {g2, g1, g0}
    output logic [2:0] pass_mask,      // bit k for code k
    output logic       done
);

    typedef enum logic [2:0] {
        LAUNCH,
        WAIT_ABSENT,
        STROBE_ABSENT,
        WAIT_PRESENT,
        STROBE_PRESENT,
        FINISHED
    } state_t;

    localparam int LONGEST_WAIT = (READY_CYCLES > FORGET_CYCLES)
                                  ? ((READY_CYCLES > ATTACK_CYCLES) ? READY_CYCLES : ATTACK_CYCLES)
                                  : ((FORGET_CYCLES > ATTACK_CYCLES) ? FORGET_CYCLES : ATTACK_CYCLES);
    localparam int COUNT_BITS   = $clog2(LONGEST_WAIT + 1);

    state_t                state;
    logic [1:0]            index;
    logic [COUNT_BITS-1:0] count;
    logic                  absent_seen;

    function automatic logic [2:0] one_hot(input logic [1:0] position);
        return 3'b001 << position;
    endfunction

    // Sequence
    // det is read on the edge that ends a strobe, about 95 ns after the
    // StrongARM has decided, so it needs no synchroniser.
    always_ff @(posedge clock) begin
        if (reset) begin
            state       <= LAUNCH;
            index       <= 2'd2;
            count       <= '0;
            absent_seen <= 1'b0;
            pass_mask   <= 3'b000;
            done        <= 1'b0;
            test        <= 1'b0;
            loop        <= 1'b0;
            strobe      <= 1'b0;
            code        <= user_code;
        end else begin
            case (state)
                LAUNCH: begin
                    test  <= 1'b1;
                    loop  <= 1'b0;
                    code  <= one_hot(index);
                    count <= COUNT_BITS'(READY_CYCLES - 1);
                    state <= WAIT_ABSENT;
                end

                WAIT_ABSENT: begin
                    if (count == 0) begin
                        strobe <= 1'b1;
                        state  <= STROBE_ABSENT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                STROBE_ABSENT: begin
                    strobe      <= 1'b0;
                    absent_seen <= ~det;
                    loop        <= 1'b1;
                    count       <= COUNT_BITS'(ATTACK_CYCLES - 1);
                    state       <= WAIT_PRESENT;
                end

                WAIT_PRESENT: begin
                    if (count == 0) begin
                        strobe <= 1'b1;
                        state  <= STROBE_PRESENT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                STROBE_PRESENT: begin
                    strobe           <= 1'b0;
                    loop             <= 1'b0;
                    pass_mask[index] <= absent_seen & det;
                    if (index == 2'd0) begin
                        test  <= 1'b0;
                        code  <= user_code;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        index <= index - 1'b1;
                        code  <= one_hot(index - 1'b1);
                        count <= COUNT_BITS'(FORGET_CYCLES - 1);
                        state <= WAIT_ABSENT;
                    end
                end

                default: begin
                    code <= user_code;
                end
            endcase
        end
    end

endmodule
