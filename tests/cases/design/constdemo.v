// Constants through the mapping (issue 8, check 1): ABC folds w = a[0] | 1 and z = 0 into
// constant outputs, which the mapped netlist keeps as `assign PORT = 1'bV`; y is real logic.
// tests/paths.test expects the constants listed and no cell input tied to a constant.
module constdemo (
    input  [1:0] a,
    output       y,
    output       z,
    output       w
);
    assign y = a[0] & a[1];
    assign z = 1'b0;
    assign w = a[0] | 1'b1;
endmodule
