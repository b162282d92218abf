// nutile_inv_2: Y = !A
module nutile_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule
