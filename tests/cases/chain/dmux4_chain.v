// Four omber12t__dmux4_1 in a chain on select 0: stage k's D0 is stage k-1's Y
module dmux4_chain (
    input  clk,
    input  din,
    output dout
);
    wire y1, y2, y3;

    omber12t__dmux4_1 stage_1 (.CLK(clk), .D0(din), .D1(1'b0), .D2(1'b0), .D3(1'b0),
                               .S0(1'b0), .S0_N(1'b1), .S1(1'b0), .S1_N(1'b1), .Y(y1));
    omber12t__dmux4_1 stage_2 (.CLK(clk), .D0(y1), .D1(1'b0), .D2(1'b0), .D3(1'b0),
                               .S0(1'b0), .S0_N(1'b1), .S1(1'b0), .S1_N(1'b1), .Y(y2));
    omber12t__dmux4_1 stage_3 (.CLK(clk), .D0(y2), .D1(1'b0), .D2(1'b0), .D3(1'b0),
                               .S0(1'b0), .S0_N(1'b1), .S1(1'b0), .S1_N(1'b1), .Y(y3));
    omber12t__dmux4_1 stage_4 (.CLK(clk), .D0(y3), .D1(1'b0), .D2(1'b0), .D3(1'b0),
                               .S0(1'b0), .S0_N(1'b1), .S1(1'b0), .S1_N(1'b1), .Y(dout));
endmodule
