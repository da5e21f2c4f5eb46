// Bench logic under d_cosim: the product sequencer beside the pattern source.
`timescale 1ns / 1ps

module stimulus (
    input  logic [9:0] inputs,   // {polarity, offset[6:0], rst_n, clk}
    output logic [2:0] outputs   // {chip, frame, code}
);

    logic code, frame, chip;

    sequencer sequencer (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .code  (code),
        .frame (frame)
    );

    pattern pattern (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .offset   (inputs[8:2]),
        .polarity (inputs[9]),
        .chip     (chip)
    );

    assign outputs = {chip, frame, code};

endmodule
