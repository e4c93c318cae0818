// -----------------------------------------------------------------------------
// ref30u.v : reference core near 30 uA, combinational
// -----------------------------------------------------------------------------
// A six-bit add and subtract accumulator with clear, a zero flag from a NOR
// tree, a parity tree and an overflow bit. The register is cut at its
// flip-flops: its stored value is the input held and over, as after a scan
// load, and its next value the outputs next_held and next_over.
module ref30u (
    input  [5:0] data,
    input        clear,
    input        subtract,
    input  [5:0] held,
    input        over,
    output [5:0] total,
    output       zero,
    output       parity,
    output       overflow,
    output [5:0] next_held,
    output       next_over
);
    wire [6:0] next = subtract ? {1'b0, held} - {1'b0, data} : {1'b0, held} + {1'b0, data};

    assign next_held = clear ? 6'b0 : next[5:0];
    assign next_over = clear ? 1'b0 : next[6];
    assign total = held;
    assign zero = ~|held;
    assign parity = ^(held ^ data);
    assign overflow = over;
endmodule
