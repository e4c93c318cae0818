// -----------------------------------------------------------------------------
// sg13g2_small.v : SG13G2 cells for the netlist reader tests
// -----------------------------------------------------------------------------
module sg13g2_small (
    input  [1:0] d,
    input        reset_n,
    input        clk,
    input        hold_n,
    output [2:0] y
);
    wire inverted, nanded, low, high, stored, stored_n, latched;

    sg13g2_inv_1   u_inv   (.A(d[0]), .Y(inverted));
    sg13g2_nand2_1 u_nand  (.A(inverted), .B(d[1]), .Y(nanded));
    sg13g2_tielo   u_low   (.L_LO(low));
    sg13g2_tiehi   u_high  (.L_HI(high));
    sg13g2_dfrbp_1 u_flop  (.CLK(clk), .D(nanded), .RESET_B(reset_n), .Q(stored), .Q_N(stored_n));
    sg13g2_dllrq_1 u_latch (.D(stored), .GATE_N(hold_n), .RESET_B(high), .Q(latched));
    sg13g2_nor2_1  u_nor   (.A(low), .B(latched), .Y(y[0]));
    sg13g2_xor2_1  u_xor   (.A(stored_n), .B(1'b1), .X(y[1]));
    sg13g2_and2_1  u_and   (.A(stored), .B(d[1]), .X(y[2]));
endmodule
