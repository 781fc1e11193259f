// Self-checking bench of the sequencer around the core model
`timescale 1ns/1ps

module logic_bench;

  localparam int N_HOLD = 4;
  localparam real PERIOD = 31.25;
  localparam real SETTLE_NS = 1000.0;
  localparam real OVERSHOOT_DB = 0.1;
  localparam real ACCURACY_DB = 0.6;
  localparam real SETTLED_DB = 0.01;

  // check groups, in the order printed
  localparam int WAKE_BIAS = 0;
  localparam int HOLD_CODE = 1;
  localparam int HOLD_COUNT = 2;
  localparam int WAKE_LOAD = 3;
  localparam int CODE_STEP = 4;
  localparam int ONE_DIRECTION = 5;
  localparam int UPDATE_CHANGE = 6;
  localparam int RANDOM_CODES = 7;
  localparam int EN_FALL = 8;
  localparam int CLOCK_STOP = 9;
  localparam int GATE_IDLE = 10;
  localparam int GATE_RESET = 11;
  localparam int RESET_UPDATE = 12;
  localparam int GAIN_CODE = 13;
  localparam int GAIN_SETTLED = 14;
  localparam int GAIN_OVERSHOOT = 15;
  localparam int MODEL_MATCH = 16;
  localparam int MODE_WAKE = 17;
  localparam int MODE_FALL = 18;
  localparam int MODE_AWAKE = 19;
  localparam int MODE_REWAKE = 20;
  localparam int MODE_RESET = 21;
  localparam int MODE_GATE = 22;
  localparam int MODE_EDGE = 23;
  localparam int MODE_MODEL = 24;
  localparam int GROUPS = 25;

  string group_name [GROUPS];
  int    ran [GROUPS];
  int    failed [GROUPS];

  logic       clk;
  logic       clock_run;
  logic       rst_n;
  logic       en;
  logic [3:0] d;
  logic       diff;
  logic       bias_en;
  logic       bal_en;
  logic [3:0] b;
  real        gain_db;
  logic       model_bias_en;
  logic       model_bal_en;
  logic [3:0] model_b;
  real        model_gain_db;

  ovastep_seq #(.N_HOLD(N_HOLD)) seq (
    .CLK(clk), .RST_N(rst_n), .EN(en), .D(d), .DIFF(diff),
    .BIAS_EN(bias_en), .BAL_EN(bal_en), .B(b)
  );

  ovastep_core_model core (.bias_en(bias_en), .b(b), .gain_db(gain_db));

  ovastep_model #(.N_HOLD(N_HOLD)) model (
    .clk(clk), .rst_n(rst_n), .en(en), .d(d), .diff(diff),
    .bias_en(model_bias_en), .bal_en(model_bal_en), .b(model_b), .gain_db(model_gain_db)
  );

  function automatic void expect_that(input int group, input bit ok, input string text);
    ran[group]++;
    if (!ok) begin
      failed[group]++;
      $display("fail %s %0.3f ns: %s", group_name[group], $realtime, text);
    end
  endfunction

  // Clock
  // A stopped clock rests low, after the falling edge of its last period.
  initial begin
    clk = 1'b0;
    forever begin
      if (clock_run !== 1'b1) @(posedge clock_run);
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  // Gated clock edges
  int      gated_edges = 0;
  realtime gated_edge_time = -1.0;
  always @(posedge seq.gated_clk) begin
    gated_edges++;
    gated_edge_time = $realtime;
  end

  // BAL_EN moves only at a gated edge or when RST_N falls
  // A BAL_EN set by hand in idle (upset) is left out until the edge that clears it.
  realtime reset_time = -1.0;
  bit      upset = 0;
  always @(negedge rst_n) reset_time = $realtime;
  always @(bal_en)
    if (!upset)
      expect_that(MODE_EDGE, $realtime == gated_edge_time || $realtime == reset_time,
                  $sformatf("BAL_EN went to %b between gated edges", bal_en));

  // No edge sets and clears bits at once
  logic [3:0] b_last = 4'bxxxx;
  always @(b) begin
    if (!$isunknown(b_last) && !$isunknown(b))
      expect_that(ONE_DIRECTION, (b & ~b_last) == 4'b0000 || (b_last & ~b) == 4'b0000,
                  $sformatf("B went from %b to %b in one step", b_last, b));
    b_last = b;
  end

  // Edge by edge against the behavioural model
  always @(posedge clk) begin
    #(PERIOD / 4);
    expect_that(MODEL_MATCH, model_b === b && model_bias_en === bias_en,
                $sformatf("RTL B = %b BIAS_EN = %b, model B = %b BIAS_EN = %b",
                          b, bias_en, model_b, model_bias_en));
    if (!upset) begin
      expect_that(MODE_MODEL, model_bal_en === bal_en,
                  $sformatf("RTL BAL_EN = %b, model BAL_EN = %b", bal_en, model_bal_en));
      expect_that(MODE_EDGE, bal_en !== 1'b1 || bias_en === 1'b1,
                  $sformatf("BAL_EN = %b with BIAS_EN = %b", bal_en, bias_en));
    end
  end

  // Highest gain in a window
  bit  tracking = 0;
  real window_max;
  always #0.25 if (tracking && gain_db > window_max) window_max = gain_db;

  int   seed = 20260;
  real  gain_zero;
  bit   have_gain_zero = 0;
  logic mode = 1'b0;

  task automatic edge_after();
    @(posedge clk);
    #1;
  endtask

  // Waits for the gain to settle and judges the window opened at g_before
  task automatic settle(input real g_before, input bit awake, input logic [3:0] code);
    real g_mid, g_end, g_top;
    #(SETTLE_NS - 100.0);
    g_mid = gain_db;
    #100.0;
    g_end = gain_db;
    tracking = 0;
    if (window_max < g_end) window_max = g_end;
    if (awake)
      expect_that(GAIN_SETTLED, g_end - g_mid < SETTLED_DB && g_mid - g_end < SETTLED_DB,
                  $sformatf("gain moved from %0.4f to %0.4f dB in the last 100 ns", g_mid, g_end));
    g_top = g_before > g_end ? g_before : g_end;
    expect_that(GAIN_OVERSHOOT, window_max <= g_top + OVERSHOOT_DB,
                $sformatf("gain reached %0.3f dB, before %0.3f dB, after %0.3f dB, B now %b",
                          window_max, g_before, g_end, b));
    if (awake && code == 4'd0 && !have_gain_zero) begin
      gain_zero = g_end;
      have_gain_zero = 1;
    end else if (awake) begin
      expect_that(GAIN_CODE, have_gain_zero
                  && gain_zero - g_end - code <= ACCURACY_DB && code - (gain_zero - g_end) <= ACCURACY_DB,
                  $sformatf("code %0d gives %0.3f dB below code 0", code, gain_zero - g_end));
    end
  endtask

  task automatic open_window(output real g_before);
    g_before = gain_db;
    window_max = gain_db;
    tracking = 1;
  endtask

  // EN rises with code and mode, just after an edge or 2 ns before the next one
  // DIFF moves away at once after the wake edge, which must not reach BAL_EN.
  task automatic wake(input logic [3:0] code, input bit early, input logic diff_at_wake);
    real g_before;
    int  gated_before;
    edge_after();
    d = code;
    diff = diff_at_wake;
    if (early) #(PERIOD - 3.0);
    open_window(g_before);
    gated_before = gated_edges;
    en = 1'b1;
    #0.1;
    expect_that(WAKE_BIAS, bias_en === 1'b1, $sformatf("BIAS_EN = %b just after EN", bias_en));
    expect_that(MODE_WAKE, bal_en === 1'b0,
                $sformatf("BAL_EN = %b just after EN, before the wake edge", bal_en));
    for (int count = 1; count <= N_HOLD; count++) begin
      edge_after();
      if (count == 1) diff = ~diff_at_wake;
      expect_that(HOLD_CODE, b === 4'b1111,
                  $sformatf("B = %b at edge %0d after EN, early = %0d", b, count, early));
      expect_that(MODE_WAKE, bal_en === diff_at_wake,
                  $sformatf("BAL_EN = %b at edge %0d after EN, DIFF at wake %b, early = %0d",
                            bal_en, count, diff_at_wake, early));
    end
    expect_that(HOLD_COUNT, gated_edges - gated_before == N_HOLD,
                $sformatf("%0d gated edges in the hold, early = %0d", gated_edges - gated_before, early));
    edge_after();
    expect_that(WAKE_LOAD, b === code && bias_en === 1'b1,
                $sformatf("B = %b BIAS_EN = %b at edge %0d after EN, D = %b, early = %0d",
                          b, bias_en, N_HOLD + 1, code, early));
    expect_that(MODE_WAKE, bal_en === diff_at_wake,
                $sformatf("BAL_EN = %b at edge %0d after EN, DIFF at wake %b", bal_en, N_HOLD + 1,
                          diff_at_wake));
    mode = diff_at_wake;
    settle(g_before, 1, code);
  endtask

  // EN falls for one edge and rises again before BIAS_EN drops, which is a new wake
  task automatic rewake(input logic [3:0] code, input bit early, input logic diff_at_wake);
    real g_before;
    edge_after();
    open_window(g_before);
    en = 1'b0;
    edge_after();
    expect_that(MODE_REWAKE, b === 4'b1111 && bias_en === 1'b1 && bal_en === mode,
                $sformatf("B = %b BIAS_EN = %b BAL_EN = %b at the edge after EN fell, mode %b",
                          b, bias_en, bal_en, mode));
    d = code;
    diff = diff_at_wake;
    if (early) #(PERIOD - 3.0);
    en = 1'b1;
    #0.1;
    expect_that(MODE_REWAKE, bias_en === 1'b1 && bal_en === mode,
                $sformatf("BIAS_EN = %b BAL_EN = %b just after EN rose again, mode %b",
                          bias_en, bal_en, mode));
    for (int count = 1; count <= N_HOLD; count++) begin
      edge_after();
      expect_that(MODE_REWAKE, b === 4'b1111 && bias_en === 1'b1 && bal_en === diff_at_wake,
                  $sformatf("B = %b BIAS_EN = %b BAL_EN = %b at edge %0d after EN rose again, DIFF %b",
                            b, bias_en, bal_en, count, diff_at_wake));
    end
    edge_after();
    expect_that(MODE_REWAKE, b === code && bias_en === 1'b1 && bal_en === diff_at_wake,
                $sformatf("B = %b BIAS_EN = %b BAL_EN = %b at edge %0d after EN rose again, D = %b",
                          b, bias_en, bal_en, N_HOLD + 1, code));
    mode = diff_at_wake;
    settle(g_before, 1, code);
  endtask

  // D moves from the code in B to the new code, attenuation rising first
  task automatic change(input logic [3:0] code);
    real g_before;
    logic [3:0] from;
    edge_after();
    from = b;
    open_window(g_before);
    d = code;
    edge_after();
    if ((code & ~from) != 4'b0000) begin
      expect_that(CODE_STEP, b === (from | code),
                  $sformatf("%b to %b: B = %b at the first edge", from, code, b));
      edge_after();
    end
    expect_that(CODE_STEP, b === code, $sformatf("%b to %b: B = %b at the last edge", from, code, b));
    expect_that(MODE_AWAKE, bal_en === mode,
                $sformatf("BAL_EN = %b after %b to %b, mode %b, DIFF %b", bal_en, from, code, mode, diff));
    settle(g_before, 1, code);
  endtask

  // D changes again at the first edge of an update
  task automatic change_during_update(input logic [3:0] first, input logic [3:0] second,
                                      input logic [0:2][3:0] steps, input int count);
    real g_before;
    logic [3:0] from;
    edge_after();
    from = b;
    open_window(g_before);
    d = first;
    edge_after();
    d = second;
    expect_that(UPDATE_CHANGE, b === steps[0],
                $sformatf("%b to %b then %b: B = %b at edge 1", from, first, second, b));
    for (int index = 1; index < count; index++) begin
      edge_after();
      expect_that(UPDATE_CHANGE, b === steps[index],
                  $sformatf("%b to %b then %b: B = %b at edge %0d", from, first, second, b, index + 1));
    end
    edge_after();
    expect_that(UPDATE_CHANGE, b === second,
                $sformatf("%b to %b then %b: B = %b after the update", from, first, second, b));
    expect_that(MODE_AWAKE, bal_en === mode,
                $sformatf("BAL_EN = %b after %b to %b then %b, mode %b", bal_en, from, first, second, mode));
    settle(g_before, 1, second);
  endtask

  // EN falls just after an edge, DIFF with it; the clock may stop after the second edge
  task automatic sleep(input bit stop_clock);
    real g_before;
    edge_after();
    open_window(g_before);
    en = 1'b0;
    diff = ~diff;
    edge_after();
    expect_that(EN_FALL, b === 4'b1111 && bias_en === 1'b1,
                $sformatf("B = %b BIAS_EN = %b at the first edge after EN fell", b, bias_en));
    expect_that(MODE_FALL, bal_en === mode,
                $sformatf("BAL_EN = %b at the first edge after EN fell, mode %b", bal_en, mode));
    edge_after();
    if (stop_clock) clock_run = 1'b0;
    expect_that(EN_FALL, b === 4'b1111 && bias_en === 1'b0,
                $sformatf("B = %b BIAS_EN = %b at the second edge after EN fell", b, bias_en));
    expect_that(MODE_FALL, bal_en === 1'b0,
                $sformatf("BAL_EN = %b at the second edge after EN fell, mode %b", bal_en, mode));
    settle(g_before, 0, 4'b1111);
  endtask

  // Idle with CLK running and D and DIFF moving
  task automatic idle_check(input int edges);
    int gated_before;
    gated_before = gated_edges;
    repeat (edges) begin
      edge_after();
      {diff, d} = $urandom(seed);
    end
    edge_after();
    expect_that(GATE_IDLE, gated_edges == gated_before && b === 4'b1111 && bias_en === 1'b0,
                $sformatf("%0d gated edges in %0d idle edges, B = %b BIAS_EN = %b",
                          gated_edges - gated_before, edges, b, bias_en));
    expect_that(MODE_GATE, gated_edges == gated_before && bal_en === 1'b0,
                $sformatf("%0d gated edges in %0d idle edges, BAL_EN = %b, last mode %b",
                          gated_edges - gated_before, edges, bal_en, mode));
  endtask

  logic [0:2][3:0] steps;
  logic [3:0] expected;
  int gated_before;
  real g_before_reset;

  initial begin
    group_name = '{"wake_bias", "hold_code", "hold_count", "wake_load", "code_step",
                   "one_direction", "update_change", "random_codes", "en_fall", "clock_stop",
                   "gate_idle", "gate_reset", "reset_update", "gain_code", "gain_settled",
                   "gain_overshoot", "model_match", "mode_wake", "mode_fall", "mode_awake",
                   "mode_rewake", "mode_reset", "mode_gate", "mode_edge", "mode_model"};
    for (int group = 0; group < GROUPS; group++) begin
      ran[group] = 0;
      failed[group] = 0;
    end
    en = 1'b0;
    d = 4'b0000;
    diff = 1'b1;
    rst_n = 1'bx;
    clock_run = 1'b1;

    // Reset held with CLK running, then released
    #5 rst_n = 1'b0;
    edge_after();
    gated_before = gated_edges;
    repeat (20) edge_after();
    expect_that(GATE_RESET, gated_edges == gated_before && b === 4'b1111 && bias_en === 1'b0,
                $sformatf("%0d gated edges in 20 edges of reset, B = %b BIAS_EN = %b",
                          gated_edges - gated_before, b, bias_en));
    expect_that(MODE_RESET, bal_en === 1'b0, $sformatf("BAL_EN = %b in reset, DIFF high", bal_en));
    rst_n = 1'b1;
    gated_before = gated_edges;
    repeat (20) edge_after();
    expect_that(GATE_RESET, gated_edges - gated_before == 2,
                $sformatf("%0d gated edges in 20 edges after reset release", gated_edges - gated_before));
    idle_check(32);

    // Wake at both EN phases in both modes
    wake(4'd0, 0, 1'b0);
    sleep(0);
    wake(4'd0, 1, 1'b1);
    sleep(0);
    wake(4'd15, 0, 1'b1);
    sleep(0);
    wake(4'd5, 1, 1'b0);
    sleep(0);
    wake(4'd10, 0, 1'b0);
    sleep(0);
    wake(4'd7, 1, 1'b1);
    sleep(0);
    idle_check(16);

    // Every code change, both directions
    // DIFF is low from the first edge of the hold on, and the mode stays high throughout.
    wake(4'd0, 0, 1'b1);
    for (int from = 0; from < 16; from++) begin
      if (b !== from) change(from);
      for (int code = from + 1; code < 16; code++) begin
        change(code);
        change(from);
      end
    end

    // D changing during an update
    change(4'd8);
    steps = {4'b1111, 4'b0000, 4'b0000};
    change_during_update(4'd7, 4'd1, steps, 1);
    steps = {4'b0111, 4'b1111, 4'b0000};
    change_during_update(4'd6, 4'd8, steps, 2);
    change(4'd5);
    steps = {4'b1111, 4'b0000, 4'b0000};
    change_during_update(4'd10, 4'd5, steps, 1);
    change(4'd2);
    steps = {4'b0011, 4'b0000, 4'b0000};
    change_during_update(4'd1, 4'd0, steps, 1);

    // Random code and DIFF at every edge
    edge_after();
    for (int count = 0; count < 200; count++) begin
      {diff, d} = $urandom(seed);
      expected = ((d & ~b) != 4'b0000) ? (b | d) : d;
      edge_after();
      expect_that(RANDOM_CODES, b === expected, $sformatf("B = %b, expected %b", b, expected));
      expect_that(MODE_AWAKE, bal_en === mode,
                  $sformatf("BAL_EN = %b with DIFF = %b while awake, mode %b", bal_en, diff, mode));
    end
    diff = 1'b0;
    change(4'd3);

    // EN falling and rising again before BIAS_EN drops takes DIFF again
    rewake(4'd6, 0, 1'b0);
    rewake(4'd12, 1, 1'b1);
    rewake(4'd9, 0, 1'b1);
    rewake(4'd3, 1, 1'b0);

    // Clock stopped two edges after EN falls, DIFF high while awake in mode 0
    diff = 1'b1;
    change(4'd3);
    sleep(1);
    gated_before = gated_edges;
    expect_that(CLOCK_STOP, b === 4'b1111 && bias_en === 1'b0,
                $sformatf("B = %b BIAS_EN = %b with the clock stopped", b, bias_en));
    #2000.0;
    d = 4'd9;
    diff = 1'b1;
    #1000.0;
    expect_that(CLOCK_STOP, b === 4'b1111 && bias_en === 1'b0 && gated_edges == gated_before,
                $sformatf("B = %b BIAS_EN = %b and %0d gated edges after 3 us stopped",
                          b, bias_en, gated_edges - gated_before));
    expect_that(MODE_GATE, bal_en === 1'b0 && gated_edges == gated_before,
                $sformatf("BAL_EN = %b and %0d gated edges after 3 us stopped",
                          bal_en, gated_edges - gated_before));
    clock_run = 1'b1;
    idle_check(8);
    wake(4'd9, 1, 1'b1);
    expect_that(CLOCK_STOP, b === 4'd9, $sformatf("B = %b after the clock restarted, D = 1001", b));

    // Reset in the middle of an update, DIFF moving while it is held
    change(4'd1);
    edge_after();
    open_window(g_before_reset);
    d = 4'd6;
    edge_after();
    expect_that(RESET_UPDATE, b === 4'b0111, $sformatf("B = %b at the first edge of 0001 to 0110", b));
    expect_that(MODE_RESET, bal_en === 1'b1, $sformatf("BAL_EN = %b before reset, mode high", bal_en));
    #10.0;
    rst_n = 1'b0;
    #0.1;
    expect_that(RESET_UPDATE, b === 4'b1111 && bias_en === 1'b1,
                $sformatf("B = %b BIAS_EN = %b just after RST_N fell with EN high", b, bias_en));
    expect_that(MODE_RESET, bal_en === 1'b0, $sformatf("BAL_EN = %b just after RST_N fell", bal_en));
    for (int count = 1; count <= 8; count++) begin
      edge_after();
      diff = count < 4 ? 1'b0 : 1'b1;
      expect_that(RESET_UPDATE, b === 4'b1111, $sformatf("B = %b with RST_N low", b));
      expect_that(MODE_RESET, bal_en === 1'b0, $sformatf("BAL_EN = %b with RST_N low", bal_en));
    end
    rst_n = 1'b1;
    for (int count = 1; count <= N_HOLD + 2; count++) begin
      edge_after();
      expect_that(RESET_UPDATE, b === 4'b1111 && bias_en === 1'b1,
                  $sformatf("B = %b BIAS_EN = %b at edge %0d after release", b, bias_en, count));
      expect_that(MODE_RESET, bal_en === (count > 2),
                  $sformatf("BAL_EN = %b at edge %0d after release, DIFF high", bal_en, count));
    end
    edge_after();
    expect_that(RESET_UPDATE, b === 4'd6,
                $sformatf("B = %b at edge %0d after release, D = 0110", b, N_HOLD + 3));
    expect_that(MODE_RESET, bal_en === 1'b1,
                $sformatf("BAL_EN = %b at edge %0d after release, DIFF high", bal_en, N_HOLD + 3));
    mode = 1'b1;
    settle(g_before_reset, 1, 4'd6);
    sleep(0);
    idle_check(16);

    // BAL_EN set by hand in idle opens the gate until the next edge clears it
    edge_after();
    gated_before = gated_edges;
    upset = 1;
    force seq.BAL_EN = 1'b1;
    #1.0;
    release seq.BAL_EN;
    expect_that(MODE_GATE, bal_en === 1'b1, $sformatf("BAL_EN = %b after it was set by hand", bal_en));
    edge_after();
    upset = 0;
    expect_that(MODE_GATE, bal_en === 1'b0 && gated_edges - gated_before == 1,
                $sformatf("BAL_EN = %b and %0d gated edges at the edge after it was set by hand",
                          bal_en, gated_edges - gated_before));
    idle_check(16);

    for (int group = 0; group < GROUPS; group++)
      $display("check %s ran %0d failed %0d", group_name[group], ran[group], failed[group]);
    $display("done logic_bench");
    $finish(0);
  end

endmodule
