// Deliberate test case: two muxes in a loop, each feeding a data input of the
// other, with no clocked cell between them
module loop_two (
    input        clk,
    input  [5:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);
    wire first;

    omber12t__dmux4_1 mux_a (.CLK(clk),
        .D0(out), .D1(data[0]), .D2(data[1]), .D3(data[2]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(first));
    omber12t__dmux4_1 mux_b (.CLK(clk),
        .D0(data[3]), .D1(first), .D2(data[4]), .D3(data[5]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
