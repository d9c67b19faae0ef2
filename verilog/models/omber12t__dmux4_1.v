`timescale 1ns / 1ps
`celldefine
module omber12t__dmux4_1 (
    input  CLK,
    input  D0,
    input  D1,
    input  D2,
    input  D3,
    input  S0,
    input  S0_N,
    input  S1,
    input  S1_N,
    output Y,
    inout  VPWR,
    inout  VGND
);
    // S0_N and S1_N are the complements from the select latches
    assign Y = CLK & (S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0));
endmodule
`endcelldefine
