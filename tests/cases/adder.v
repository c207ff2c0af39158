// ============================================================================
// adder.v    4-bit ripple-carry adder mapped by walef
// ============================================================================

module adder (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout
);

    assign {cout, sum} = a + b + cin;

endmodule
