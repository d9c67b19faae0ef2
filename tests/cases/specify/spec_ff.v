`timescale 1ns / 1ps
module spec_ff (
    input      D,
    input      E,
    input      CLK,
    output reg Q
);
    always @(negedge CLK)
        if (E) Q <= ~D;
endmodule
