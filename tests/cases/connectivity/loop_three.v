// Deliberate test case: three muxes in a loop with no clocked cell
module loop_three (
    input        clk,
    input  [8:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);
    wire first;
    wire second;

    omber12t__dmux4_1 mux_a (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(out), .D3(data[2]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(first));
    omber12t__dmux4_1 mux_b (.CLK(clk),
        .D0(first), .D1(data[3]), .D2(data[4]), .D3(data[5]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(second));
    omber12t__dmux4_1 mux_c (.CLK(clk),
        .D0(data[6]), .D1(second), .D2(data[7]), .D3(data[8]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
