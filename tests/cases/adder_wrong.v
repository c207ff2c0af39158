// ============================================================================
// adder_wrong.v    deliberately wrong adder for the failed proof test
// ============================================================================

// This design is wrong on purpose: it subtracts b, so that the proof
// against adder.v must fail.
module adder (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout
);

    assign {cout, sum} = a - b + cin;

endmodule
