// Sequencer of the ovastep driver, step attenuator and balun.
// EN starts the bias at once, takes DIFF into BAL_EN at the first gated clock edge and holds
// full attenuation (B = 1111) for N_HOLD gated edges, after which B follows D. A new code
// sets any added attenuation bits first and clears the others at the next edge, so the gain
// never overshoots. When EN falls, B returns to 1111, BIAS_EN and BAL_EN drop one edge later
// and the clock is gated off in idle or while RST_N is held low.

module ovastep_seq #(
  parameter int N_HOLD = 4
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [3:0] D,
  input  logic       DIFF,
  output logic       BIAS_EN,
  output logic       BAL_EN,
  output logic [3:0] B
);

  localparam int COUNT_WIDTH = (N_HOLD < 1) ? 1 : $clog2(N_HOLD + 1);
  localparam logic [COUNT_WIDTH-1:0] HOLD_DONE = COUNT_WIDTH'(N_HOLD);

  logic                   gated_clk;
  logic [1:0]             release_sync;
  logic                   rst_n_sync;
  logic                   awake;
  logic                   bias_hold;
  logic [COUNT_WIDTH-1:0] count;
  logic                   idle;

  // Clock gate
  // The enable includes EN itself, not a registered copy, so that the first edge after
  // EN already counts. EN is launched on a rising edge and is stable while CLK is low.
  // RST_N low closes the gate, because every flop is then held by its asynchronous reset
  // and a macro kept in reset must sleep as deeply as an idle one.
  assign idle = rst_n_sync && !awake && !bias_hold && !BAL_EN && count == '0 && B == 4'b1111;

  ovastep_clkgate clock_gate (.CLK(CLK), .GATE(EN || (RST_N && !idle)), .GCLK(gated_clk));

  // Reset release
  // The synchroniser sits behind the gate too. Once RST_N is high and it has not yet
  // released, idle is false, so it sees edges until its output rises and then stops with
  // the rest.
  always_ff @(posedge gated_clk or negedge RST_N)
    if (!RST_N) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign rst_n_sync = release_sync[1];

  // Hold counter
  always_ff @(posedge gated_clk or negedge rst_n_sync)
    if (!rst_n_sync)                count <= '0;
    else if (!EN)                   count <= '0;
    else if (count != HOLD_DONE)    count <= count + 1'b1;

  // Bias enable
  // BIAS_EN follows EN without a register so that the bias starts at once. On EN falling,
  // bias_hold keeps it high for two edges, the first of which sets B back to 1111.
  always_ff @(posedge gated_clk or negedge rst_n_sync)
    if (!rst_n_sync) begin
      awake     <= 1'b0;
      bias_hold <= 1'b0;
    end else begin
      awake     <= EN;
      bias_hold <= EN || awake;
    end

  assign BIAS_EN = EN || bias_hold;

  // Balun enable
  // DIFF is taken at the wake edge, the first with EN high and awake low, and cleared at the
  // edge that drops bias_hold. Both are edges with awake low, so BAL_EN holds while awake and
  // falls together with BIAS_EN.
  always_ff @(posedge gated_clk or negedge rst_n_sync)
    if (!rst_n_sync)  BAL_EN <= 1'b0;
    else if (!awake)  BAL_EN <= EN && DIFF;

  // Attenuation code
  always_ff @(posedge gated_clk or negedge rst_n_sync)
    if (!rst_n_sync)
      B <= 4'b1111;
    else if (!EN || count != HOLD_DONE)
      B <= 4'b1111;
    else if ((D & ~B) != 4'b0000)
      B <= B | D;
    else
      B <= D;

endmodule
