// ---------------------------------------------------------------------------
// reset_tb.sv  reset released at every phase of the clock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module reset_tb;
  localparam real PERIOD = 833.334;             // ns, 1.2 MHz: edges every 416.667 ns
  localparam int  NBIT   = 41;
  localparam int  PHASES = 48;                  // releases evenly over one period
  localparam real NEAR   = 0.001;               // and this close either side of each edge

  logic clk = 1'b0, rst_n;                      // X until driven: the power-up state
  logic [1:0] tap = 2'b10;
  real  vinp = 0.43, vinn = 0.37;
  logic samp, sampt, fire, done, flag;
  wire  pm, pap, pan, valid, validm;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  mikaso_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---- unknown output bits ----
  wire [NBIT-1:0] outs = {dut.u_ctrl.samp, dut.u_ctrl.sampt, dut.u_ctrl.fire, dut.u_ctrl.dac,
                          dut.u_ctrl.code, dut.u_ctrl.done, dut.u_ctrl.flag, dut.u_ctrl.ncomp,
                          dut.u_ctrl.ninv, dut.u_ctrl.inv_total};
  logic [NBIT-1:0] seen = '0;
  bit   looking = 1'b0;

  function automatic string bit_name(int i);    // i counts from the LSB of outs
    if (i == 40) return "samp";
    if (i == 39) return "sampt";
    if (i == 38) return "fire";
    if (i >= 28) return $sformatf("dac[%0d]", i - 28);
    if (i >= 18) return $sformatf("code[%0d]", i - 18);
    if (i == 17) return "done";
    if (i == 16) return "flag";
    if (i >= 12) return $sformatf("ncomp[%0d]", i - 12);
    if (i >= 8)  return $sformatf("ninv[%0d]", i - 8);
    return $sformatf("inv_total[%0d]", i);
  endfunction

  task automatic look;
    for (int i = 0; i < NBIT; i++)
      if ((outs[i] === 1'bx || outs[i] === 1'bz) && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown: %s is %b at %.3f ns", bit_name(i), outs[i], $realtime);
      end
  endtask

  always @(clk) if (looking) #0.001 look();

  // ---- edges, FIRE pulses and DONE, counted from each release ----
  int  nrise, nfire, ndone, start_edge, done_edge;
  real t_start, t_sampt_fall, t_samp_fall;
  bit  watching;

  always @(posedge clk) if (watching) nrise++;
  always @(posedge samp) if (watching && start_edge < 0) begin
    start_edge = nrise;
    t_start = $realtime;
  end
  always @(negedge sampt) if (watching && start_edge >= 0 && t_sampt_fall < 0) t_sampt_fall = $realtime;
  always @(negedge samp) if (watching && start_edge >= 0 && t_samp_fall < 0) t_samp_fall = $realtime;
  always @(posedge fire) if (watching && start_edge >= 0 && ndone == 0) nfire++;
  always @(posedge fire) if (watching && start_edge < 0) begin
    $display("FAIL: FIRE rose before the first frame at %.3f ns", $realtime);
    nfire = 99;
  end
  always @(posedge done) if (watching) begin
    ndone++;
    if (ndone == 1) done_edge = nrise;
  end

  // ---- one release ----
  // The clock's rising edge at or before the release is counted as edge 0. A release that meets
  // a rising edge may be taken at that edge or at the next, as a real flip-flop would.
  task automatic release_at(input real offset, input int ideal, inout int failures, inout int ref_ncomp);
    int got_code, got_ncomp, got_flag;
    bit ok, on_edge;
    string why;
    #(PERIOD / 4 + 0.37 * offset) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    watching = 1'b1;
    nrise = -1;
    nfire = 0;
    ndone = 0;
    start_edge = -1;
    done_edge = -1;
    t_sampt_fall = -1.0;
    t_samp_fall = -1.0;
    @(posedge clk);
    if (offset > 0.0) #(offset);
    rst_n = 1'b1;
    on_edge = offset == 0.0;
    look();
    for (int k = 0; k < 40 && ndone == 0; k++) @(posedge clk);
    @(negedge clk);
    got_code = int'(code);
    got_ncomp = int'(ncomp);
    got_flag = int'(flag);
    watching = 1'b0;

    ok = 1'b1;
    why = "";
    if (!(start_edge == 3 || (on_edge && start_edge == 2))) begin
      ok = 1'b0;
      why = {why, $sformatf(" the frame began at edge %0d", start_edge)};
    end
    if (t_sampt_fall - t_start < PERIOD / 2 - 0.01 || t_sampt_fall - t_start > PERIOD / 2 + 0.01 ||
        t_samp_fall - t_start < PERIOD - 0.01 || t_samp_fall - t_start > PERIOD + 0.01) begin
      ok = 1'b0;
      why = {why, $sformatf(" tracking cut short (SAMPT fell %.3f ns, SAMP %.3f ns after the frame began)",
                            t_sampt_fall - t_start, t_samp_fall - t_start)};
    end
    if (done_edge != start_edge + got_ncomp + 1) begin
      ok = 1'b0;
      why = {why, $sformatf(" DONE at edge %0d, due at %0d", done_edge, start_edge + got_ncomp + 1)};
    end
    if (got_code != ideal || got_flag != 0 || nfire != got_ncomp) begin
      ok = 1'b0;
      why = {why, $sformatf(" code %0d (ideal %0d), flag %0d, %0d comparisons for %0d FIRE pulses",
                            got_code, ideal, got_flag, got_ncomp, nfire)};
    end
    if (ref_ncomp < 0) ref_ncomp = got_ncomp;
    else if (got_ncomp != ref_ncomp) begin
      ok = 1'b0;
      why = {why, $sformatf(" %0d comparisons, %0d at the first release", got_ncomp, ref_ncomp)};
    end
    if (!ok) failures++;
    $display("%s release %.3f ns after a rising edge: frame from edge %0d, DONE at edge %0d, code %0d, %0d comparisons%s",
             ok ? "ok  " : "FAIL", offset, start_edge, done_edge, got_code, got_ncomp, why);
  endtask

  // ---- main ----
  initial begin
    int failures, ref_ncomp, ideal, n, nrel;
    real x, offsets [$];
    for (int p = 0; p < PHASES; p++) offsets.push_back(p * PERIOD / PHASES);
    offsets.push_back(NEAR);
    offsets.push_back(PERIOD / 2 - NEAR);
    offsets.push_back(PERIOD / 2 + NEAR);
    offsets.push_back(PERIOD - NEAR);

    // power-up: everything unknown for three cycles, reset asserted with the clock running
    repeat (3) @(posedge clk);
    x = $floor(512.0 + 1024.0 * (vinp - vinn) / (2.0 * dut.vdda));
    ideal = int'(x);
    #(PERIOD / 4) rst_n = 1'b0;
    #0.001 looking = 1'b1;
    look();
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    failures = 0;
    ref_ncomp = -1;
    nrel = 0;
    foreach (offsets[i]) begin
      @(posedge clk);
      release_at(offsets[i], ideal, failures, ref_ncomp);
      nrel++;
    end

    n = 0;
    for (int i = 0; i < NBIT; i++) n += seen[i];
    $display("reset_tb: %0d releases over one period, input code %0d; %0d output bits looked at after each edge",
             nrel, ideal, NBIT);
    $display("reset_releases = %0d", nrel);
    $display("reset_frame_failures = %0d", failures);
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
