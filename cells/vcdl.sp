* -----------------------------------------------------------------------------
* vcdl.sp  delay-line pair with steering, taps and trim
* -----------------------------------------------------------------------------
* The control acts once, in steer, whose two outputs feed separate starving sources for line P
* and line N. Neither line can take the other's current while it runs, and the common-mode delay
* is set by IBIAS rather than by the input common mode. Five of the ten stages of each line are
* starved, so a tap after stage 2k flips near n.kT/q.ln(5/k) of control difference.
*
* The trim field loads line P's starved nodes after stages 4 and 8, half of each bit on each.
* Line N carries the same field tied to code 13 (01101), the middle of the range on the trim's
* log law (offset = n.kT/q.ln(C_P/C_N)). One code is about 2.2 % of a line's base capacitance,
* which keeps the largest step near 0.86 mV at ss for a range of about 20 mV. The tap after
* stage 6 holds only one of the two trimmed nodes, so the lower auxiliary flip moves by about
* 1/8 of the offset that the trim corrects.
.subckt vcdl FIRE CTLP CTLN OUTP OUTN TAPP TAPN TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VDDA VDDD VSS

* steering pair
XST CTLP CTLN VBN vbpp vbpn VDDA VSS steer

* five stage pairs
XS1 FIRE FIRE p1 n1 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS2 p1 n1 p2 n2 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS3 p2 n2 p3 n3 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS4 p3 n3 p4 n4 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS5 p4 n4 p5 n5 FIRE vbpp vbpn VDDA VSS vcdl_stage

* trim fields
XTP p2 p4 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_cap
XTN n2 n4 VSS VDDD VDDD VSS VDDD VSS trim_cap

* tap selectors
XMP p1 p2 p3 p4 p5 TAP1 TAP0 TAPP OUTP VDDA VDDD VSS tapmux
XMN n1 n2 n3 n4 n5 TAP1 TAP0 TAPN OUTN VDDA VDDD VSS tapmux
.ends vcdl
