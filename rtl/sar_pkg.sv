// ---------------------------------------------------------------------------
// sar_pkg.sv  constants of the conversion control
// ---------------------------------------------------------------------------
package sar_pkg;
  localparam int N        = 10;     // resolution, bits
  localparam int W        = 12;     // guarded sums ("Analog to Digital Converter Design", 3.3)
  localparam int FRAME    = 12;     // cycles a conversion
  localparam int LAST_CMP = 11;     // last comparison cycle; its capture is the next frame's first edge

  // ---- auxiliary band, LSB ----
  // A is the lower edge and B the width, for TAP = 00 .. 11 (taps after stages 2, 4, 6 and 8).
  // `make band` and `make crossings` fit them to the trimmed flips of every condition at
  // mean -/+ 4 sigma (doc/band.md, doc/band_crossings.md); each entry holds both fits.
  // TAP = 10 is the setting in use. Its flips lie at 10.10 .. 24.17 LSB over the locked corners,
  // both supply and temperature extremes and the MOS and passive crossings (doc/band_crossings.md),
  // the highest at fast MOS, 0.75 V, 70 C and VDDD 1.32 V.
  // TAP = 11 reaches -0.44 LSB, so its A is clipped to 1 and the tap is not usable.
  function automatic logic [N-1:0] band_a(input logic [1:0] tap);
    case (tap)
      2'b00:   return 10'd41;
      2'b01:   return 10'd14;
      2'b10:   return 10'd10;
      default: return 10'd1;
    endcase
  endfunction
  function automatic logic [N-1:0] band_b(input logic [1:0] tap);
    case (tap)
      2'b00:   return 10'd74;
      2'b01:   return 10'd24;
      2'b10:   return 10'd15;
      default: return 10'd5;
    endcase
  endfunction
endpackage
