// Mikaso's analog macro as equations, with the conversion logic (rtl/sar_ctrl.sv) in the loop.
//
// Architecture section 1: half P samples VINP and takes the code D, half N samples VINN and takes
// its complement; line P is driven from TOPN, so PM = 1 means code >= D. All voltages in V, all
// differences at the line pair's input (TOPN - TOPP) in mV.
//
//   sampling instant t_s (SAMPT falls):  vp = VINP, vn = VINN,  e_ktc = ktc_mv * N(0,1)
//   FIRE rises at time t, D = DAC:
//     diff_mv = 1e3 * [ g_p*vp - g_n*vn + sum_i s_n_i*(1 - D_i) - sum_i s_p_i*D_i ]
//               + e_ktc + droop_mv_per_us * (t - t_s)/1us + noise_mv * N(0,1)
//   the production trim (shorted input at vdda/2, D = M = 512; architecture section 4) leaves the
//   main flip at the trim condition's own difference plus the trim residue:
//     flip_mv = 1e3 * [ (g_p - g_n)*vdda/2 + sum_i s_n_i*(1 - M_i) - sum_i s_p_i*M_i ] + off_trim_mv
//   the lines race, skew_ns = gain_ns_per_mv * (diff_mv - flip_mv), and the detectors answer
//     PM  = skew_ns > 0
//     PAP = gain_ns_per_mv * (diff_mv - flip_mv - aux_pos_mv) > 0
//     PAN = gain_ns_per_mv * (diff_mv - flip_mv - aux_neg_mv) > 0,   VALID = 1
//   FIRE falls: PM = PAP = PAN = VALID = 0 (the detectors precharge).
//
// One noise draw a comparison, shared by the three detectors (the noise is the lines', which all
// three see). noise_mv is an estimate from .noise of the steering stage and lines, integrated; it
// is not a transient noise run. The draws come from one seeded generator written here (xorshift64*
// and Box-Muller), so Icarus and Verilator give the same stream for a seed.
//
// Plusargs, read at time zero: +params=PATH, lines "name value" ('#' starts a comment) holding
// every key of KEYS below exactly once; +seed=N. Anything missing, repeated, unknown or unparsed
// is a $fatal: there are no defaults.
`timescale 1ns / 1ps
module mikaso_model
  import sar_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic [1:0]   tap,
  input  real          vinp,      // V at the input pins, common mode about vdda/2
  input  real          vinn,
  output logic         samp,
  output logic         sampt,
  output logic         fire,
  output logic [N-1:0] dac,
  output logic [N-1:0] code,
  output logic         done,
  output logic [3:0]   ncomp,
  output logic [3:0]   ninv,
  output logic [7:0]   inv_total,
  output wire          pm,        // nets, so that a bench may force and release them
  output wire          pap,
  output wire          pan,
  output wire          valid
);
  localparam int NKEY = 30;
  localparam int VDDA = 0, G_P = 1, G_N = 2, S_P = 3, S_N = 13, OFF = 23, AUX_POS = 24,
                 AUX_NEG = 25, GAIN = 26, NOISE = 27, KTC = 28, DROOP = 29;
  localparam int M = 512;                       // the trim condition's code
  localparam real PI = 3.14159265358979323846;

  string key [NKEY];
  real   p   [NKEY];                            // parameter values, indexed as KEYS
  real   vdda;                                  // read by benches for their ideal code
  real   flip_mv, vp, vn, t_s, e_ktc;
  logic [63:0] rng;                             // xorshift64* state
  logic  pm_q, pap_q, pan_q, valid_q;

  assign pm = pm_q;  assign pap = pap_q;  assign pan = pan_q;  assign valid = valid_q;

  sar_ctrl u_ctrl (.clk, .rst_n, .pm, .pap, .pan, .valid, .tap, .samp, .sampt, .fire, .dac, .code,
                   .done, .ncomp, .ninv, .inv_total);

  // ---- noise: xorshift64* (Vigna), 53-bit uniforms, Box-Muller ----
  task automatic uniform(output real u);        // in [0, 1)
    rng = rng ^ (rng >> 12);  rng = rng ^ (rng << 25);  rng = rng ^ (rng >> 27);
    u = real'((rng * 64'h2545_F491_4F6C_DD1D) >> 11) * 2.0 ** -53;
  endtask
  task automatic normal(output real z);
    real u1, u2;
    uniform(u1);  uniform(u2);
    z = $sqrt(-2.0 * $ln(1.0 - u1)) * $cos(2.0 * PI * u2);
  endtask

  // ---- parameters ----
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
    key[VDDA] = "vdda";  key[G_P] = "g_p";  key[G_N] = "g_n";
    for (int i = 0; i < N; i++) begin
      key[S_P + i] = $sformatf("s_p%0d", i);
      key[S_N + i] = $sformatf("s_n%0d", i);
    end
    key[OFF] = "off_trim_mv";  key[AUX_POS] = "aux_pos_mv";  key[AUX_NEG] = "aux_neg_mv";
    key[GAIN] = "gain_ns_per_mv";  key[NOISE] = "noise_mv";  key[KTC] = "ktc_mv";
    key[DROOP] = "droop_mv_per_us";
    for (int i = 0; i < NKEY; i++) seen[i] = 0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "mikaso_model: no +params=PATH");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "mikaso_model: no +seed=N");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mikaso_model: cannot open %s", path);
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      n = 0;  start = -1;                       // split into tokens up to a '#'
      for (int i = 0; i <= line.len(); i++) begin
        c = (i < line.len()) ? line[i] : " ";
        if (c == "#") c = " ";
        if (c == " " || c == "\t" || c == "\n" || c == 8'd13) begin   // 13: carriage return
          if (start >= 0) begin
            if (n < 3) tok[n] = line.substr(start, i - 1);
            n++;  start = -1;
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
      value = tok[1];                           // (Icarus 13 fails on atoreal of an array element)
      p[k] = value.atoreal();
    end
    $fclose(fd);
    for (int i = 0; i < NKEY; i++)
      if (seen[i] == 0) $fatal(1, "mikaso_model: %s has no %s", path, key[i]);

    vdda = p[VDDA];
    flip_mv = (p[G_P] - p[G_N]) * vdda / 2.0;
    for (int i = 0; i < N; i++) flip_mv += M[i] ? -p[S_P + i] : p[S_N + i];
    flip_mv = 1e3 * flip_mv + p[OFF];

    rng = 64'(seed) + 64'h9E37_79B9_7F4A_7C15;  // splitmix64 of the seed: a non-zero state
    rng = (rng ^ (rng >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    rng = (rng ^ (rng >> 27)) * 64'h94D0_49BB_1331_11EB;
    rng = rng ^ (rng >> 31);
    if (rng == 0) rng = 64'h9E37_79B9_7F4A_7C15;
  end

  // ---- the sampling instant ----
  always @(negedge sampt) if (rst_n === 1'b1) begin : sample
    real z;
    vp = vinp;  vn = vinn;  t_s = $realtime;
    normal(z);
    e_ktc = p[KTC] * z;
  end

  // ---- one comparison: the lines race from FIRE's rise; the detectors precharge at its fall ----
  always @(posedge fire) if (rst_n === 1'b1 && fire === 1'b1) begin : compare
    real z, diff_mv, x;
    normal(z);
    diff_mv = p[G_P] * vp - p[G_N] * vn;
    for (int i = 0; i < N; i++) diff_mv += dac[i] ? -p[S_P + i] : p[S_N + i];
    diff_mv = 1e3 * diff_mv + e_ktc + p[DROOP] * ($realtime - t_s) / 1e3 + p[NOISE] * z;
    x = diff_mv - flip_mv;
    pm_q    = p[GAIN] * x > 0.0;
    pap_q   = p[GAIN] * (x - p[AUX_POS]) > 0.0;
    pan_q   = p[GAIN] * (x - p[AUX_NEG]) > 0.0;
    valid_q = 1'b1;
  end
  always @(negedge fire) begin
    pm_q = 1'b0;  pap_q = 1'b0;  pan_q = 1'b0;  valid_q = 1'b0;
  end
endmodule
