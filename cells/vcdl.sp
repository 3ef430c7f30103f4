* vcdl: the delay-line pair: steering, 10 stages per line, taps, tap muxes, trim
* Ports: FIRE (VDDD-level, rises when the DAC has settled), CTLP (from DAC node TOPN; line P
*        faster when it rises), CTLN (from TOPP), OUTP OUTN (full lines, rising), TAPP TAPN
*        (selected taps, rising), TAP1 TAP0 (static tap select: 00 = after stage 2, 01 = 4,
*        10 = 6, 11 = 8), TRIM4..TRIM0 (line P's load code; line N fixed at 16), VBN (tail gate
*        from bias), VBP (unused in this cut), VDDA, VDDD, VSS.
* Starving scheme: the plan's first cut shared one tail between the two lines' input devices at
* each stage, so the leading line took the whole current and the taps gave no usable band. Here
* the control steers the bias current once, in a static differential pair (steer), whose two
* outputs are mirrored to separate sources for line P and line N: neither line can take the
* other's current, and the common-mode current (and delay) is set by IBIAS, not by the input
* common mode. Delay ratio of a full line to a tap after stage 2k: 5/k starved stages, so the
* auxiliary flip points sit near n.kT/q.ln(5/k) of control difference.
* Budget: common-mode delay 40-150 ns, gain >= 1 ns/mV at ss, reset <= 20 ns at ss.
.subckt vcdl FIRE CTLP CTLN OUTP OUTN TAPP TAPN TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDDA VDDD VSS
XST CTLP CTLN VBN vbpp vbpn VDDA VSS steer
XS1 FIRE FIRE p1 n1 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS2 p1 n1 p2 n2 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS3 p2 n2 p3 n3 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS4 p3 n3 p4 n4 FIRE vbpp vbpn VDDA VSS vcdl_stage
XS5 p4 n4 p5 n5 FIRE vbpp vbpn VDDA VSS vcdl_stage
XTP1 p1 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS trim_cap
XTP2 p2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS trim_cap
XTP3 p3 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS trim_cap
XTP4 p4 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS trim_cap
XTP5 p5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS trim_cap
XTN1 n1 VDDD VSS VSS VSS VSS VDDD VSS trim_cap
XTN2 n2 VDDD VSS VSS VSS VSS VDDD VSS trim_cap
XTN3 n3 VDDD VSS VSS VSS VSS VDDD VSS trim_cap
XTN4 n4 VDDD VSS VSS VSS VSS VDDD VSS trim_cap
XTN5 n5 VDDD VSS VSS VSS VSS VDDD VSS trim_cap
XMP p1 p2 p3 p4 p5 TAP1 TAP0 TAPP OUTP VDDA VDDD VSS tapmux
XMN n1 n2 n3 n4 n5 TAP1 TAP0 TAPN OUTN VDDA VDDD VSS tapmux
Cw_p1 p1 VSS 2f  $ wire estimate
Cw_n1 n1 VSS 2f  $ wire estimate
Cw_p2 p2 VSS 2f  $ wire estimate
Cw_n2 n2 VSS 2f  $ wire estimate
Cw_p3 p3 VSS 2f  $ wire estimate
Cw_n3 n3 VSS 2f  $ wire estimate
Cw_p4 p4 VSS 2f  $ wire estimate
Cw_n4 n4 VSS 2f  $ wire estimate
Cw_p5 p5 VSS 2f  $ wire estimate
Cw_n5 n5 VSS 2f  $ wire estimate
Cw_vbpp vbpp VSS 5f  $ wire estimate (bias line along five stages)
Cw_vbpn vbpn VSS 5f  $ wire estimate (bias line along five stages)
.ends vcdl
