// nutile_cgcpeff_1: behavioural model of the clock-gated conditional-pulse-enhancement flip-flop.
// Q takes D at a rising CLK edge while ENABLE is low; ENABLE high stops the internal clock
// (NOR gate on CLK), so nothing is captured and Q holds. QN is the complement of Q.
`timescale 1ns/1ps
module nutile_cgcpeff_1 (D, CLK, ENABLE, Q, QN);
  input D, CLK, ENABLE;
  output reg Q;
  output QN;
  assign QN = ~Q;
  always @(posedge CLK)
    if (ENABLE == 1'b0) Q <= D;
endmodule
