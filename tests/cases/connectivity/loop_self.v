// Deliberate test case: a mux whose output feeds its own data input
module loop_self (
    input        clk,
    input  [2:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);

    omber12t__dmux4_1 mux (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(out),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
