// -----------------------------------------------------------------------------
// ref0p3u.v : reference core near 0.3 uA, combinational
// -----------------------------------------------------------------------------
// A three-bit adder slice whose result goes to a four-bit register, a
// masked output and a NAND/NOR flag. The register is cut at its flip-flops:
// its stored value is the input held, as after a scan load, and its next
// value the output next_held, so every vector sets the stored state.
module ref0p3u (
    input  [2:0] a,
    input  [2:0] b,
    input        carry_in,
    input        mask_n,
    input  [3:0] held,
    output [2:0] sum,
    output       carry_out,
    output       flag,
    output [3:0] next_held
);
    assign next_held = a + b + carry_in;
    assign sum = held[2:0] & {3{mask_n}};
    assign carry_out = held[3];
    assign flag = ~(held[0] & a[1]) | ~(b[0] | carry_in);
endmodule
