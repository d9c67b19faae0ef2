// Deliberate test case: an inverter between one mux's output and the next mux's
// data input, which holds that input high while CLK is low
module inv_before_data (
    input        clk,
    input  [6:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    output       out
);
    wire first;
    wire first_n;

    omber12t__dmux4_1 mux_a (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(first));
    omber12t__inv_1 inverter (.A(first), .Y(first_n));
    omber12t__dmux4_1 mux_b (.CLK(clk),
        .D0(first_n), .D1(data[4]), .D2(data[5]), .D3(data[6]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
endmodule
