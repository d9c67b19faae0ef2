// Deliberate test case: three bits of the data port are declared low while CLK
// is low and the fourth, on D3, is not
module undeclared_bit (
    input        clk,
    input  [3:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);

    omber12t__dmux4_1 mux (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
