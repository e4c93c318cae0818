// -----------------------------------------------------------------------------
// sky130_small.v : SKY130 cells for the netlist reader tests
// -----------------------------------------------------------------------------
// Port a counts down and port b counts up, so that both bit orders are read.
module sky130_small (
    input  [2:0] a,
    input  [0:1] b,
    input  [4:4] c,
    input        clk,
    output [1:0] y,
    output       q
);
    wire inverted, nanded, low, high, nored, stored;

    sky130_fd_sc_hd__inv_1   u_inv   (.A(a[0]), .Y(inverted));
    sky130_fd_sc_hd__nand2_1 u_nand  (.A(b[0]), .B(inverted), .Y(nanded));
    sky130_fd_sc_hd__conb_1  u_tie   (.HI(high), .LO(low));
    sky130_fd_sc_hd__nor2_1  u_nor   (.A(low), .B(a[2]), .Y(nored));
    sky130_fd_sc_hd__dfxtp_1 u_flop  (.CLK(clk), .D(nanded), .Q(stored));
    sky130_fd_sc_hd__and2_1  u_and   (.A(stored), .B(1'b0), .X(y[0]));
    sky130_fd_sc_hd__a21oi_1 u_aoi   (.A1(a[1]), .A2(b[1]), .B1(c), .Y(y[1]));
    sky130_fd_sc_hd__nand2_1 u_final (.A(high), .B(nored), .Y(q));
endmodule
