// -----------------------------------------------------------------------------
// ref3u.v : reference core near 3 uA, sequential
// -----------------------------------------------------------------------------
// A four-bit adder slice into a loadable five-bit register, an equality
// flag and a constant version field. The register clears while rst_n is low.
module ref3u (
    input        clk,
    input        rst_n,
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        load,
    output [3:0] sum,
    output       carry_out,
    output       equal,
    output [1:0] version
);
    reg  [4:0] held;
    wire [4:0] total = a + b + carry_in;

    // loadable five-bit register
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            held <= 5'b0;
        else if (load)
            held <= total;

    assign sum = held[3:0];
    assign carry_out = held[4];
    assign equal = ~|(a ^ b) | ~(held[0] & held[1]);
    assign version = 2'b10;
endmodule
