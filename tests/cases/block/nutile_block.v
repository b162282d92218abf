// A small block that a digital flow places and routes beside the kit's cells: a 4-bit shift
// register (kit flip-flops, mapped by synthesis) whose stages pass through every nutile
// combinational row cell, and nutile's CGCPEFF retiming the output, each an explicit instance
// in this file so synthesis cannot replace them.
module nutile_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    input  wire       en_a,
    input  wire       en_b,
    output reg  [3:0] q,
    output wire       dout,
    output wire       parity,
    output wire       cap_q,
    output wire       cap_qn
);
    wire clk_b;           // the flip-flops' clock, from nutile's clock buffer
    wire s0, s1, s2, s3, s3b;

    nutile_clkbuf_2 u_clkbuf (.A(clk),  .X(clk_b));
    nutile_inv_1    u_inv1   (.A(din),  .Y(s0));          // stage 0 input inverted
    nutile_nand2_1  u_nand   (.A(q[0]), .B(en_a), .Y(s1));
    nutile_nor2_1   u_nor    (.A(q[1]), .B(en_b), .Y(s2));
    nutile_inv_2    u_inv2   (.A(q[2]), .Y(s3));
    nutile_inv_4    u_inv4   (.A(q[3]), .Y(s3b));         // the block output drive
    // the hardened flip-flop retimes the output; en_b high puts it to sleep (holds)
    nutile_cgcpeff_1 u_ff    (.D(s3b), .CLK(clk_b), .ENABLE(en_b), .Q(cap_q), .QN(cap_qn));

    always @(posedge clk_b or negedge rst_n)
        if (!rst_n) q <= 4'b0000;
        else        q <= {s2, s1, s0, s3};                 // q3 <- s2, q2 <- s1, q1 <- s0, q0 <- s3

    assign dout   = s3b;
    assign parity = ^q;                                    // kit gates from synthesis
endmodule
