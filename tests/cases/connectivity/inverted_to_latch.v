// Deliberate test case: a mux output reaches a configuration latch's D input
// through an inverter
module inverted_to_latch (
    input        clk,
    input  [3:0] data,
    input  [1:0] select,
    input  [1:0] select_n,
    input        word_line,
    output       q,
    output       q_n
);
    wire out;
    wire out_n;

    omber12t__dmux4_1 mux (.CLK(clk),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(out));
    omber12t__inv_1 inverter (.A(out), .Y(out_n));
    omber12t__cfglatch_1 latch (.D(out_n), .GATE(word_line), .Q(q), .Q_N(q_n));
endmodule
