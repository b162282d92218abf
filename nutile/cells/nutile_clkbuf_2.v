// nutile_clkbuf_2: X = A
module nutile_clkbuf_2 (input A, output X);
  assign X = A;
endmodule
