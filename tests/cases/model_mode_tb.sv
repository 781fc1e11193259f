// ovastep_core_model in differential mode: the balun's start-up and fall, then an unknown BAL_EN

`timescale 1ns / 1ps

module model_mode_tb;
  logic bias_en = 1'b1;
  logic bal_en = 1'b0;
  logic [3:0] b = 4'b0000;
  real gain_db;
  real diff_gain_db;

  ovastep_core_model core (.bias_en(bias_en), .b(b), .gain_db(gain_db),
                           .bal_en(bal_en), .diff_gain_db(diff_gain_db));

  initial begin
    #300 $display("single_gain %.6f", gain_db);
    $display("single_diff %.6f", diff_gain_db);
    bal_en = 1'b1;
    #20.5 $display("start_gain %.6f", gain_db);
    $display("start_diff %.6f", diff_gain_db);
    #479.5 $display("awake_gain %.6f", gain_db);
    $display("awake_diff %.6f", diff_gain_db);
    bal_en = 1'b0;
    #4.5 $display("fall_diff %.6f", diff_gain_db);
    #295.5 bal_en = 1'bx;
    #1 $display("unknown_gain %.6f", gain_db);
    $display("unknown_diff %.6f", diff_gain_db);
    $finish;
  end
endmodule
