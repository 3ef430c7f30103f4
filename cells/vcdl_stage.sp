* -----------------------------------------------------------------------------
* vcdl_stage.sp  two inverting stages of both delay lines
* -----------------------------------------------------------------------------
* Stage 2k-1 is a NAND with FIRE and stage 2k a starved inverter, so the taps after stages
* 2, 4, 6 and 8 are the outputs of cells 1 to 4. FIRE low pulls every NAND high through an
* unstarved PMOS, which turns on the unstarved pull-down of every starved node, so all stages
* reset in parallel in two gate delays whatever the control voltages (design review F2).
* The drawn wiring is most of a starved node's load. A 20-27 fF fixed MIM on top of it made the
* lines 50 % slower and cut the trim's reach to a third, so the fixed load is now about 5 fF.
.subckt vcdl_stage INP INN OUTP OUTN FIRE VBPP VBPN VDDA VSS

* line P
XMAp xp FIRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unstarved reset
XMBp xp INP VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak: little crowbar on the slow input ramp
XMCp xp INP mp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sharp falling edge
XMDp mp FIRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ footer, off while idle
XMSp ip VBPP VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ ~1.3 uA, delay 48-136 ns over corners; L 0.5 keeps VBPx light and the ratio within 10 %
XMWp OUTP xp ip VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ short: little charge sharing
XMRp OUTP xp VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset in ~1 ns; L 0.5 against leakage
XCFp OUTP VSS cap_cmim w=1.8u l=1.8u  $ ~5 fF: with the wiring ~170 fF of base, 45 trim codes

* line N
XMAn xn FIRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unstarved reset
XMBn xn INN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak: little crowbar on the slow input ramp
XMCn xn INN mn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sharp falling edge
XMDn mn FIRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ footer, off while idle
XMSn in VBPN VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ ~1.3 uA, delay 48-136 ns over corners; L 0.5 keeps VBPx light and the ratio within 10 %
XMWn OUTN xn in VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ short: little charge sharing
XMRn OUTN xn VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset in ~1 ns; L 0.5 against leakage
XCFn OUTN VSS cap_cmim w=1.8u l=1.8u  $ same as line P
.ends vcdl_stage
