`timescale 1ns / 1ps
module spec_inv (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
