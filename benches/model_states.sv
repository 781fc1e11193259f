// Model bench: gain of the core model in every state, awake and settled

`timescale 1ns / 1ps

module model_states;
  logic bias_en;
  logic [3:0] b;
  real gain_db;

  ovastep_core_model core (.bias_en(bias_en), .b(b), .gain_db(gain_db));

  initial begin
    bias_en = 1'b1;
    b = 4'b0000;
    #2000;
    for (int state = 0; state < 16; state++) begin
      b = state[3:0];
      #1000;
      $display("state %0d gain_db %.6f", state, gain_db);
    end
    $finish;
  end
endmodule
