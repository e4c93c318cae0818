// -----------------------------------------------------------------------------
// ref0p3u.v : reference core near 0.3 uA, sequential
// -----------------------------------------------------------------------------
// A three-bit adder slice into a four-bit register, a masked output and a
// NAND/NOR flag. The register clears while rst_n is low.
module ref0p3u (
    input        clk,
    input        rst_n,
    input  [2:0] a,
    input  [2:0] b,
    input        carry_in,
    input        mask_n,
    output [2:0] sum,
    output       carry_out,
    output       flag
);
    reg [3:0] held;

    // four-bit register
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            held <= 4'b0;
        else
            held <= a + b + carry_in;

    assign sum = held[2:0] & {3{mask_n}};
    assign carry_out = held[3];
    assign flag = ~(held[0] & a[1]) | ~(b[0] | carry_in);
endmodule
