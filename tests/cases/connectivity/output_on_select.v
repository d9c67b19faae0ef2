// Deliberate test case: one mux's output drives the S0 select of another
module output_on_select (
    input        clk,
    input  [7:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    input        other_s0_n,
    input        other_s1,
    input        other_s1_n,
    output       out
);
    wire first;

    omber12t__dmux4_1 mux_a (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(first));
    omber12t__dmux4_1 mux_b (.CLK(clk),
        .D0(data[4]), .D1(data[5]), .D2(data[6]), .D3(data[7]),
        .S0(first), .S0_N(other_s0_n), .S1(other_s1), .S1_N(other_s1_n),
        .Y(out));
endmodule
