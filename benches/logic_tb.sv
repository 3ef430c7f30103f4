// ---------------------------------------------------------------------------
// logic_tb.sv  self-checking logic testbench around the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module logic_tb;
  import sar_pkg::*;
  localparam real PERIOD = 833.334;             // ns, 1.2 MHz

  logic clk = 1'b0, rst_n = 1'b0;
  logic [1:0] tap;
  real  vinp = 0.4, vinn = 0.4;
  logic samp, sampt, fire, done, flag;
  wire  pm, pap, pan, valid, validm;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  mikaso_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---- case in hand ----
  string what;
  int    f1_case, f1_lb, f1_ub, f1_d, f4_kind, f4_at;
  int    failures = 0, frame = 0;
  bit    running = 1'b0;

  // ---- this frame ----
  int    nfire, ncapt, ninv_seen, nmiss_seen, nforced, ndone, inv_start;
  int    ref_lb, ref_ub, ref_d;
  bit    check_after, ended, not_applicable, f1_checked;
  real   t_pos, t_done;

  // ---- due with the next DONE, set by the capture that ends a frame ----
  bit    exp_done;
  int    due_code, due_ncomp, due_ninv, due_inv_total, code_mid;
  bit    due_flag;

  task automatic fail(input string msg);
    failures++;
    $display("FAIL frame %0d (%s): %s", frame, what, msg);
  endtask

  // the code-update cell ("Analog to Digital Converter Design", 3.4), written again
  function automatic int next_code(int lb, int ub);
    int d = 0;
    for (int i = 9; i >= 0; i--) begin
      if (((lb >> i) & 1) != ((ub >> i) & 1)) return d | (1 << i);
      d = d | (ub & (1 << i));
    end
    return d;
  endfunction

  // ---- capture: this bench's own Table 3.1 ----
  // A capture without VALIDM is a miss: the bounds and D stay and the comparison is repeated.
  // Any other capture without VALID, or with a contradictory state, takes the plain binary step.
  always @(posedge clk) begin : capture
    int a, b;
    bit miss, inval, boundary;
    t_pos = $realtime;
    if (running && done === 1'b1 && code !== 10'(code_mid)) fail("CODE moved while DONE was high");
    exp_done = 1'b0;
    if (running && fire === 1'b1) begin
      ncapt++;
      boundary = int'(dut.u_ctrl.cyc) == FRAME - 1;
      a = int'(band_a(tap));
      b = int'(band_b(tap));
      miss  = validm !== 1'b1;
      inval = valid !== 1'b1 || (pap === 1'b1 && pm !== 1'b1) || (pm === 1'b1 && pan !== 1'b1);
      if (miss || inval) ninv_seen++;
      if (miss) nmiss_seen++;
      if (miss) begin
      end else if (inval) begin
        if (pm === 1'b1) ref_lb = ref_d;
        else ref_ub = ref_d - 1;
      end else if (pap === 1'b1) begin                         // case 1: code >= D + A
        ref_lb = (ref_d + a <= ref_ub) ? ref_d + a : ref_d;
      end else if (pan !== 1'b1) begin                         // case 2: code < D - A
        ref_ub = (ref_d - a - 1 >= ref_lb) ? ref_d - a - 1 : ref_d - 1;
      end else if (pm === 1'b1) begin                          // case 3: D <= code < D + A + B
        ref_lb = ref_d;
        if (ref_d + a + b - 1 < ref_ub) ref_ub = ref_d + a + b - 1;
      end else begin                                           // case 4: D - A - B <= code < D
        ref_ub = ref_d - 1;
        if (ref_d - a - b > ref_lb) ref_lb = ref_d - a - b;
      end
      if (f1_case != 0 && ncapt == 1) begin
        int seen;
        seen = (miss || inval) ? 0 : (pap === 1'b1 ? 1 : (pan !== 1'b1 ? 2 : (pm === 1'b1 ? 3 : 4)));
        if (seen != f1_case) fail($sformatf("first comparison fell in case %0d (0: invalid), not %0d", seen, f1_case));
        if (ref_lb != f1_lb || ref_ub != f1_ub)
          fail($sformatf("Table 3.1 gives LB %0d UB %0d, the case file %0d %0d", ref_lb, ref_ub, f1_lb, f1_ub));
        f1_checked = 1'b1;
      end
      ref_d = next_code(ref_lb, ref_ub);
      if (f1_case != 0 && ncapt == 1 && ref_d != f1_d)
        fail($sformatf("the next code is %0d, the case file %0d", ref_d, f1_d));
      // a capture on the frame's last edge is followed by the next frame's reset of the bounds
      check_after = !boundary;
      if (ref_lb == ref_ub || ncapt == LAST_CMP) begin
        exp_done = 1'b1;
        ended = 1'b1;
        due_code = (ref_lb == ref_ub) ? ref_lb : ref_d;
        due_flag = ref_lb != ref_ub;
        due_ncomp = nfire;
        due_ninv = ninv_seen;
        due_inv_total = (inv_start + ninv_seen > 255) ? 255 : inv_start + ninv_seen;
        if (!boundary && ncapt == LAST_CMP) fail("the last slot's capture came before the frame's end");
      end
    end
  end

  // ---- mid-cycle: DONE where due, the bounds and DAC after a capture ----
  always @(negedge clk) if (running) begin
    if (done !== exp_done) fail($sformatf("DONE is %b, due %b (capture %0d)", done, exp_done, ncapt));
    if (check_after) begin
      check_after = 1'b0;
      if (int'(dut.u_ctrl.lb) != ref_lb || int'(dut.u_ctrl.ub) != ref_ub)
        fail($sformatf("after capture %0d LB %0d UB %0d, Table 3.1 gives %0d %0d", ncapt,
                       dut.u_ctrl.lb, dut.u_ctrl.ub, ref_lb, ref_ub));
      if (int'(dac) != ref_d) fail($sformatf("after capture %0d DAC %0d, the next code is %0d", ncapt, dac, ref_d));
    end
    if (done === 1'b1) begin
      code_mid = int'(code);
      if (int'(code) != due_code) fail($sformatf("CODE %0d with DONE, the search ended at %0d", code, due_code));
      if (flag !== due_flag) fail($sformatf("FLAG %b with DONE, due %b", flag, due_flag));
      if (int'(ncomp) != due_ncomp || due_ncomp > LAST_CMP) fail($sformatf("NCOMP %0d, FIRE pulses %0d", ncomp, due_ncomp));
      if (int'(ninv) != due_ninv) fail($sformatf("NINV %0d, invalid captures and misses %0d", ninv, due_ninv));
      if (int'(inv_total) != due_inv_total) fail($sformatf("INV_TOTAL %0d, due %0d", inv_total, due_inv_total));
    end
  end

  always @(code) if (running && done === 1'b1 && $realtime != t_pos) fail("CODE moved within a DONE cycle");

  always @(posedge done) if (running) begin
    ndone++;
    t_done = $realtime;
  end
  always @(negedge done) if (running) begin
    real width;
    width = $realtime - t_done;
    if (width < PERIOD - 0.01 || width > PERIOD + 0.01) fail($sformatf("DONE %.3f ns wide", width));
  end

  // ---- comparisons; an f4 case forces the model's outputs ----
  always @(posedge fire) if (running) begin : forcing
    logic stale_pm, stale_pap, stale_pan;
    nfire++;
    if (ended || ndone != 0) fail("FIRE after DONE");
    if (nfire == 1 && int'(dac) != 512) fail($sformatf("first comparison at DAC %0d", dac));
    if (f4_kind >= 4 && (nfire == f4_at || (f4_kind == 5 && nfire == f4_at + 1))) begin
      // a missed race: the latches show the last race's answers through the whole window
      stale_pm = pm;
      stale_pap = pap;
      stale_pan = pan;
      force dut.pm = stale_pm;
      force dut.pap = stale_pap;
      force dut.pan = stale_pan;
      force dut.valid = 1'b0;
      force dut.validm = 1'b0;
      nforced++;
      @(posedge clk);
      #1;
      release dut.pm;
      release dut.pap;
      release dut.pan;
      release dut.valid;
      release dut.validm;
    end else if (f4_kind != 0 && f4_kind < 4 && nfire == f4_at) begin
      #(PERIOD / 2 - 5.0);                      // the model has answered
      case (f4_kind)
        1: force dut.valid = 1'b0;
        2: if (pm === 1'b0) force dut.pap = 1'b1; else not_applicable = 1'b1;
        3: if (pm === 1'b1) force dut.pan = 1'b0; else not_applicable = 1'b1;
        default: ;
      endcase
      nforced++;
      @(posedge clk);
      #1;
      release dut.valid;
      release dut.pap;
      release dut.pan;
    end
  end

  // ---- case file ----
  function automatic bit is_int(string s);
    if (s.len() == 0) return 0;
    for (int i = 0; i < s.len(); i++)
      if (!(s[i] >= "0" && s[i] <= "9") && !(i == 0 && s[i] == "-" && s.len() > 1)) return 0;
    return 1;
  endfunction
  function automatic bit is_real(string s);      // [+-]digits[.digits][(e|E)[+-]digits]
    int i = 0, nd = 0, ne = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; ne++; end
      if (ne == 0) return 0;
    end
    return i == s.len();
  endfunction

  // ---- one conversion ----
  // The input is applied 1 ns after its frame's first edge and held for the frame. A DONE of the
  // last slot rises with the next frame's SAMP, so the frame is judged 1 ns into the next.
  task automatic convert(input real diff, input int tolerance);
    int ideal, got_code, got_ncomp, got_ninv;
    bit got_flag;
    real x;
    vinp = dut.vdda / 2 + diff / 2;
    vinn = dut.vdda / 2 - diff / 2;
    x = $floor(512.0 + 1024.0 * (vinp - vinn) / (2.0 * dut.vdda));
    ideal = (x < 0.0) ? 0 : ((x > 1023.0) ? 1023 : int'(x));
    frame++;
    nfire = 0;
    ncapt = 0;
    ninv_seen = 0;
    nmiss_seen = 0;
    nforced = 0;
    ndone = 0;
    inv_start = int'(inv_total);
    ref_lb = 0;
    ref_ub = 1023;
    ref_d = 512;
    ended = 1'b0;
    not_applicable = 1'b0;
    f1_checked = 1'b0;
    running = 1'b1;
    @(posedge samp);
    #1;
    got_code = int'(code);
    got_ncomp = int'(ncomp);
    got_ninv = int'(ninv);
    got_flag = flag;
    if (ndone != 1) fail($sformatf("%0d DONE pulses in the frame", ndone));
    if (!got_flag && (got_code < ideal - tolerance || got_code > ideal + tolerance))
      fail($sformatf("code %0d, ideal %0d, not flagged", got_code, ideal));
    if (got_flag && f4_kind < 4) fail($sformatf("code %0d flagged with no missed race", got_code));
    if (f1_case != 0 && !f1_checked) fail("no first comparison");
    if (f4_kind != 0) begin
      if (not_applicable) fail($sformatf("PM has the other value at comparison %0d: the case does not apply", f4_at));
      if (nforced != (f4_kind == 5 ? 2 : 1)) fail($sformatf("%0d comparisons forced, the conversion ended first", nforced));
      if (got_ninv != nforced) fail($sformatf("NINV %0d, %0d captures forced", got_ninv, nforced));
    end
    if (f1_case != 0 || f4_kind != 0)
      $display("case %s: code %0d (ideal %0d), %0d comparisons, %0d invalid (%0d missed), flag %0d",
               what, got_code, ideal, got_ncomp, got_ninv, nmiss_seen, got_flag);
  endtask

  initial begin : main
    string path, line, tok [7];
    int    fd, t, n, start, lineno, from, to, step, nconv;
    real   lsb, frac;
    byte   c;
    if (!$value$plusargs("tap=%d", t) || t < 0 || t > 3) $fatal(1, "logic_tb: no +tap=0..3");
    tap = 2'(t);
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "logic_tb: no +cases=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
    #1000 rst_n = 1'b1;
    @(posedge samp);                            // the first frame starts
    lsb = 2.0 * dut.vdda / 1024.0;
    lineno = 0;  nconv = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      n = 0;  start = -1;                       // tokens up to a '#'
      for (int i = 0; i <= line.len(); i++) begin
        c = (i < line.len()) ? line[i] : " ";
        if (c == "#" || c == " " || c == "\t" || c == "\n" || c == 8'd13) begin
          if (start >= 0) begin
            if (n < 7) tok[n] = line.substr(start, i - 1);
            n++;  start = -1;
          end
          if (c == "#") break;
        end else if (start < 0) start = i;
      end
      if (n == 0) continue;
      what = $sformatf("line %0d", lineno);
      for (int i = 0; i < n && i < 7; i++) what = {what, " ", tok[i]};
      f1_case = 0;  f4_kind = 0;
      if (tok[0] == "mid" && n == 4 && is_int(tok[1]) && is_int(tok[2]) && is_int(tok[3])) begin
        from = tok[1].atoi();  to = tok[2].atoi();  step = tok[3].atoi();
        if (from < 0 || to > 1023 || from > to || step < 1) $fatal(1, "logic_tb: %s: bad range", what);
        for (int k = from; k <= to; k += step) begin
          what = $sformatf("mid-bin of code %0d", k);
          convert((k + 0.5 - 512.0) * lsb, 0);
          nconv++;
        end
      end else if (tok[0] == "frac" && n == 2 && is_real(tok[1])) begin
        string s;
        s = tok[1];
        frac = s.atoreal();
        convert(frac * 2.0 * dut.vdda, 0);
        nconv++;
      end else if (tok[0] == "f1" && n == 6 && is_int(tok[1]) && is_int(tok[2]) && is_int(tok[3])
                   && is_int(tok[4]) && is_int(tok[5])) begin
        f1_case = tok[2].atoi();  f1_lb = tok[3].atoi();  f1_ub = tok[4].atoi();  f1_d = tok[5].atoi();
        if (f1_case < 1 || f1_case > 4) $fatal(1, "logic_tb: %s: no such case", what);
        convert((tok[1].atoi() + 0.5 - 512.0) * lsb, 0);
        nconv++;
      end else if (tok[0] == "f4" && n == 4 && is_int(tok[1]) && is_int(tok[2]) && is_int(tok[3])) begin
        f4_kind = tok[2].atoi();  f4_at = tok[3].atoi();
        if (f4_kind < 1 || f4_kind > 5 || f4_at < 1 || f4_at > 10) $fatal(1, "logic_tb: %s: no such fault", what);
        convert((tok[1].atoi() + 0.5 - 512.0) * lsb, 1);
        nconv++;
      end else $fatal(1, "logic_tb: %s: unparsed", what);
    end
    $fclose(fd);
    if (nconv == 0) $fatal(1, "logic_tb: %s holds no conversion", path);
    $display("logic_tb: %0d conversions at TAP %0d (band A %0d LSB, B %0d LSB)", nconv, tap, band_a(tap), band_b(tap));
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
