// Reset test of the sequencer: no output may be unknown once RST_N has been asserted
`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD = 31.25;

  logic       clk = 1'b0;
  logic       clock_run = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic [3:0] d = 4'b0101;
  logic       diff = 1'b1;
  logic       bias_en;
  logic       bal_en;
  logic [3:0] b;

  ovastep_seq #(.N_HOLD(4)) seq (
    .CLK(clk), .RST_N(rst_n), .EN(en), .D(d), .DIFF(diff),
    .BIAS_EN(bias_en), .BAL_EN(bal_en), .B(b)
  );

  initial forever begin
    if (clock_run !== 1'b1) @(posedge clock_run);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  function automatic string state(input logic value);
    string text;
    text = $isunknown(value) ? "unknown" : "known";
    return text;
  endfunction

  task automatic sample(input string point);
    $display("output %s BIAS_EN %s", point, state(bias_en));
    $display("output %s BAL_EN %s", point, state(bal_en));
    for (int bit_index = 3; bit_index >= 0; bit_index--)
      $display("output %s B%0d %s", point, bit_index, state(b[bit_index]));
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  initial begin
    // RST_N starts unknown, as at power-up, and falls with the clock stopped
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    #1 sample("asserted");

    clock_run = 1'b1;
    edges(4);
    sample("held");

    rst_n = 1'b1;
    edges(1);
    sample("release_1");
    edges(1);
    sample("release_2");
    edges(8);
    sample("idle");

    en = 1'b1;
    #1 sample("en");
    edges(2);
    sample("hold");
    edges(4);
    sample("loaded");
    d = 4'b1010;
    edges(1);
    sample("update");

    // Reset again in the middle of an update, with EN high
    #10 rst_n = 1'b0;
    #1 sample("asserted_awake");
    edges(3);
    rst_n = 1'b1;
    edges(2);
    sample("release_awake");
    edges(6);
    sample("reloaded");

    en = 1'b0;
    edges(2);
    sample("asleep");
    edges(8);
    sample("idle_end");

    $display("done logic_reset");
    $finish(0);
  end

endmodule
