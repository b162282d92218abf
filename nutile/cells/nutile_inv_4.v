// nutile_inv_4: Y = !A
module nutile_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
