// 8-bit ripple adder with carry in and carry out: the small design of issue 8 (checks 1 and 5).
// Yosys maps it onto the nine cells of the written library (abc -liberty); sta times it and the
// worst paths (the carry chain) are simulated at transistor level. No constants: every input
// is a port, so a constant left in the mapped netlist would come from the mapping itself.
module adder8 (
    input  [7:0] a,
    input  [7:0] b,
    input        cin,
    output [7:0] s,
    output       cout
);
    assign {cout, s} = a + b + cin;
endmodule
