// -----------------------------------------------------------------------------
// ref30u.v : reference core near 30 uA, sequential
// -----------------------------------------------------------------------------
// A six-bit add and subtract accumulator with synchronous clear and an
// overflow bit, a zero flag from a NOR tree, a parity tree, and a
// three-bit shadow latch of the low accumulator bits. The accumulator and
// overflow bit clear while rst_n is low; the latch is transparent while
// enable is high.
module ref30u (
    input        clk,
    input        rst_n,
    input  [5:0] data,
    input        clear,
    input        subtract,
    input        enable,
    output [5:0] total,
    output       zero,
    output       parity,
    output       overflow,
    output [2:0] shadow
);
    reg  [5:0] held;
    reg        over;
    reg  [2:0] kept;
    wire [6:0] next = subtract ? {1'b0, held} - {1'b0, data} : {1'b0, held} + {1'b0, data};

    // accumulator and overflow register
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            {over, held} <= 7'b0;
        else
            {over, held} <= clear ? 7'b0 : next;

    // shadow latch
    always @*
        if (enable)
            kept = held[2:0];

    assign total = held;
    assign zero = ~|held;
    assign parity = ^(held ^ data);
    assign overflow = over;
    assign shadow = kept;
endmodule
