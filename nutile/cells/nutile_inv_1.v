// nutile_inv_1: Y = !A
module nutile_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
