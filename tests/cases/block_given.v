// ============================================================================
// block_given.v        small given netlist for tests/block_summary.test
// ============================================================================

module small (clk, a, b, c, y);
    input clk, a, b, c;
    output y;
    wire qa, qb, qc, n0, d;

    sky130_fd_sc_hd__dfxtp_1 reg_a (.CLK(clk), .Q(qa), .D(a));
    sky130_fd_sc_hd__dfxtp_1 reg_b (.CLK(clk), .Q(qb), .D(b));
    sky130_fd_sc_hd__dfxtp_1 reg_c (.CLK(clk), .Q(qc), .D(c));
    slidx_ntv__xor2_1 g0 (.X(n0), .A(qa), .B(qb));
    slidx_ntv__xnor2_1 g1 (.Y(d), .A(n0), .B(qc));
    sky130_fd_sc_hd__dfxtp_1 reg_y (.CLK(clk), .Q(y), .D(d));
endmodule
