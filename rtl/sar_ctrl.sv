// ---------------------------------------------------------------------------
// sar_ctrl.sv  A-SAR conversion control on the 1.2 V rail
// ---------------------------------------------------------------------------
module sar_ctrl
  import sar_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         pm,
  input  logic         pap,
  input  logic         pan,
  input  logic         valid,
  input  logic         validm,
  input  logic [1:0]   tap,
  output logic         samp,
  output logic         sampt,
  output logic         fire,
  output logic [N-1:0] dac,
  output logic [N-1:0] code,
  output logic         done,
  output logic         flag,
  output logic [3:0]   ncomp,
  output logic [3:0]   ninv,
  output logic [7:0]   inv_total
);
  logic [3:0]   cyc;
  logic [N-1:0] lb, ub, lb_n, ub_n, d_n;
  logic         active;
  logic [3:0]   ncomp_r, ninv_r;
  logic         fire_p, fire_n, sampt_p, sampt_n;
  logic         rst_meta, rst_sync;

  // ---- reset synchroniser ----
  // Asserts at once, releases on the second rising edge: every flip-flop below, on either edge,
  // then leaves reset inside the same frame cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end
  end

  // ---- bound update ----
  logic signed [W-1:0] d_s, lb_s, ub_s, a_s, b_s, sum_a, dif_a1, sum_abm1, dif_ab;
  logic case1, case2, case3, case4, miss, invalid, resolved, last;

  always_comb begin
    d_s  = W'(dac);
    lb_s = W'(lb);
    ub_s = W'(ub);
    a_s  = W'(band_a(tap));
    b_s  = W'(band_b(tap));
    sum_a    = d_s + a_s;
    dif_a1   = d_s - a_s - 1;
    sum_abm1 = d_s + a_s + b_s - 1;
    dif_ab   = d_s - a_s - b_s;

    case1   =  pap &  pm &  pan;
    case2   = ~pap & ~pm & ~pan;
    case3   = ~pap &  pm &  pan;
    case4   = ~pap & ~pm &  pan;
    // A miss leaves the latches holding the previous race, so nothing of it is used.
    miss    = ~validm;
    invalid = ~valid | (pap & ~pm) | (pm & ~pan);

    lb_n = lb;
    ub_n = ub;
    if (miss) begin
      // bounds held, the comparison repeated at the same D
    end else if (invalid) begin
      if (pm) lb_n = dac;
      else    ub_n = dac - 1'b1;
    end else if (case1) begin
      lb_n = (sum_a <= ub_s) ? N'(sum_a) : dac;
    end else if (case2) begin
      ub_n = (dif_a1 >= lb_s) ? N'(dif_a1) : dac - 1'b1;
    end else if (case3) begin
      lb_n = dac;
      if (sum_abm1 < ub_s) ub_n = N'(sum_abm1);
    end else if (case4) begin
      ub_n = dac - 1'b1;
      if (dif_ab > lb_s) lb_n = N'(dif_ab);
    end

    resolved = (lb_n == ub_n);
    last     = (cyc == 4'(LAST_CMP));
  end

  // ---- code-update cell ("Analog to Digital Converter Design", 3.4) ----
  always_comb begin
    logic c;
    c = 1'b0;
    for (int i = N - 1; i >= 0; i--) begin
      if (c) d_n[i] = 1'b0;
      else if (lb_n[i] ^ ub_n[i]) begin
        d_n[i] = 1'b1;
        c = 1'b1;
      end else d_n[i] = ub_n[i];
    end
  end

  // ---- rising edge ----
  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      cyc     <= 4'(FRAME - 1);
      samp    <= 1'b0;
      active  <= 1'b0;
      lb      <= '0;
      ub      <= '1;
      dac     <= 10'd512;
      code    <= '0;
      done    <= 1'b0;
      flag    <= 1'b0;
      ncomp   <= '0;
      ninv    <= '0;
      ncomp_r <= '0;
      ninv_r  <= '0;
      inv_total <= '0;
      fire_p  <= 1'b0;
      sampt_p <= 1'b0;
    end else begin
      done   <= 1'b0;
      fire_p <= fire_n;
      cyc    <= (cyc == 4'(FRAME - 1)) ? 4'd0 : cyc + 4'd1;

      // capture
      if (active) begin
        ncomp_r <= ncomp_r + 4'd1;
        if (miss || invalid) begin
          ninv_r <= ninv_r + 4'd1;
          if (inv_total != 8'hff) inv_total <= inv_total + 8'd1;
        end
        if (!miss) begin
          lb  <= lb_n;
          ub  <= ub_n;
          dac <= d_n;
        end
        if (resolved || last) begin
          active <= 1'b0;
          done   <= 1'b1;
          code   <= resolved ? lb_n : d_n;
          flag   <= ~resolved;
          ncomp  <= ncomp_r + 4'd1;
          ninv   <= ninv_r + ((miss || invalid) ? 4'd1 : 4'd0);
        end
      end

      // frame sequence (after the capture, so that a new frame overrides it)
      if (cyc == 4'(FRAME - 1)) begin
        samp    <= 1'b1;
        sampt_p <= ~sampt_p;
        active  <= 1'b0;
        lb      <= '0;
        ub      <= '1;
        dac     <= 10'd512;
        ncomp_r <= '0;
        ninv_r  <= '0;
      end else if (cyc == 4'd0) begin
        samp   <= 1'b0;
        active <= 1'b1;
      end
    end
  end

  // ---- falling edge ----
  always_ff @(negedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      fire_n  <= 1'b0;
      sampt_n <= 1'b0;
    end else begin
      if (active) fire_n <= ~fire_p;
      sampt_n <= sampt_p;
    end
  end

  // fire and sampt are the XOR of a rising-edge and a falling-edge flip-flop: glitch-free
  assign fire  = fire_n ^ fire_p;
  assign sampt = sampt_n ^ sampt_p;
endmodule
