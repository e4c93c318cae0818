// -----------------------------------------------------------------------------
// names.v : small core whose Yosys names need mapping in SPICE
// -----------------------------------------------------------------------------
// Two register slices under escaped instance names, which flatten carries
// into every cell name, and top-level logic across both slices.
module names_slice (
    input  clk,
    input  rst_n,
    input  d,
    input  e,
    output q
);
    reg held;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            held <= 1'b0;
        else
            held <= d ^ e;

    assign q = held;
endmodule

module names (
    input        clk,
    input        rst_n,
    input  [1:0] a,
    input        b,
    output       y,
    output       z
);
    wire q0, q1;

    // each slice reads the other's register
    names_slice \s[0]\l (.clk(clk), .rst_n(rst_n), .d(a[0]), .e(q1), .q(q0));
    names_slice \s[1]\r (.clk(clk), .rst_n(rst_n), .d(a[1] & b), .e(q0), .q(q1));

    assign y = ~(q0 & a[1]) | ~(b | q1);
    assign z = q0 ^ (q1 | a[0]);
endmodule
