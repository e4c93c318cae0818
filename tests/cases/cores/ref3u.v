// -----------------------------------------------------------------------------
// ref3u.v : reference core near 3 uA, combinational
// -----------------------------------------------------------------------------
// A four-bit adder slice into a loadable five-bit register, an equality
// flag and a constant version field. The register is cut at its flip-flops:
// its stored value is the input held, as after a scan load, and its next
// value the output next_held, so every vector sets the stored state.
module ref3u (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        load,
    input  [4:0] held,
    output [3:0] sum,
    output       carry_out,
    output       equal,
    output [1:0] version,
    output [4:0] next_held
);
    wire [4:0] total = a + b + carry_in;

    assign next_held = load ? total : held;
    assign sum = held[3:0];
    assign carry_out = held[4];
    assign equal = ~|(a ^ b) | ~(held[0] & held[1]);
    assign version = 2'b10;
endmodule
