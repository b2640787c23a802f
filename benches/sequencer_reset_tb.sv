// Reset test of kahu_seq at the product defaults, counting unknown output bits

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int DIVIDE = 50;
    localparam int SETTLE = 200;
    localparam int HOLD   = 4;
    localparam int REST   = 26;
    localparam int PEAK   = 23;
    localparam int PULSES = 4;
    localparam int CLEAR  = 4;

    localparam int SEQUENCE_CLOCKS = (2 * CLEAR + SETTLE + 7 * PULSES * (HOLD + REST)) * DIVIDE;
    localparam int UNKNOWN_CLOCKS  = 8;
    localparam int RANDOM_CLOCKS   = 24;
    localparam int CLOCK_LIMIT     = 2 * SEQUENCE_CLOCKS;
    localparam int AFTER_DONE      = 4 * CLEAR * DIVIDE;
    localparam int START_ODDS      = 300;
    localparam int SHOWN           = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       test_en, atb_en, amp_reset, sample, busy, done;
    logic [2:0] inj;

    kahu_seq #(
        .DIVIDE(DIVIDE),
        .SETTLE(SETTLE),
        .HOLD  (HOLD),
        .REST  (REST),
        .PEAK  (PEAK),
        .PULSES(PULSES),
        .CLEAR (CLEAR)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test_en  (test_en),
        .atb_en   (atb_en),
        .amp_reset(amp_reset),
        .inj      (inj),
        .sample   (sample),
        .busy     (busy),
        .done     (done)
    );

    // 50 MHz
    always #10 clk = ~clk;

    wire [8:0] outputs = {test_en, atb_en, amp_reset, inj, sample, busy, done};

    int  seed = 7;
    int  clocks = 0;
    int  unknown_bits = 0;
    int  finished = 0;
    int  after_done = 0;
    logic done_seen = 1'b0;

    function automatic int unknown_in(logic [8:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if ($isunknown(value[bit_index]))
                count++;
        return count;
    endfunction

    // Outputs are read at the falling edge, half a clock after they change.
    task automatic check_clock();
        int unknown;
        @(negedge clk);
        clocks++;
        unknown = unknown_in(outputs);
        if (unknown > 0 && unknown_bits < SHOWN)
            $display("reset test: outputs %b at clock %0d", outputs, clocks);
        unknown_bits += unknown;
        if (done === 1'b1 && !done_seen)
            finished++;
        done_seen = done === 1'b1;
    endtask

    initial begin
        // reset with an unknown, then a random start
        start = 1'bx;
        #1 rst_n = 1'b0;
        repeat (UNKNOWN_CLOCKS)
            check_clock();
        repeat (RANDOM_CLOCKS) begin
            check_clock();
            start = $random(seed);
        end

        // start pulsed at random clocks through a whole sequence and past done
        rst_n = 1'b1;
        start = 1'b0;
        while (clocks < CLOCK_LIMIT && after_done < AFTER_DONE) begin
            check_clock();
            start = $unsigned($random(seed)) % START_ODDS == 0;
            if (finished > 0)
                after_done++;
        end

        if (finished == 0) begin
            $display("reset test: no sequence finished in %0d clocks", clocks);
            $fatal(1);
        end
        $display("reset test: %0d unknown output bits in %0d clocks", unknown_bits, clocks);
        $finish;
    end

endmodule
