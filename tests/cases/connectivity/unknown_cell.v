// Deliberate test case: a cell that the check does not know
module unknown_cell (
    input        a,
    input        b,
    output       y
);

    omber12t__nand2_1 gate (.A(a), .B(b), .Y(y));
endmodule
