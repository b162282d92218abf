// nutile_nor2_1: Y = !(A | B)
module nutile_nor2_1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
