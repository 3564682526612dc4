// A planted fault for the no-warning gate of the mapping (issue 8, check 1): wire u is read but
// never driven, so Yosys warns. tests/paths.test expects ::wovel::paths::map to fail naming it.
module undriven (
    input  a,
    output y
);
    wire u;
    assign y = a & u;
endmodule
