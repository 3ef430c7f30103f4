// Mikaso conversion control: constants.
//
// The auxiliary band for each tap select TAP[1:0]: A is the band's lower edge and B its width,
// both in LSB, as in "Analog to Digital Converter Design", section 3.2 (Figure 3.6). The
// auxiliary detectors flip somewhere inside [A, A+B] LSB away from the main detector's flip;
// the values are fitted from transistor runs of the delay-line pair (doc/band.md, design review F5,
// review R10) and the tap in use is a pin fixed from those runs.
package sar_pkg;
  localparam int N = 10;            // converter resolution, bits
  localparam int W = 12;            // width of the guarded sums (section 3.3: the 12th bit)
  localparam int FRAME = 12;        // clock cycles a conversion: 0 track, 1..10 compare, 11 spare
  localparam int LAST_CMP = 10;     // last cycle that may hold a comparison

  // Band edges in LSB for TAP = 00 (tap after stage 2), 01 (4), 10 (6), 11 (8), from `make band`
  // (doc/band.md): the trimmed auxiliary flips of 8 mismatch samples, extracted core, at tt,
  // ss_0v75_0c and ff_0v85_70c, at 0.75 V / 70 C and 0.85 V / 0 C, each at VDDD 1.08 and 1.32 V,
  // in LSB of the converter (k.LSB, k measured by the adc bench: 0.877 tt, 0.886 ss, 0.865 ff);
  // A = floor of the lowest mean - 4 sigma, A + B = ceil of the highest mean + 4 sigma over every
  // condition and both detectors. TAP = 10 is the pin setting in use: its flips lie at 10.15 ..
  // 22.64 LSB (mean -/+ 4 sigma; lowest at ff 0.85 V 0 C, highest at ss 0.75 V 70 C), so [10, 23].
  // TAP = 11's fit reaches -0.44 LSB, below any usable A: its entry is the fit with A clipped to 1,
  // and the tap is not usable.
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
      2'b00:   return 10'd61;
      2'b01:   return 10'd20;
      2'b10:   return 10'd13;
      default: return 10'd5;
    endcase
  endfunction
endpackage
