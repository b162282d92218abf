// nutile_clkdrv_20: X = A (the column's clock driver: two inverters, drive 20)
module nutile_clkdrv_20 (input A, output X);
  assign X = A;
endmodule
