* two-input NAND that folds at drives 2 and 4, so that its gate pads pair up in neighbouring columns
.subckt foldnand A B Y VPWR VGND
XN0 Y A n1 VGND sky130_fd_pr__nfet_01v8 w={0.65 * drive} l=0.15
XN1 n1 B VGND VGND sky130_fd_pr__nfet_01v8 w={0.65 * drive} l=0.15
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={1 * drive} l=0.15
XP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={1 * drive} l=0.15
.ends
