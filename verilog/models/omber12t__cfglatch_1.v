`timescale 1ns / 1ps
`celldefine
module omber12t__cfglatch_1 (
    input      D,
    input      GATE,
    output reg Q,
    output     Q_N,
    inout      VPWR,
    inout      VGND
);
    always @(D or GATE)
        if (GATE) Q = D;
    assign Q_N = ~Q;
endmodule
`endcelldefine
