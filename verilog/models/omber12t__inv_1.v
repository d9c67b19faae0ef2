`timescale 1ns / 1ps
`celldefine
module omber12t__inv_1 (
    input  A,
    output Y,
    inout  VPWR,
    inout  VGND
);
    assign Y = ~A;
endmodule
`endcelldefine
