// Model bench: gain of the core model in every state, awake and settled, in both modes

`timescale 1ns / 1ps

module model_states;
  logic bias_en;
  logic bal_en;
  logic [3:0] b;
  real gain_db;
  real diff_gain_db;

  ovastep_core_model core (.bias_en(bias_en), .b(b), .gain_db(gain_db),
                           .bal_en(bal_en), .diff_gain_db(diff_gain_db));

  initial begin
    bias_en = 1'b1;
    bal_en = 1'b0;
    b = 4'b0000;
    #2000;
    for (int state = 0; state < 16; state++) begin
      b = state[3:0];
      #1000;
      $display("state %0d gain_db %.6f", state, gain_db);
    end

    // The balun's start-up runs to its end, however slow, before the first state is read.
    bal_en = 1'b1;
    wait (core.balun_share == 1.0);
    for (int state = 0; state < 16; state++) begin
      b = state[3:0];
      #1000;
      $display("state %0d diff_gain_db %.6f", state, diff_gain_db);
    end
    $finish;
  end
endmodule
