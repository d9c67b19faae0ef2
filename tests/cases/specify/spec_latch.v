`timescale 1ns / 1ps
// a comment that names endmodule and specify must not confuse the reader
module spec_latch (
    input      D,
    input      GATE,
    output reg Q,
    output     Q_N
);
    always @(D or GATE)
        if (GATE) Q = D;
    assign Q_N = ~Q;
endmodule
