// Mikaso conversion control: the A-SAR search on the 1.2 V rail.
//
// A 12-cycle frame (architecture, section 3):
//   cycle 0      samp = sampt = 1; sampt falls at mid-cycle (the sampling instant), samp at the end.
//   cycles 1..10 dac is set at the rising edge; fire rises at the falling edge; pm/pap/pan/valid are
//                taken at the next rising edge, where fire falls and the lines reset.
//   once LB = UB done is high for one cycle with code; no further fire in that frame.
//   cycle 11     spare.
// Bound updates follow "Analog to Digital Converter Design", section 3.2 (Table 3.1, Figure 3.6),
// with sums 12 bits wide (section 3.3) so that a negative D - A - B or an overflowing D + A + B
// cannot pass the comparison, and the next code from the code-update cell of section 3.4.
// A contradictory detector state (pap = 1 with pm = 0, or pm = 1 with pan = 0), or a capture
// without valid, takes the plain binary step from pm alone and is counted.
// fire and sampt are each the XOR of a rising-edge and a falling-edge flip-flop, so each edge of
// them moves one flip-flop only and neither glitches.
module sar_ctrl
  import sar_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         pm,        // main detector: line P first, i.e. code >= D
  input  logic         pap,       // upper auxiliary detector: code >= D + A for sure
  input  logic         pan,       // lower auxiliary detector: 0 means code < D - A for sure
  input  logic         valid,     // all three detectors resolved
  input  logic [1:0]   tap,       // band select, a pin fixed from the corner runs
  output logic         samp,      // bottom-plate sampling switches
  output logic         sampt,     // top-plate reset: its fall is the sampling instant
  output logic         fire,      // starts both delay lines
  output logic [N-1:0] dac,       // code D to the DAC (half N is fed its complement)
  output logic [N-1:0] code,      // result of the last conversion
  output logic         done,      // one cycle with a new code
  output logic [3:0]   ncomp,     // comparisons that the last conversion took
  output logic [3:0]   ninv,      // invalid captures in the last conversion
  output logic [7:0]   inv_total  // invalid captures since reset, saturating (for the self-test)
);
  logic [3:0]   cyc;
  logic [N-1:0] lb, ub, lb_n, ub_n, d_n;
  logic         active;           // comparisons still due in this frame
  logic [3:0]   ncomp_r, ninv_r;
  logic         fire_p, fire_n, sampt_p, sampt_n;

  // ---- bound update for the comparison just captured ----
  logic signed [W-1:0] d_s, lb_s, ub_s, a_s, b_s, sum_ab, dif_a1, sum_abm1, dif_ab;
  logic case1, case2, case3, case4, invalid;

  always_comb begin
    d_s  = W'(dac);
    lb_s = W'(lb);
    ub_s = W'(ub);
    a_s  = W'(band_a(tap));
    b_s  = W'(band_b(tap));
    sum_ab   = d_s + a_s;              // case 1 candidate LB
    dif_a1   = d_s - a_s - 1;          // case 2 candidate UB
    sum_abm1 = d_s + a_s + b_s - 1;    // case 3 candidate UB
    dif_ab   = d_s - a_s - b_s;        // case 4 candidate LB

    case1   =  pap &  pm &  pan;
    case2   = ~pap & ~pm & ~pan;
    case3   = ~pap &  pm &  pan;
    case4   = ~pap & ~pm &  pan;
    invalid = ~valid | (pap & ~pm) | (pm & ~pan);

    lb_n = lb;
    ub_n = ub;
    if (invalid) begin                 // plain binary step from pm alone
      if (pm) lb_n = dac;
      else    ub_n = dac - 1'b1;
    end else if (case1) begin
      lb_n = (sum_ab <= ub_s) ? N'(sum_ab) : dac;
    end else if (case2) begin
      ub_n = (dif_a1 >= lb_s) ? N'(dif_a1) : dac - 1'b1;
    end else if (case3) begin
      lb_n = dac;
      if (sum_abm1 < ub_s) ub_n = N'(sum_abm1);
    end else if (case4) begin
      ub_n = dac - 1'b1;
      if (dif_ab > lb_s) lb_n = N'(dif_ab);
    end
  end

  // ---- code-update cell (section 3.4): keep the common leading bits of LB and UB, set the first
  //      bit where they differ, clear the rest ----
  always_comb begin
    logic c;
    c = 1'b0;
    for (int i = N - 1; i >= 0; i--) begin
      if (c)                    d_n[i] = 1'b0;
      else if (lb_n[i] ^ ub_n[i]) begin d_n[i] = 1'b1; c = 1'b1; end
      else                      d_n[i] = ub_n[i];
    end
  end

  // ---- rising-edge state ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cyc <= 4'd11;  samp <= 1'b0;  active <= 1'b0;
      lb <= '0;  ub <= '1;  dac <= 10'd512;
      code <= '0;  done <= 1'b0;  ncomp <= '0;  ninv <= '0;  inv_total <= '0;
      ncomp_r <= '0;  ninv_r <= '0;
      fire_p <= 1'b0;  sampt_p <= 1'b0;
    end else begin
      done   <= 1'b0;
      fire_p <= fire_n;                          // ends a fire pulse at this edge
      cyc    <= (cyc == 4'(FRAME - 1)) ? 4'd0 : cyc + 4'd1;
      if (cyc == 4'(FRAME - 1)) begin            // a new frame: track
        samp <= 1'b1;  sampt_p <= ~sampt_p;      // sampt rises here, falls at mid-cycle
        lb <= '0;  ub <= '1;  dac <= 10'd512;
        ncomp_r <= '0;  ninv_r <= '0;
      end else if (cyc == 4'd0) begin            // end of tracking: the first comparison's cycle
        samp <= 1'b0;  active <= 1'b1;
      end else if (active) begin                 // capture of the comparison of cycle cyc
        lb <= lb_n;  ub <= ub_n;  dac <= d_n;
        ncomp_r <= ncomp_r + 4'd1;
        if (invalid) begin
          ninv_r <= ninv_r + 4'd1;
          if (inv_total != 8'hff) inv_total <= inv_total + 8'd1;
        end
        if (lb_n == ub_n || cyc == 4'(LAST_CMP)) begin
          active <= 1'b0;  done <= 1'b1;
          code  <= (lb_n == ub_n) ? lb_n : d_n;  // at most 10 comparisons: LB = UB by then
          ncomp <= ncomp_r + 4'd1;
          ninv  <= ninv_r + (invalid ? 4'd1 : 4'd0);
        end
      end
    end
  end

  // ---- falling-edge half of fire and sampt ----
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fire_n <= 1'b0;  sampt_n <= 1'b0;
    end else begin
      if (active) fire_n <= ~fire_p;            // fire rises at this edge
      sampt_n <= sampt_p;                        // sampt falls at this edge
    end
  end

  assign fire  = fire_n ^ fire_p;
  assign sampt = sampt_n ^ sampt_p;
endmodule
