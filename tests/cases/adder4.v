// -----------------------------------------------------------------------------
// adder4.v    4-bit adder with carry in and carry out
// -----------------------------------------------------------------------------
module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out
);

    assign {carry_out, sum} = a + b + carry_in;

endmodule
