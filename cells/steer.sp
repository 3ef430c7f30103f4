* steer: static differential pair that splits one bias current between the two delay lines
* Ports: CTLP CTLN (control nodes: CTLP from DAC node TOPN, CTLN from TOPP), VBN (tail gate),
*        VBPP VBPN (gates of line P's and line N's starving sources), VDDA, VSS.
* Function: a tail (5 x the IBIAS diode, ~0.53 uA) feeds an NMOS pair; each drain goes to a PMOS
* diode, mirrored about 6:1 into that line's five starving sources (L 0.5 against the loads'
* L 1). CTLP up -> more current in VBPP's diode -> line P faster. The lines get separate
* sources, so neither can take the other's current while it runs (the shared-tail catch-up of
* the plan's first cut is gone), and the sum current, hence the common-mode delay, is set by
* IBIAS, not by the input common mode.
* A floor sink (~35 nA, gate VBN) on each diode keeps the losing side's diode conducting: without
* it a 300 mV step left VBPx ~0.26 V away, and it took ~360 ns to slew back (a 6 mV error at ss
* 417 ns after the step); it costs ~10 % of the gain.
* The pair and its loads set the race (offset): they are large (A_VT 3.9 / 2.2 mV.um).
* Budget: ~0.6 uA static at tt (tail 0.53, floors 0.07), ~0.5 uW at 0.8 V (inside the lines' 1.2 uW).
.subckt steer CTLP CTLN VBN VBPP VBPN VDDA VSS
XMT tl VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  $ tail: 5 fingers of exactly the IBIAS diode (2 x 4 um each: narrow-width effects are strong in weak inversion), ~0.53 uA
XMP VBPP CTLP tl VSS sg13_lv_nmos w=9u l=2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ pair, line P side: 18 um2, sigma VT 0.9 mV; wide for gm/I in weak inversion
XMN VBPN CTLN tl VSS sg13_lv_nmos w=9u l=2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ pair, line N side: same as MP
XMLP VBPP VBPP VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ diode load P: 6 um2, sigma 0.9 mV; L 1 (the short sources copy it with a corner-dependent ratio, the same on both lines)
XMLN VBPN VBPN VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ diode load N: same as MLP
XMFP VBPP VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ floor sink (narrow, long: ~35 nA): the losing diode never turns off, so VBPP returns within 417 ns after a large step
XMFN VBPN VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ floor sink on VBPN, same as MFP
XCP VBPP VDDA cap_cmim w=8u l=8u  $ ~100 fF to VDDA: holds VBPP against the sources' drain kicks; with the gates ~0.5 pF, tau ~40 ns at ss
XCN VBPN VDDA cap_cmim w=8u l=8u  $ same on VBPN
.ends steer
