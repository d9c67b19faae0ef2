// Three muxes in a chain, each fed by the one before: no loop, and every data
// input comes from a domino output or a declared tile input
module chain_three (
    input        clk,
    input  [9:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);
    wire first;
    wire second;

    omber12t__dmux4_1 mux_a (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(first));
    omber12t__dmux4_1 mux_b (.CLK(clk),
        .D0(first), .D1(data[4]), .D2(data[5]), .D3(data[6]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(second));
    omber12t__dmux4_1 mux_c (.CLK(clk),
        .D0(data[7]), .D1(second), .D2(data[8]), .D3(data[9]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
