// ---------------------------------------------------------------------------
// mikaso_model.sv  real-number model of the analog macro around sar_ctrl
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module mikaso_model
  import sar_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic [1:0]   tap,
  input  real          vinp,
  input  real          vinn,
  output logic         samp,
  output logic         sampt,
  output logic         fire,
  output logic [N-1:0] dac,
  output logic [N-1:0] code,
  output logic         done,
  output logic         flag,
  output logic [3:0]   ncomp,
  output logic [3:0]   ninv,
  output logic [7:0]   inv_total,
  // nets, so that a bench may force and release them
  output wire          pm,
  output wire          pap,
  output wire          pan,
  output wire          valid,
  output wire          validm
);
  localparam int NKEY = 31;
  localparam int VDDA = 0, G_P = 1, G_N = 2, S_P = 3, S_N = 13, OFF = 23, AUX_POS = 24,
                 AUX_NEG = 25, GAIN = 26, NOISE = 27, KTC = 28, DROOP = 29, VALID_NS = 30;
  localparam int  M  = 512;                     // the trim condition's code
  localparam real PI = 3.14159265358979323846;

  string key [NKEY];
  real   p   [NKEY];
  real   vdda;                                  // read by the benches for their ideal code
  real   flip_mv, vp, vn, t_s, e_ktc;
  logic [63:0] rng;
  int    race;
  logic  pm_q = 1'b0, pap_q = 1'b0, pan_q = 1'b0, valid_q = 1'b0, validm_q = 1'b0;

  assign pm = pm_q;
  assign pap = pap_q;
  assign pan = pan_q;
  assign valid = valid_q;
  assign validm = validm_q;

  sar_ctrl u_ctrl (.clk, .rst_n, .pm, .pap, .pan, .valid, .validm, .tap, .samp, .sampt, .fire, .dac,
                   .code, .done, .flag, .ncomp, .ninv, .inv_total);

  // ---- noise: xorshift64* and Box-Muller ----
  // The generator is written out here so that Icarus and Verilator draw the same stream for a seed.
  task automatic uniform(output real u);
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    u = real'((rng * 64'h2545_F491_4F6C_DD1D) >> 11) * 2.0 ** -53;
  endtask
  task automatic normal(output real z);
    real u1, u2;
    uniform(u1);
    uniform(u2);
    z = $sqrt(-2.0 * $ln(1.0 - u1)) * $cos(2.0 * PI * u2);
  endtask

  // ---- parameter file ----
  // Lines of "name value", '#' starting a comment. Every key must be given exactly once, because
  // the model has no defaults, so a missing, repeated, unknown or unparsed key is fatal.
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction
  function automatic bit is_number(string s);   // [+-]digits[.digits][(e|E)[+-]digits]
    int i = 0, nd = 0, ne = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && is_digit(s[i])) begin i++; nd++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && is_digit(s[i])) begin i++; ne++; end
      if (ne == 0) return 0;
    end
    return i == s.len();
  endfunction

  initial begin : read_parameters
    string path, line, value, tok [3];
    int    fd, n, start, lineno, k, seen [NKEY];
    longint seed;
    byte   c;
    key[VDDA] = "vdda";
    key[G_P]  = "g_p";
    key[G_N]  = "g_n";
    for (int i = 0; i < N; i++) begin
      key[S_P + i] = $sformatf("s_p%0d", i);
      key[S_N + i] = $sformatf("s_n%0d", i);
    end
    key[OFF]      = "off_trim_mv";
    key[AUX_POS]  = "aux_pos_mv";
    key[AUX_NEG]  = "aux_neg_mv";
    key[GAIN]     = "gain_ns_per_mv";
    key[NOISE]    = "noise_mv";
    key[KTC]      = "ktc_mv";
    key[DROOP]    = "droop_mv_per_us";
    key[VALID_NS] = "valid_ns";
    for (int i = 0; i < NKEY; i++) seen[i] = 0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "mikaso_model: no +params=PATH");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "mikaso_model: no +seed=N");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mikaso_model: cannot open %s", path);
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      n = 0;
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        c = (i < line.len()) ? line[i] : " ";
        if (c == "#") c = " ";
        if (c == " " || c == "\t" || c == "\n" || c == 8'd13) begin   // 13: carriage return
          if (start >= 0) begin
            if (n < 3) tok[n] = line.substr(start, i - 1);
            n++;
            start = -1;
          end
          if (i < line.len() && line[i] == "#") break;
        end else if (start < 0) start = i;
      end
      if (n == 0) continue;
      if (n != 2 || !is_number(tok[1])) $fatal(1, "mikaso_model: %s line %0d unparsed: %s", path, lineno, line);
      k = -1;
      for (int i = 0; i < NKEY; i++) if (key[i] == tok[0]) k = i;
      if (k < 0) $fatal(1, "mikaso_model: %s line %0d: unknown key %s", path, lineno, tok[0]);
      if (seen[k] != 0) $fatal(1, "mikaso_model: %s line %0d: %s given twice", path, lineno, tok[0]);
      seen[k] = 1;
      value = tok[1];                           // Icarus 13 fails on atoreal of an array element
      p[k] = value.atoreal();
    end
    $fclose(fd);
    for (int i = 0; i < NKEY; i++)
      if (seen[i] == 0) $fatal(1, "mikaso_model: %s has no %s", path, key[i]);

    // the trim leaves the main flip at the trim condition's own difference plus its residue
    vdda = p[VDDA];
    flip_mv = (p[G_P] - p[G_N]) * vdda / 2.0;
    for (int i = 0; i < N; i++) flip_mv += M[i] ? -p[S_P + i] : p[S_N + i];
    flip_mv = 1e3 * flip_mv + p[OFF];

    // splitmix64 seeding, non-zero state
    rng = 64'(seed) + 64'h9E37_79B9_7F4A_7C15;
    rng = (rng ^ (rng >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    rng = (rng ^ (rng >> 27)) * 64'h94D0_49BB_1331_11EB;
    rng = rng ^ (rng >> 31);
    if (rng == 0) rng = 64'h9E37_79B9_7F4A_7C15;
    race = 0;
  end

  // ---- sampling instant ----
  always @(negedge sampt) if (rst_n === 1'b1) begin : sample
    real z;
    vp = vinp;
    vn = vinn;
    t_s = $realtime;
    normal(z);
    e_ktc = p[KTC] * z;
  end

  // ---- one race ----
  // diff_mv is TOPN - TOPP at the line pair's input when FIRE rises with code D:
  //   1e3 [g_p vp - g_n vn + sum s_n_i (1 - D_i) - sum s_p_i D_i] + kT/C + droop + noise
  // The three detectors share one noise draw a race, because the noise is the lines'. The noise
  // is an estimate from .noise, not a transient noise run.
  // The detectors answer valid_ns after FIRE at 1 mV from the flip, sooner by half the skew beyond
  // it, and never before valid_ns / 2. A race that FIRE ends first is a miss, and the latches keep
  // the last race's answers.
  always @(posedge fire) if (rst_n === 1'b1 && fire === 1'b1) begin : compare
    real z, diff_mv, x, t_answer;
    logic pm_a, pap_a, pan_a;
    normal(z);
    diff_mv = p[G_P] * vp - p[G_N] * vn;
    for (int i = 0; i < N; i++) diff_mv += dac[i] ? -p[S_P + i] : p[S_N + i];
    diff_mv = 1e3 * diff_mv + e_ktc + p[DROOP] * ($realtime - t_s) / 1e3 + p[NOISE] * z;
    x = diff_mv - flip_mv;
    pm_a  = p[GAIN] * x > 0.0;
    pap_a = p[GAIN] * (x - p[AUX_POS]) > 0.0;
    pan_a = p[GAIN] * (x - p[AUX_NEG]) > 0.0;
    t_answer = p[VALID_NS] - 0.5 * p[GAIN] * ((x < 0.0 ? -x : x) - 1.0);
    if (t_answer < 0.5 * p[VALID_NS]) t_answer = 0.5 * p[VALID_NS];
    race++;
    fork
      answer(t_answer, race, pm_a, pap_a, pan_a);
    join_none
  end

  // an automatic task: each forked answer keeps its own race's values
  task automatic answer(input real delay, input int this_race, input logic pm_a, pap_a, pan_a);
    /* verilator lint_off ZERODLY */
    #(delay);
    /* verilator lint_on ZERODLY */
    if (race == this_race && fire === 1'b1) begin
      pm_q     = pm_a;
      pap_q    = pap_a;
      pan_q    = pan_a;
      valid_q  = 1'b1;
      validm_q = 1'b1;
    end
  endtask

  // precharge, SR latches hold
  always @(negedge fire) begin
    valid_q  = 1'b0;
    validm_q = 1'b0;
  end
endmodule
