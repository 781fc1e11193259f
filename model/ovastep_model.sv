// Real-number model of the ovastep RF core and of the whole macro's wake-up

`timescale 1ns / 1ps

// S21 of the RF core at 2.45 GHz between 50 ohm ports, and in differential mode OUTP - OUTN
// over the incident wave at RFIN. The driver is a Thevenin source and each attenuator section
// an ABCD matrix in either state, plus a first-order term for every other set section that
// shares its ground return, chained in the drawn order (8, 2, 1, 4 dB). The balun is a load on
// RFOUT, asleep beside the 50 ohm load or awake as the termination in its place, and awake it
// passes RFOUT to OUTP and OUTN by two complex ratios. The bias and the balun start-ups move the
// source and the balun between their asleep and awake values, and a changed bit moves the
// matrices with its gates' time constant.
module ovastep_core_model (
  input  logic       bias_en,
  input  logic [3:0] b,
  output real        gain_db,
  // an instance without bal_en stays in single-ended mode
  input  logic       bal_en = 1'b0,
  output real        diff_gain_db
);

  localparam real PI = 3.14159265358979;
  localparam real LOAD_OHM = 50.0;
  localparam real STEP_NS = 2.0;
  localparam real SETTLED = 1e-6;

  // Parameters
  real frequency;
  real source_re [2], source_im [2];
  real zout_re [2], zout_im [2];
  real c_mid, c_out;
  real section [4][2][8];
  real coupling [4][2][4][8];
  real bias_tau_ns, bias_off_tau_ns;
  real switch_tau_ns [4];
  real balun_y_re [2], balun_y_im [2];
  real outp_re, outp_im, outn_re, outn_im;
  real balun_tau_ns, balun_off_tau_ns;

  // Section order from the driver, as bit numbers (8, 2, 1 and 4 dB)
  function automatic int order(input int position);
    case (position)
      0: return 3;
      1: return 1;
      2: return 0;
      default: return 2;
    endcase
  endfunction

  // Records seen in the parameter file, one flag each: frequency, source, wire, sections,
  // bias and switches from 0 to 16, coupling from 17 to 48, the balun from 49
  localparam int COUPLING = 17;
  localparam int BALUN = 49;
  localparam int RECORDS = 52;
  bit seen [RECORDS];

  function automatic int bit_of_step(input int step);
    case (step)
      1: return 0;
      2: return 1;
      4: return 2;
      8: return 3;
      default: return -1;
    endcase
  endfunction

  function automatic void mark(input int index, input string line);
    if (seen[index]) $fatal(1, "ovastep_core_model: record repeated: %s", line);
    seen[index] = 1'b1;
  endfunction

  // One record of the parameter file
  function automatic void parse(input string line);
    string keyword, word, rest;
    int count, step, other, index, other_index;
    real v [10];

    count = $sscanf(line, "%s", keyword);
    if (count != 1 || keyword.substr(0, 0) == "#") return;

    if (keyword == "frequency") begin
      count = $sscanf(line, "%s %f %s", keyword, v[0], rest);
      if (count != 2 || v[0] <= 0.0) $fatal(1, "ovastep_core_model: bad record: %s", line);
      frequency = v[0];
      mark(0, line);
    end else if (keyword == "source") begin
      count = $sscanf(line, "%s %s %f %f %f %f %s", keyword, word, v[0], v[1], v[2], v[3], rest);
      if (count != 6 || !(word == "on" || word == "off"))
        $fatal(1, "ovastep_core_model: bad record: %s", line);
      index = (word == "on") ? 1 : 0;
      source_re[index] = v[0];
      source_im[index] = v[1];
      zout_re[index] = v[2];
      zout_im[index] = v[3];
      mark(1 + index, line);
    end else if (keyword == "wire") begin
      count = $sscanf(line, "%s %f %f %s", keyword, v[0], v[1], rest);
      if (count != 3 || v[0] < 0.0 || v[1] < 0.0) $fatal(1, "ovastep_core_model: bad record: %s", line);
      c_mid = v[0];
      c_out = v[1];
      mark(3, line);
    end else if (keyword == "section") begin
      count = $sscanf(line, "%s %d %s %f %f %f %f %f %f %f %f %s", keyword, step, word,
                      v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], rest);
      index = bit_of_step(step);
      if (count != 11 || index < 0 || !(word == "ref" || word == "att"))
        $fatal(1, "ovastep_core_model: bad record: %s", line);
      for (int k = 0; k < 8; k++) section[index][word == "att"][k] = v[k];
      mark(4 + 2 * index + (word == "att"), line);
    end else if (keyword == "coupling") begin
      count = $sscanf(line, "%s %d %s %d %f %f %f %f %f %f %f %f %s", keyword, step, word, other,
                      v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], rest);
      index = bit_of_step(step);
      other_index = bit_of_step(other);
      if (count != 12 || index < 0 || other_index < 0 || other_index == index ||
          !(word == "ref" || word == "att"))
        $fatal(1, "ovastep_core_model: bad record: %s", line);
      for (int k = 0; k < 8; k++) coupling[index][word == "att"][other_index][k] = v[k];
      mark(COUPLING + 8 * index + 4 * (word == "att") + other_index, line);
    end else if (keyword == "bias") begin
      count = $sscanf(line, "%s %f %f %s", keyword, v[0], v[1], rest);
      if (count != 3 || v[0] <= 0.0 || v[1] <= 0.0) $fatal(1, "ovastep_core_model: bad record: %s", line);
      bias_tau_ns = v[0];
      bias_off_tau_ns = v[1];
      mark(12, line);
    end else if (keyword == "switch") begin
      count = $sscanf(line, "%s %d %f %s", keyword, step, v[0], rest);
      index = bit_of_step(step);
      if (count != 3 || index < 0 || v[0] <= 0.0) $fatal(1, "ovastep_core_model: bad record: %s", line);
      switch_tau_ns[index] = v[0];
      mark(13 + index, line);
    end else if (keyword == "balun") begin
      count = $sscanf(line, "%s %s %f %f %f %f %f %f %s", keyword, word,
                      v[0], v[1], v[2], v[3], v[4], v[5], rest);
      if (!(word == "on" && count == 8 || word == "off" && count == 4))
        $fatal(1, "ovastep_core_model: bad record: %s", line);
      index = (word == "on") ? 1 : 0;
      balun_y_re[index] = v[0];
      balun_y_im[index] = v[1];
      if (index == 1) begin
        outp_re = v[2];
        outp_im = v[3];
        outn_re = v[4];
        outn_im = v[5];
      end
      mark(BALUN + index, line);
    end else if (keyword == "balun_start") begin
      count = $sscanf(line, "%s %f %f %s", keyword, v[0], v[1], rest);
      if (count != 3 || v[0] <= 0.0 || v[1] <= 0.0) $fatal(1, "ovastep_core_model: bad record: %s", line);
      balun_tau_ns = v[0];
      balun_off_tau_ns = v[1];
      mark(BALUN + 2, line);
    end else $fatal(1, "ovastep_core_model: unknown record: %s", line);
  endfunction

  // A section has no coupling record of its own
  function automatic void check_complete(input string source);
    int slot;
    for (int k = 0; k < RECORDS; k++) begin
      slot = k - COUPLING;
      if (!seen[k] && !(k >= COUPLING && k < BALUN && slot / 8 == slot % 4))
        $fatal(1, "ovastep_core_model: %s lacks record %0d", source, k);
    end
  endfunction

  // Defaults
  // Pasted from model_params.txt of the model bench's tt run (signoff sim
  // signoff/ovastep.toml model --corner tt), rounded to six digits. Nothing regenerates them,
  // so they must be pasted again when a block changes. The balun's three records are an ideal
  // balun (no load asleep, a 50 ohm termination awake, OUTP - OUTN = RFOUT) and were not
  // pasted from a run, since the bench has not yet run on the balun's circuit.
  function automatic void load_defaults();
    parse("frequency 2.45e+09");
    parse("source on -1.41653 0.561019 23.5465 -1.11181");
    parse("source off 0.342982 -0.474341 81.0464 -86.2468");
    parse("wire 4e-14 3e-14");
    parse({"section 8 ref 1.00066 0.00560219 2.30883 -0.00372765 ",
           "0.000547369 0.00420927 1.00061 0.0078933"});
    parse({"section 8 att 1.51922 0.0385633 51.5418 -11.7861 ",
           "0.0237281 0.00697493 1.51791 0.0168972"});
    parse({"section 2 ref 1.00047 0.0052546 2.35795 -0.00304069 ",
           "0.000403204 0.00299362 1.00056 0.00205766"});
    parse({"section 2 att 1.03841 0.0341917 13.2747 -0.634658 ",
           "0.00567048 0.00394011 1.03676 -0.00509027"});
    parse({"section 1 ref 1.0004 0.00468908 2.37105 -0.0023536 ",
           "0.000366997 0.00266671 1.00054 0.00182018"});
    parse({"section 1 att 1.01169 0.0166651 6.73667 -0.125059 ",
           "0.00352312 0.0036555 1.01218 -0.000209059"});
    parse({"section 4 ref 1.00066 0.00348493 2.39045 -0.0130687 ",
           "0.00051127 0.00241893 1.00064 -0.0015669"});
    parse({"section 4 att 1.13017 0.0341619 26.1418 -2.88005 ",
           "0.0101681 0.00314956 1.12288 -0.0268198"});
    parse({"coupling 8 ref 2 7.57467e-05 -2.29802e-05 0.00166548 0.0431822 ",
           "3.30756e-05 -1.02776e-05 0.000542817 0.0187244"});
    parse({"coupling 8 ref 1 6.1644e-07 -1.51527e-06 -3.96537e-06 9.0839e-06 ",
           "4.32255e-07 -1.04498e-06 -2.7761e-06 6.25844e-06"});
    parse({"coupling 8 ref 4 9.01098e-07 -4.55377e-06 -5.07647e-06 7.24208e-05 ",
           "6.4171e-07 -3.14428e-06 -3.80507e-06 5.00941e-05"});
    parse({"coupling 8 att 2 -0.000814848 -0.00127083 0.269357 0.959481 ",
           "-3.4457e-05 -4.978e-05 0.00119388 0.0286536"});
    parse({"coupling 8 att 1 -0.00155801 -0.000620782 -0.00113657 -0.00525157 ",
           "-5.23616e-05 -3.8419e-05 -9.55824e-05 -0.000374041"});
    parse({"coupling 8 att 4 -0.00441343 -0.000626935 0.0717596 0.00140366 ",
           "-0.000156991 -6.18296e-05 0.00263272 0.000682096"});
    parse({"coupling 2 ref 8 1.52473e-07 -1.58338e-06 -3.64504e-06 -2.66397e-05 ",
           "1.40286e-07 -1.62625e-06 -3.98391e-06 -2.71768e-05"});
    parse({"coupling 2 ref 1 5.12918e-05 6.74e-05 0.000337882 0.0178395 ",
           "2.17449e-05 2.84392e-05 0.000117715 0.00757117"});
    parse({"coupling 2 ref 4 1.53447e-07 -1.25279e-06 -2.85745e-07 1.7773e-05 ",
           "1.33384e-07 -1.21875e-06 -6.06855e-08 1.70846e-05"});
    parse({"coupling 2 att 8 -0.000433257 -0.000197886 -0.0117431 -0.0027713 ",
           "-8.10596e-05 -4.08383e-05 -0.00220655 -0.000612193"});
    parse({"coupling 2 att 1 0.00020581 0.000291507 0.00690772 0.10062 ",
           "5.71464e-06 1.58562e-05 0.000234378 0.00789594"});
    parse({"coupling 2 att 4 -0.000318156 -0.000145684 0.00474167 0.00160716 ",
           "-5.45632e-05 -2.75041e-05 0.000802941 0.000306996"});
    parse({"coupling 1 ref 8 1.39606e-07 -8.6304e-07 -1.43159e-06 -1.63562e-05 ",
           "9.85627e-08 -7.7308e-07 -1.7718e-06 -1.45538e-05"});
    parse({"coupling 1 ref 2 8.78805e-08 -3.36452e-07 8.4558e-07 -3.3752e-06 ",
           "6.97714e-08 -3.1017e-07 6.60055e-07 -3.08517e-06"});
    parse({"coupling 1 ref 4 0.000114146 -0.000372555 0.00719779 0.0973466 ",
           "4.86272e-05 -0.000157527 0.0029219 0.0410924"});
    parse({"coupling 1 att 8 -0.000164562 -0.000120566 -0.00408209 -0.00176708 ",
           "-4.59223e-05 -3.4307e-05 -0.00114471 -0.000507687"});
    parse({"coupling 1 att 2 -5.77638e-05 -5.21186e-05 -0.00083678 -0.000700391 ",
           "-1.67141e-05 -1.53281e-05 -0.000240356 -0.00020436"});
    parse({"coupling 1 att 4 0.000139273 -0.00115498 0.0273176 0.276575 ",
           "2.11677e-07 -0.000188148 0.00364329 0.0417867"});
    parse({"coupling 4 ref 8 8.33473e-07 -3.97775e-06 -5.0623e-06 -8.40616e-05 ",
           "7.75891e-07 -3.7174e-06 -4.75632e-06 -7.84254e-05"});
    parse({"coupling 4 ref 2 4.68961e-07 -1.60122e-06 4.95196e-06 -1.96993e-05 ",
           "4.27289e-07 -1.4586e-06 4.54547e-06 -1.80621e-05"});
    parse({"coupling 4 ref 1 5.71174e-07 -1.46383e-06 3.5777e-06 -8.63585e-06 ",
           "5.11948e-07 -1.31518e-06 3.2022e-06 -7.70332e-06"});
    parse({"coupling 4 att 8 -0.00210791 -0.000708155 -0.0789789 -0.00963902 ",
           "-0.000181429 -8.03456e-05 -0.00693141 -0.00150971"});
    parse({"coupling 4 att 2 -0.000790836 -0.00036719 -0.0253283 -0.00798407 ",
           "-6.46462e-05 -3.77231e-05 -0.00210633 -0.000888366"});
    parse({"coupling 4 att 1 -0.000675323 -0.000375275 -0.0169397 -0.00529612 ",
           "-5.37143e-05 -3.58834e-05 -0.00136526 -0.000439286"});
    parse("bias 10.5314 6.44305");
    parse("switch 8 6.79688");
    parse("switch 2 6.79688");
    parse("switch 1 6.79688");
    parse("switch 4 6.79688");
    parse("balun off 0 0");
    parse("balun on 0.02 0 0.5 0 -0.5 0");
    parse("balun_start 10 10");
  endfunction

  function automatic void load_file(input string path);
    int handle;
    string line;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "ovastep_core_model: cannot open %s", path);
    while ($fgets(line, handle) != 0) parse(line);
    $fclose(handle);
    check_complete(path);
  endfunction

  // Complex helpers on re/im pairs
  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real denominator;
    denominator = br * br + bi * bi;
    cr = (ar * br + ai * bi) / denominator;
    ci = (ai * br - ar * bi) / denominator;
  endtask

  // Chain state: the product so far and the next matrix, {A, B, C, D} as re/im pairs
  real product [8];
  real next [8];

  task automatic multiply();
    real r [8];
    real pr, pi, qr, qi;
    for (int row = 0; row < 2; row++)
      for (int column = 0; column < 2; column++) begin
        cmul(product[4*row], product[4*row+1], next[2*column], next[2*column+1], pr, pi);
        cmul(product[4*row+2], product[4*row+3], next[4+2*column], next[4+2*column+1], qr, qi);
        r[4*row+2*column] = pr + qr;
        r[4*row+2*column+1] = pi + qi;
      end
    for (int e = 0; e < 8; e++) product[e] = r[e];
  endtask

  task automatic shunt_next(input real susceptance);
    for (int e = 0; e < 8; e++) next[e] = 0.0;
    next[0] = 1.0;
    next[5] = susceptance;
    next[6] = 1.0;
  endtask

  // State
  real bias_share;
  real bias_from = 0.0;
  realtime bias_edge = 0.0;
  logic bias_state = 1'b0;
  real matrix_from [4][8];
  realtime switch_edge [4];
  real blend_tau_ns [4];
  real balun_share;
  real balun_from = 0.0;
  realtime balun_edge = 0.0;
  logic balun_state = 1'b0;
  bit chain_settled = 1'b0;
  logic [3:0] b_state = 4'b1111;
  logic known = 1'b0;

  // Settled matrix of bit k's section for the bits in b_state, into next
  task automatic section_settled(input int k);
    for (int e = 0; e < 8; e++) begin
      next[e] = section[k][b_state[k]][e];
      for (int j = 0; j < 4; j++)
        if (j != k && b_state[j]) next[e] += coupling[k][b_state[k]][j][e];
    end
  endtask

  // Matrix of bit k's section at time now into next, moving from matrix_from to its new state
  task automatic section_now(input int k, output real weight);
    section_settled(k);
    weight = known ? $exp(-($realtime - switch_edge[k]) / blend_tau_ns[k]) : 0.0;
    if (weight < SETTLED) weight = 0.0;
    for (int e = 0; e < 8; e++) next[e] += weight * (matrix_from[k][e] - next[e]);
  endtask

  // Awake share of a block that started up or fell asleep at time since, from its share then
  function automatic real share_now(input logic state, input real from, input realtime since,
                                    input real tau_ns, input real off_tau_ns);
    real elapsed, share;
    elapsed = $realtime - since;
    share = state ? 1.0 - (1.0 - from) * $exp(-elapsed / tau_ns)
                  : from * $exp(-elapsed / off_tau_ns);
    if (share > 1.0 - SETTLED) share = 1.0;
    if (share < SETTLED) share = 0.0;
    return share;
  endfunction

  function automatic real bias_now();
    return share_now(bias_state, bias_from, bias_edge, bias_tau_ns, bias_off_tau_ns);
  endfunction

  function automatic real balun_now();
    return share_now(balun_state, balun_from, balun_edge, balun_tau_ns, balun_off_tau_ns);
  endfunction

  task automatic evaluate(output real db, output real diff_db, output bit settled);
    real weight, omega, voc_r, voc_i, zs_r, zs_i;
    real yl_r, yl_i, by_r, by_i, dy_r, dy_i, zin_r, zin_i, transfer_r, transfer_i;
    real nr, ni, v1_r, v1_i, v2_r, v2_i, vd_r, vd_i;

    settled = 1'b1;
    bias_share = bias_now();
    if (bias_share != (bias_state ? 1.0 : 0.0)) settled = 1'b0;
    balun_share = balun_now();
    if (balun_share != (balun_state ? 1.0 : 0.0)) settled = 1'b0;

    // Source
    voc_r = source_re[0] + bias_share * (source_re[1] - source_re[0]);
    voc_i = source_im[0] + bias_share * (source_im[1] - source_im[0]);
    zs_r = zout_re[0] + bias_share * (zout_re[1] - zout_re[0]);
    zs_i = zout_im[0] + bias_share * (zout_im[1] - zout_im[0]);

    // Wire, sections, wire, kept while the switches are settled
    if (!chain_settled) begin
      chain_settled = 1'b1;
      omega = 2.0 * PI * frequency;
      shunt_next(omega * c_mid);
      for (int e = 0; e < 8; e++) product[e] = next[e];
      for (int n = 0; n < 4; n++) begin
        section_now(order(n), weight);
        if (weight > 0.0) chain_settled = 1'b0;
        multiply();
      end
      shunt_next(omega * c_out);
      multiply();
    end
    if (!chain_settled) settled = 1'b0;

    // Load on RFOUT: 50 ohm and the sleeping balun, or the balun's termination alone
    yl_r = (1.0 - balun_share) * (1.0 / LOAD_OHM + balun_y_re[0]) + balun_share * balun_y_re[1];
    yl_i = (1.0 - balun_share) * balun_y_im[0] + balun_share * balun_y_im[1];

    // Zin = (A + B YL) / (C + D YL), V2 / V1 = 1 / (A + B YL)
    cmul(product[2], product[3], yl_r, yl_i, by_r, by_i);
    cmul(product[6], product[7], yl_r, yl_i, dy_r, dy_i);
    cdiv(product[0] + by_r, product[1] + by_i, product[4] + dy_r, product[5] + dy_i, zin_r, zin_i);
    cdiv(1.0, 0.0, product[0] + by_r, product[1] + by_i, transfer_r, transfer_i);

    // V1 = Voc Zin / (Zin + Zs)
    cmul(voc_r, voc_i, zin_r, zin_i, nr, ni);
    cdiv(nr, ni, zin_r + zs_r, zin_i + zs_i, v1_r, v1_i);
    cmul(v1_r, v1_i, transfer_r, transfer_i, v2_r, v2_i);
    db = 20.0 * $log10(2.0 * $sqrt(v2_r * v2_r + v2_i * v2_i));

    // OUTP - OUTN, zero while the balun sleeps
    cmul(v2_r, v2_i, balun_share * (outp_re - outn_re), balun_share * (outp_im - outn_im),
         vd_r, vd_i);
    diff_db = 20.0 * $log10(2.0 * $sqrt(vd_r * vd_r + vd_i * vd_i));
  endtask

  event changed;

  task automatic take_bias();
    if ((bias_en === 1'b1 || bias_en === 1'b0) && bias_en !== bias_state) begin
      bias_from = bias_now();
      bias_edge = $realtime;
      bias_state = bias_en;
    end
  endtask

  task automatic take_bal_en();
    if ((bal_en === 1'b1 || bal_en === 1'b0) && bal_en !== balun_state) begin
      balun_from = balun_now();
      balun_edge = $realtime;
      balun_state = bal_en;
    end
  endtask

  // Every section moves when a bit changes, its own or one coupled to it, with the slowest
  // changed bit's gates
  task automatic take_b();
    real weight;
    real tau;
    if (!$isunknown(b)) begin
      tau = 0.0;
      for (int j = 0; j < 4; j++)
        if (b[j] != b_state[j] && switch_tau_ns[j] > tau) tau = switch_tau_ns[j];
      if (!known || tau > 0.0) begin
        for (int k = 0; k < 4; k++) begin
          section_now(k, weight);
          for (int e = 0; e < 8; e++) matrix_from[k][e] = next[e];
          switch_edge[k] = known ? $realtime : -1.0e12;
          blend_tau_ns[k] = known ? tau : 1.0;
        end
        chain_settled = 1'b0;
      end
      b_state = b;
      known = 1'b1;
    end
  endtask

  always @(bias_en) begin
    take_bias();
    -> changed;
  end

  always @(b) begin
    take_b();
    -> changed;
  end

  always @(bal_en) begin
    take_bal_en();
    -> changed;
  end

  // Parameters at time 0, then the output, stepped while anything moves
  initial begin
    string path;
    real db, diff_db;
    bit settled;

    if ($value$plusargs("model_params=%s", path)) load_file(path);
    else begin
      load_defaults();
      check_complete("the defaults");
    end

    // Inputs that were set before time 0 raise no event
    take_bias();
    take_b();
    take_bal_en();

    forever begin
      if ($isunknown(b) || $isunknown(bias_en) || $isunknown(bal_en)) begin
        gain_db = $bitstoreal(64'h7ff8000000000000);
        diff_gain_db = gain_db;
        @(changed);
      end else begin
        evaluate(db, diff_db, settled);
        gain_db = db;
        diff_gain_db = diff_db;
        if (settled) @(changed);
        else begin
          fork
            #(STEP_NS);
            @(changed);
          join_any
          disable fork;
        end
      end
    end
  end

endmodule

// Whole macro for its wake-up timing: the sequencing rules as behaviour around the RF core.
// BIAS_EN follows EN at once, B holds 1111 for N_HOLD edges after EN and then takes D,
// setting added attenuation bits one edge before it clears others. On EN falling B returns
// to 1111 and BIAS_EN drops one edge later. Reset is asynchronous and released after two edges.
module ovastep_model #(
  parameter int N_HOLD = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [3:0] d,
  input  logic       diff,
  output logic       bias_en,
  output logic       bal_en,
  output logic [3:0] b,
  output real        gain_db,
  output real        diff_gain_db
);

  int release_edges;
  int held_edges;
  logic awake;
  logic bias_hold;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_edges <= 0;
      held_edges <= 0;
      awake <= 1'b0;
      bias_hold <= 1'b0;
      bal_en <= 1'b0;
      b <= 4'b1111;
    end else if (release_edges < 2) begin
      release_edges <= release_edges + 1;
    end else begin
      awake <= en;
      bias_hold <= en || awake;

      // Balun mode, taken at wake and dropped with the bias
      if (en && !awake)
        bal_en <= diff;
      else if (!en && !awake)
        bal_en <= 1'b0;

      if (!en) begin
        held_edges <= 0;
        b <= 4'b1111;
      end else if (held_edges < N_HOLD) begin
        held_edges <= held_edges + 1;
        b <= 4'b1111;
      end else if ((d & ~b) != 4'b0000) begin
        b <= b | d;
      end else begin
        b <= d;
      end
    end
  end

  assign bias_en = en || bias_hold;

  ovastep_core_model core (
    .bias_en(bias_en), .b(b), .gain_db(gain_db), .bal_en(bal_en), .diff_gain_db(diff_gain_db)
  );

endmodule
