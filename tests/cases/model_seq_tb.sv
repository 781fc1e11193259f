// ovastep_model's sequencing against rtl/ovastep_seq.sv, random EN, RST_N, D and DIFF, fixed seed

`timescale 1ns / 1ps

module model_seq_tb;
  parameter int N_HOLD = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [3:0] d = 4'b0000;
  logic diff = 1'b0;
  logic bias_en_rtl, bias_en_model;
  logic bal_en_rtl, bal_en_model;
  logic [3:0] b_rtl, b_model;
  real gain_db;
  int mismatches = 0;
  int checks = 0;
  int seed = 7;

  ovastep_seq #(.N_HOLD(N_HOLD)) rtl (.CLK(clk), .RST_N(rst_n), .EN(en), .D(d), .DIFF(diff),
                                       .BIAS_EN(bias_en_rtl), .BAL_EN(bal_en_rtl), .B(b_rtl));
  ovastep_model #(.N_HOLD(N_HOLD)) model (.clk(clk), .rst_n(rst_n), .en(en), .d(d),
                                          .diff(diff), .bias_en(bias_en_model), .bal_en(bal_en_model),
                                          .b(b_model), .gain_db(gain_db));

  always #15.625 clk = ~clk;

  // Inputs launched 2 ns after a rising edge, reset also in mid-cycle
  initial begin
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (3000) begin
      @(posedge clk);
      #2;
      if ($urandom(seed) % 8 == 0) en = ~en;
      if ($urandom(seed) % 3 == 0) d = 4'($urandom(seed));
      if ($urandom(seed) % 4 == 0) diff = ~diff;
      if ($urandom(seed) % 200 == 0) begin
        #9 rst_n = 1'b0;
        #20 rst_n = 1'b1;
      end
    end
    $display("checks %0d mismatches %0d", checks, mismatches);
    $finish;
  end

  // Compared before each rising edge and 5 ns after it
  always @(negedge clk or posedge clk) begin
    #5;
    checks++;
    if (bias_en_rtl !== bias_en_model || bal_en_rtl !== bal_en_model || b_rtl !== b_model) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch at %0t: rtl %b %b %b, model %b %b %b", $time, bias_en_rtl, bal_en_rtl,
                 b_rtl, bias_en_model, bal_en_model, b_model);
    end
  end
endmodule
