// Four-bit adder with carry in and out, whose sum output can be replaced by input a.
module adder_select (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        sel,
    output [3:0] y,
    output       carry_out
);

    wire [3:0] sum;

    assign {carry_out, sum} = a + b + carry_in;
    assign y = sel ? sum : a;

endmodule
