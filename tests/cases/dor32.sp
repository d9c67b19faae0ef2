* footed domino OR of 32 repeated legs without a keeper, so that every p finger shares a column with an n finger
.subckt dor32 CLK M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 Y VPWR VGND
.param weval = {0.65 * drive}
XMP1 DYN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={0.84 * drive} l=0.15
XMF F CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM0 DYN M0 L0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD0 L0 D0 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM1 DYN M1 L1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD1 L1 D1 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM2 DYN M2 L2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD2 L2 D2 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM3 DYN M3 L3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD3 L3 D3 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM4 DYN M4 L4 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD4 L4 D4 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM5 DYN M5 L5 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD5 L5 D5 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM6 DYN M6 L6 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD6 L6 D6 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM7 DYN M7 L7 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD7 L7 D7 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM8 DYN M8 L8 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD8 L8 D8 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM9 DYN M9 L9 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD9 L9 D9 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM10 DYN M10 L10 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD10 L10 D10 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM11 DYN M11 L11 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD11 L11 D11 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM12 DYN M12 L12 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD12 L12 D12 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM13 DYN M13 L13 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD13 L13 D13 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM14 DYN M14 L14 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD14 L14 D14 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM15 DYN M15 L15 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD15 L15 D15 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM16 DYN M16 L16 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD16 L16 D16 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM17 DYN M17 L17 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD17 L17 D17 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM18 DYN M18 L18 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD18 L18 D18 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM19 DYN M19 L19 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD19 L19 D19 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM20 DYN M20 L20 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD20 L20 D20 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM21 DYN M21 L21 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD21 L21 D21 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM22 DYN M22 L22 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD22 L22 D22 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM23 DYN M23 L23 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD23 L23 D23 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM24 DYN M24 L24 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD24 L24 D24 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM25 DYN M25 L25 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD25 L25 D25 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM26 DYN M26 L26 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD26 L26 D26 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM27 DYN M27 L27 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD27 L27 D27 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM28 DYN M28 L28 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD28 L28 D28 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM29 DYN M29 L29 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD29 L29 D29 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM30 DYN M30 L30 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD30 L30 D30 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMM31 DYN M31 L31 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD31 L31 D31 F VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMN3 Y DYN VGND VGND sky130_fd_pr__nfet_01v8 w={0.42 * drive} l=0.15
XMP3 Y DYN VPWR VPWR sky130_fd_pr__pfet_01v8 w={1.26 * drive} l=0.15
.ends
