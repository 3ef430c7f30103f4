* vcdl: the delay-line pair: steering, 10 stages per line, taps, tap muxes, trim
* Ports: FIRE (VDDD-level, rises when the DAC has settled), CTLP (from DAC node TOPN; line P
*        faster when it rises), CTLN (from TOPP), OUTP OUTN (full lines, rising), TAPP TAPN
*        (selected taps, rising), TAP1 TAP0 (static tap select: 00 = after stage 2, 01 = 4,
*        10 = 6, 11 = 8), TRIM4..TRIM0 (line P's load code), VBN (tail gate from bias), VDDA,
*        VDDD, VSS. Port change from the plan: no VBP (no stage takes a PMOS bias).
* Starving scheme: the plan's first cut shared one tail between the two lines' input devices at
* each stage, so the leading line took the whole current and the taps gave no usable band. Here
* the control steers the bias current once, in a static differential pair (steer), whose two
* outputs are mirrored to separate sources for line P and line N: neither line can take the
* other's current, and the common-mode current (and delay) is set by IBIAS, not by the input
* common mode. Delay ratio of a full line to a tap after stage 2k: 5/k starved stages, so the
* auxiliary flip points sit near n.kT/q.ln(5/k) of control difference.
* Trim (review R1, F8): the 5-bit field (trim_cap, 31 units) loads two of line P's five starved
* nodes, after stages 4 and 8 (cells XS2 and XS4), half of each bit on each; line N carries an
* identical field at the fixed code 13 (01101) on the same nodes. A load trim follows a log law,
* offset = n.kT/q/f . ln(C_P/C_N), so its step is largest at code 0; with x = (one code's
* capacitance)/(the line's base capacitance) the step at code 0 is about 39 mV . x at ss and the
* range 39 mV . ln(1 + 31 x). Trimming all five nodes with a field each gave x = 0.059 (steps of
* 2.3 mV at code 0); x of about 0.022 gives a step of at most about 0.86 mV and a range of about
* 20 mV (+-10 mV, over +-4 sigma of the untrimmed offset). Code 13 is the middle of that range on
* the log law. The tap after stage 6 holds one of the two trimmed nodes (half of the trim, against
* 3/5 of the line), which moves the lower auxiliary flip by about 1/8 of the offset that the trim
* corrects.
* Budget: common-mode delay 40-150 ns, gain >= 1 ns/mV at ss, reset <= 20 ns at ss.
.subckt vcdl FIRE CTLP CTLN OUTP OUTN TAPP TAPN TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VDDA VDDD VSS
XST CTLP CTLN VBN vbpp vbpn VDDA VSS steer
XS1 FIRE FIRE p1 n1 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS2 p1 n1 p2 n2 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS3 p2 n2 p3 n3 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS4 p3 n3 p4 n4 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS5 p4 n4 p5 n5 FIRE vbpp vbpn VDDA VSS vcdl_stage
XTP p2 p4 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_cap
XTN n2 n4 VSS VDDD VDDD VSS VDDD VSS trim_cap
XMP p1 p2 p3 p4 p5 TAP1 TAP0 TAPP OUTP VDDA VDDD VSS tapmux
XMN n1 n2 n3 n4 n5 TAP1 TAP0 TAPN OUTN VDDA VDDD VSS tapmux
.ends vcdl
