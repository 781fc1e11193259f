// ovastep_core_model in time: inputs set before time 0, bias start-up and fall, one switch edge

`timescale 1ns / 1ps

module model_wake_tb;
  logic bias_en = 1'b0;
  logic [3:0] b = 4'b0000;
  real gain_db;

  ovastep_core_model core (.bias_en(bias_en), .b(b), .gain_db(gain_db));

  initial begin
    #100 $display("asleep %.6f", gain_db);
    bias_en = 1'b1;
    #10.5 $display("bias_10ns %.6f", gain_db);
    #289.5 $display("awake %.6f", gain_db);
    b = 4'b1000;
    #0.5 $display("switch_0ns %.6f", gain_db);
    #10 $display("switch_10ns %.6f", gain_db);
    #189.5 $display("switched %.6f", gain_db);
    bias_en = 1'b0;
    #5.5 $display("fall_5ns %.6f", gain_db);
    #294.5 b = 4'bx000;
    #1 $display("unknown %.6f", gain_db);
    $finish;
  end
endmodule
