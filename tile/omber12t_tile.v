// Fabric tile: 36 configuration latches on four word lines and nine bit lines,
// and two domino MUX4 routing cells with their select latches on word line 4

// pnr.tcl places the cells in name order (cell_ROW_COLUMN), row by row, in
// abutted rows of equal width. Every row holds bits 0 to 8, its two word-line
// inverters and one select latch. Rows 0 and 3 add the two CLK inverters of a
// mux and three of the six inverters of the select word line, rows 1 and 2 a
// mux (10 x 13 + 7 x 3 = 10 x 13 + 2 x 3 + 15 = 151 sites).
module omber12t_tile (
    input  [4:0]  wl_in,
    input  [8:0]  bl,
    input         clk,
    input  [3:0]  mux0_in,
    input  [3:0]  mux1_in,
    output [35:0] q,
    output [35:0] q_n,
    output [1:0]  mux_out,
    inout         VPWR,
    inout         VGND
);

    wire [3:0] wl_n;
    wire [4:0] wl_chain;
    wire [4:0] wl;
    wire [3:0] select;
    wire [3:0] select_n;
    wire [1:0] clk_n;
    wire [1:0] mux_clk;

    // word line 0, a select latch of mux 0, its CLK inverters, select word line
    omber12t__cfglatch_1 cell_0_0  (.D(bl[0]), .GATE(wl[0]), .Q(q[0]), .Q_N(q_n[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_1  (.D(bl[1]), .GATE(wl[0]), .Q(q[1]), .Q_N(q_n[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_2  (.D(bl[2]), .GATE(wl[0]), .Q(q[2]), .Q_N(q_n[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_3  (.D(bl[3]), .GATE(wl[0]), .Q(q[3]), .Q_N(q_n[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_4  (.A(wl_in[0]), .Y(wl_n[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_5  (.A(wl_n[0]), .Y(wl[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_6  (.D(bl[4]), .GATE(wl[0]), .Q(q[4]), .Q_N(q_n[4]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_7  (.D(bl[5]), .GATE(wl[0]), .Q(q[5]), .Q_N(q_n[5]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_8  (.D(bl[6]), .GATE(wl[0]), .Q(q[6]), .Q_N(q_n[6]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_9  (.D(bl[7]), .GATE(wl[0]), .Q(q[7]), .Q_N(q_n[7]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_10 (.D(bl[8]), .GATE(wl[0]), .Q(q[8]), .Q_N(q_n[8]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_0_11 (.D(bl[0]), .GATE(wl[4]), .Q(select[0]), .Q_N(select_n[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_12 (.A(clk), .Y(clk_n[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_13 (.A(clk_n[0]), .Y(mux_clk[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_14 (.A(wl_in[4]), .Y(wl_chain[0]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_15 (.A(wl_chain[0]), .Y(wl_chain[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_0_16 (.A(wl_chain[1]), .Y(wl_chain[2]), .VPWR(VPWR), .VGND(VGND));

    // word line 1, a select latch and mux 0
    omber12t__cfglatch_1 cell_1_0  (.D(bl[0]), .GATE(wl[1]), .Q(q[9]), .Q_N(q_n[9]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_1  (.D(bl[1]), .GATE(wl[1]), .Q(q[10]), .Q_N(q_n[10]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_2  (.D(bl[2]), .GATE(wl[1]), .Q(q[11]), .Q_N(q_n[11]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_3  (.D(bl[3]), .GATE(wl[1]), .Q(q[12]), .Q_N(q_n[12]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_1_4  (.A(wl_in[1]), .Y(wl_n[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_1_5  (.A(wl_n[1]), .Y(wl[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_6  (.D(bl[4]), .GATE(wl[1]), .Q(q[13]), .Q_N(q_n[13]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_7  (.D(bl[5]), .GATE(wl[1]), .Q(q[14]), .Q_N(q_n[14]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_8  (.D(bl[6]), .GATE(wl[1]), .Q(q[15]), .Q_N(q_n[15]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_9  (.D(bl[7]), .GATE(wl[1]), .Q(q[16]), .Q_N(q_n[16]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_10 (.D(bl[8]), .GATE(wl[1]), .Q(q[17]), .Q_N(q_n[17]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_1_11 (.D(bl[1]), .GATE(wl[4]), .Q(select[1]), .Q_N(select_n[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__dmux4_1    cell_1_12 (.CLK(mux_clk[0]),
        .D0(mux0_in[0]), .D1(mux0_in[1]), .D2(mux0_in[2]), .D3(mux0_in[3]),
        .S0(select[0]), .S0_N(select_n[0]), .S1(select[1]), .S1_N(select_n[1]),
        .Y(mux_out[0]), .VPWR(VPWR), .VGND(VGND));

    // word line 2, a select latch and mux 1
    omber12t__cfglatch_1 cell_2_0  (.D(bl[0]), .GATE(wl[2]), .Q(q[18]), .Q_N(q_n[18]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_1  (.D(bl[1]), .GATE(wl[2]), .Q(q[19]), .Q_N(q_n[19]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_2  (.D(bl[2]), .GATE(wl[2]), .Q(q[20]), .Q_N(q_n[20]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_3  (.D(bl[3]), .GATE(wl[2]), .Q(q[21]), .Q_N(q_n[21]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_2_4  (.A(wl_in[2]), .Y(wl_n[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_2_5  (.A(wl_n[2]), .Y(wl[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_6  (.D(bl[4]), .GATE(wl[2]), .Q(q[22]), .Q_N(q_n[22]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_7  (.D(bl[5]), .GATE(wl[2]), .Q(q[23]), .Q_N(q_n[23]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_8  (.D(bl[6]), .GATE(wl[2]), .Q(q[24]), .Q_N(q_n[24]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_9  (.D(bl[7]), .GATE(wl[2]), .Q(q[25]), .Q_N(q_n[25]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_10 (.D(bl[8]), .GATE(wl[2]), .Q(q[26]), .Q_N(q_n[26]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_2_11 (.D(bl[2]), .GATE(wl[4]), .Q(select[2]), .Q_N(select_n[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__dmux4_1    cell_2_12 (.CLK(mux_clk[1]),
        .D0(mux1_in[0]), .D1(mux1_in[1]), .D2(mux1_in[2]), .D3(mux1_in[3]),
        .S0(select[2]), .S0_N(select_n[2]), .S1(select[3]), .S1_N(select_n[3]),
        .Y(mux_out[1]), .VPWR(VPWR), .VGND(VGND));

    // word line 3, a select latch of mux 1, its CLK inverters, select word line
    omber12t__cfglatch_1 cell_3_0  (.D(bl[0]), .GATE(wl[3]), .Q(q[27]), .Q_N(q_n[27]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_1  (.D(bl[1]), .GATE(wl[3]), .Q(q[28]), .Q_N(q_n[28]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_2  (.D(bl[2]), .GATE(wl[3]), .Q(q[29]), .Q_N(q_n[29]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_3  (.D(bl[3]), .GATE(wl[3]), .Q(q[30]), .Q_N(q_n[30]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_4  (.A(wl_in[3]), .Y(wl_n[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_5  (.A(wl_n[3]), .Y(wl[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_6  (.D(bl[4]), .GATE(wl[3]), .Q(q[31]), .Q_N(q_n[31]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_7  (.D(bl[5]), .GATE(wl[3]), .Q(q[32]), .Q_N(q_n[32]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_8  (.D(bl[6]), .GATE(wl[3]), .Q(q[33]), .Q_N(q_n[33]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_9  (.D(bl[7]), .GATE(wl[3]), .Q(q[34]), .Q_N(q_n[34]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_10 (.D(bl[8]), .GATE(wl[3]), .Q(q[35]), .Q_N(q_n[35]), .VPWR(VPWR), .VGND(VGND));
    omber12t__cfglatch_1 cell_3_11 (.D(bl[3]), .GATE(wl[4]), .Q(select[3]), .Q_N(select_n[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_12 (.A(clk), .Y(clk_n[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_13 (.A(clk_n[1]), .Y(mux_clk[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_14 (.A(wl_chain[2]), .Y(wl_chain[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_15 (.A(wl_chain[3]), .Y(wl_chain[4]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1      cell_3_16 (.A(wl_chain[4]), .Y(wl[4]), .VPWR(VPWR), .VGND(VGND));

endmodule
