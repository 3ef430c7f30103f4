// Mikaso conversion control: constants.
//
// The auxiliary band for each tap select TAP[1:0]: A is the band's lower edge and B its width,
// both in LSB, as in "Analog to Digital Converter Design", section 3.2 (Figure 3.6). The
// auxiliary detectors flip somewhere inside [A, A+B] LSB away from the main detector's flip;
// the values are fitted from the transistor runs of the delay-line pair (docs/review.md, F5)
// and the tap in use is a pin fixed from those runs.
package sar_pkg;
  localparam int N = 10;            // converter resolution, bits
  localparam int W = 12;            // width of the guarded sums (section 3.3: the 12th bit)
  localparam int FRAME = 12;        // clock cycles a conversion: 0 track, 1..10 compare, 11 spare
  localparam int LAST_CMP = 10;     // last cycle that may hold a comparison

  // Band edges in LSB for TAP = 00 (tap after stage 2), 01 (4), 10 (6), 11 (8).
  // TAP = 10 is the pin setting in use: its auxiliary flips were measured at 18.7-21.9 mV at the
  // line pair's input (mc_pd, five ss samples, schematic), about 14-16 LSB at the converter's
  // input, and scale with n.kT/q to about 15-17 LSB at tt and ff; [A, A+B] = [10, 22] leaves about
  // 4 LSB for mismatch either side. The other taps' entries are estimates from the same law
  // (flip about 30 LSB x ln(10/stage)), not yet measured; make band (pending) fits all four.
  function automatic logic [N-1:0] band_a(input logic [1:0] tap);
    case (tap)
      2'b00:   return 10'd36;
      2'b01:   return 10'd20;
      2'b10:   return 10'd10;
      default: return 10'd3;
    endcase
  endfunction
  function automatic logic [N-1:0] band_b(input logic [1:0] tap);
    case (tap)
      2'b00:   return 10'd24;
      2'b01:   return 10'd16;
      2'b10:   return 10'd12;
      default: return 10'd8;
    endcase
  endfunction
endpackage
