// kahu_seq for ngspice d_cosim, timed for the whole-circuit testbench (10 MHz clock)

`timescale 1ns / 1ps

// d_cosim maps its port lists onto one vector each, most significant bit first:
// [clk rst_n start] and [test_en atb_en amp_reset inj2 inj1 inj0 sample busy done].
module kahu_seq_cosim #(
    parameter int DIVIDE = 10,
    parameter int PEAK   = 5,
    parameter int PULSES = 1,
    parameter int CLEAR  = 4
) (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    kahu_seq #(
        .DIVIDE(DIVIDE),
        .PEAK  (PEAK),
        .PULSES(PULSES),
        .CLEAR (CLEAR)
    ) sequencer (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .start    (inputs[0]),
        .test_en  (outputs[8]),
        .atb_en   (outputs[7]),
        .amp_reset(outputs[6]),
        .inj      (outputs[5:3]),
        .sample   (outputs[2]),
        .busy     (outputs[1]),
        .done     (outputs[0])
    );

endmodule
