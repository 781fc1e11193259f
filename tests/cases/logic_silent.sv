// Bench top that ends without printing
module logic_bench;
  initial $finish(0);
endmodule
