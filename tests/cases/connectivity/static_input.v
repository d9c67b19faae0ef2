// Deliberate test case: a static tile input that is not declared low while
// CLK is low on a mux data input
module static_input (
    input        clk,
    input  [2:0] data,
    input        enable,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);

    omber12t__dmux4_1 mux (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(enable), .D3(data[2]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
