// Deliberate test case: an instance whose connection list is never closed
module garbled (
    input  a,
    output y
);
    omber12t__inv_1 inverter (.A(a), .Y(y);
endmodule
