// tests/cases/block/nutile_block.v as a gate-level netlist written as source (kit flip-flops, XORs and a buffer
// where synthesis would put them), so OpenSTA can time it in seconds without the flow: the
// block's STA script and its output reader are tested on a real OpenSTA run of this netlist.
module sta_block (clk, rst_n, din, en_a, en_b, q, dout, parity, cap_q, cap_qn);
  input clk, rst_n, din, en_a, en_b;
  output [3:0] q;
  output dout, parity, cap_q, cap_qn;
  wire clk_b, s0, s1, s2, s3, s3b, p01, p23;
  wire [3:0] qn;

  nutile_clkbuf_2  u_clkbuf (.A(clk), .X(clk_b));
  nutile_inv_1     u_inv1   (.A(din), .Y(s0));
  nutile_nand2_1   u_nand   (.A(q[0]), .B(en_a), .Y(s1));
  nutile_nor2_1    u_nor    (.A(q[1]), .B(en_b), .Y(s2));
  nutile_inv_2     u_inv2   (.A(q[2]), .Y(s3));
  nutile_inv_4     u_inv4   (.A(q[3]), .Y(s3b));
  nutile_cgcpeff_1 u_ff     (.D(s3b), .CLK(clk_b), .ENABLE(en_b), .Q(cap_q), .QN(cap_qn));
  sg13g2_dfrbp_1   q0_reg   (.CLK(clk_b), .D(s3), .RESET_B(rst_n), .Q(q[0]), .Q_N(qn[0]));
  sg13g2_dfrbp_1   q1_reg   (.CLK(clk_b), .D(s0), .RESET_B(rst_n), .Q(q[1]), .Q_N(qn[1]));
  sg13g2_dfrbp_1   q2_reg   (.CLK(clk_b), .D(s1), .RESET_B(rst_n), .Q(q[2]), .Q_N(qn[2]));
  sg13g2_dfrbp_1   q3_reg   (.CLK(clk_b), .D(s2), .RESET_B(rst_n), .Q(q[3]), .Q_N(qn[3]));
  sg13g2_xor2_1    u_x01    (.A(q[0]), .B(q[1]), .X(p01));
  sg13g2_xor2_1    u_x23    (.A(q[2]), .B(q[3]), .X(p23));
  sg13g2_xor2_1    u_xp     (.A(p01), .B(p23), .X(parity));
  sg13g2_buf_1     u_dout   (.A(s3b), .X(dout));
endmodule
