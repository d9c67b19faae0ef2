`timescale 1ns / 1ps
module spec_xor (
    input  A,
    input  B,
    output Y
);
    assign Y = A ^ B;
endmodule
