// Test sequencer for the kahu_csa charge-injection mode.
//
// A start pulse raises test_en and atb_en and holds amp_reset for CLEAR ticks,
// so the amplifier takes the 60 fC of the plates as a follower, and then waits
// SETTLE ticks. It steps the injection code from 1 to 7 with PULSES pulses a
// code, strobing `sample` one clock before each plate edge and PEAK clocks after
// it, and returns the plates HOLD ticks after the edge and REST ticks before the
// next one. After the last pulse it drops test_en under another CLEAR ticks of
// amp_reset and raises `done` one clock after the release.

`timescale 1ns / 1ps

module kahu_seq #(
    parameter int DIVIDE = 50,
    parameter int SETTLE = 200,
    parameter int HOLD   = 4,
    parameter int REST   = 26,
    parameter int PEAK   = 23,
    parameter int PULSES = 4,
    parameter int CLEAR  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       test_en,
    output logic       atb_en,
    output logic       amp_reset,
    output logic [2:0] inj,
    output logic       sample,
    output logic       busy,
    output logic       done
);

    localparam int SETTLE_CLOCKS = SETTLE * DIVIDE;
    localparam int HOLD_CLOCKS   = HOLD * DIVIDE;
    localparam int PERIOD        = (HOLD + REST) * DIVIDE;
    localparam int CLEAR_CLOCKS  = CLEAR * DIVIDE;
    localparam int SPAN_RUN      = SETTLE_CLOCKS > PERIOD ? SETTLE_CLOCKS : PERIOD;
    localparam int SPAN          = SPAN_RUN > CLEAR_CLOCKS + 1 ? SPAN_RUN : CLEAR_CLOCKS + 1;
    localparam int COUNT_BITS    = $clog2(SPAN);
    localparam int PULSE_BITS    = PULSES > 1 ? $clog2(PULSES) : 1;

    // The peak read must come before the plates return, and the baseline read
    // of the next pulse after it.
    if (DIVIDE < 1 || SETTLE_CLOCKS < 2 || PEAK < 1 || PULSES < 1 || REST < 1 || CLEAR < 1
        || PEAK + 1 >= HOLD_CLOCKS || HOLD_CLOCKS + 1 >= PERIOD - 1) begin : check_parameters
        $error("kahu_seq: inconsistent timing parameters");
    end

    typedef enum logic [2:0] {
        IDLE,
        ENTERING,
        SETTLING,
        RUNNING,
        LEAVING
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            code;
    logic [PULSE_BITS-1:0] pulse;

    wire last_pulse = code == 3'd7 && pulse == PULSE_BITS'(PULSES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            code      <= 3'd1;
            pulse     <= '0;
            test_en   <= 1'b0;
            atb_en    <= 1'b0;
            amp_reset <= 1'b0;
            inj       <= 3'd0;
            sample    <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            sample <= 1'b0;
            count  <= count + 1'b1;

            case (state)
                IDLE: begin
                    count <= '0;
                    if (start) begin
                        state     <= ENTERING;
                        code      <= 3'd1;
                        pulse     <= '0;
                        test_en   <= 1'b1;
                        atb_en    <= 1'b1;
                        amp_reset <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                    end
                end

                ENTERING: begin
                    if (count == COUNT_BITS'(CLEAR_CLOCKS - 1)) begin
                        state     <= SETTLING;
                        count     <= '0;
                        amp_reset <= 1'b0;
                    end
                end

                SETTLING: begin
                    if (count == COUNT_BITS'(SETTLE_CLOCKS - 2))
                        sample <= 1'b1;
                    if (count == COUNT_BITS'(SETTLE_CLOCKS - 1)) begin
                        state <= RUNNING;
                        count <= '0;
                        inj   <= code;
                    end
                end

                RUNNING: begin
                    if (count == COUNT_BITS'(PEAK - 1))
                        sample <= 1'b1;
                    if (count == COUNT_BITS'(HOLD_CLOCKS - 1))
                        inj <= 3'd0;
                    if (count == COUNT_BITS'(PERIOD - 2) && !last_pulse)
                        sample <= 1'b1;

                    if (count == COUNT_BITS'(PERIOD - 1)) begin
                        count <= '0;
                        if (last_pulse) begin
                            state     <= LEAVING;
                            test_en   <= 1'b0;
                            atb_en    <= 1'b0;
                            amp_reset <= 1'b1;
                        end else if (pulse == PULSE_BITS'(PULSES - 1)) begin
                            pulse <= '0;
                            code  <= code + 3'd1;
                            inj   <= code + 3'd1;
                        end else begin
                            pulse <= pulse + 1'b1;
                            inj   <= code;
                        end
                    end
                end

                // done waits one clock past the release, so the amplifier is
                // back in normal operation when the tester sees it
                LEAVING: begin
                    if (count == COUNT_BITS'(CLEAR_CLOCKS - 1))
                        amp_reset <= 1'b0;
                    if (count == COUNT_BITS'(CLEAR_CLOCKS)) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
