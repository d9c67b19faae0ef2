// First fabric tile: four inverter chains on four abutted rows of omber12t__inv_1

// Instances are named cell_ROW_COLUMN and pnr.tcl places them in name order,
// row by row. Each chain runs three cells along one row and then three along
// the neighbouring row, so the router has to cross a shared rail.
module omber12t_tile_inv (
    input  in0,
    input  in1,
    input  in2,
    input  in3,
    output out0,
    output out1,
    output out2,
    output out3,
    inout  VPWR,
    inout  VGND
);

    wire [5:1] chain0;
    wire [5:1] chain1;
    wire [5:1] chain2;
    wire [5:1] chain3;

    // chain 0, rows 0 and 1
    omber12t__inv_1 cell_0_0 (.A(in0),       .Y(chain0[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_0_1 (.A(chain0[1]), .Y(chain0[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_0_2 (.A(chain0[2]), .Y(chain0[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_1_3 (.A(chain0[3]), .Y(chain0[4]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_1_4 (.A(chain0[4]), .Y(chain0[5]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_1_5 (.A(chain0[5]), .Y(out0),      .VPWR(VPWR), .VGND(VGND));

    // chain 1, rows 1 and 0
    omber12t__inv_1 cell_1_0 (.A(in1),       .Y(chain1[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_1_1 (.A(chain1[1]), .Y(chain1[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_1_2 (.A(chain1[2]), .Y(chain1[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_0_3 (.A(chain1[3]), .Y(chain1[4]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_0_4 (.A(chain1[4]), .Y(chain1[5]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_0_5 (.A(chain1[5]), .Y(out1),      .VPWR(VPWR), .VGND(VGND));

    // chain 2, rows 2 and 3
    omber12t__inv_1 cell_2_0 (.A(in2),       .Y(chain2[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_2_1 (.A(chain2[1]), .Y(chain2[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_2_2 (.A(chain2[2]), .Y(chain2[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_3_3 (.A(chain2[3]), .Y(chain2[4]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_3_4 (.A(chain2[4]), .Y(chain2[5]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_3_5 (.A(chain2[5]), .Y(out2),      .VPWR(VPWR), .VGND(VGND));

    // chain 3, rows 3 and 2
    omber12t__inv_1 cell_3_0 (.A(in3),       .Y(chain3[1]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_3_1 (.A(chain3[1]), .Y(chain3[2]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_3_2 (.A(chain3[2]), .Y(chain3[3]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_2_3 (.A(chain3[3]), .Y(chain3[4]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_2_4 (.A(chain3[4]), .Y(chain3[5]), .VPWR(VPWR), .VGND(VGND));
    omber12t__inv_1 cell_2_5 (.A(chain3[5]), .Y(out3),      .VPWR(VPWR), .VGND(VGND));

endmodule
