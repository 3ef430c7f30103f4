* vcdl_stage: two inverting stages of both delay lines (a restoring NAND, then a starved inverter)
* Ports: INP INN (inputs, idle low, rise on firing), OUTP OUTN (starved nodes, idle low, rise
*        slowly on firing), FIRE (VDDD-level, high while the lines run), VBPP VBPN (starving
*        sources' gates from steer), VDDA, VSS.
* The plan's ten inverting stages are five of these cells: stage 2k-1 is the NAND with FIRE,
* stage 2k the starved inverter, so the taps after stages 2/4/6/8 are the outputs of cells 1-4.
* Port change from the plan: no CTLP/CTLN/VBN/VBP here; the control acts once, in steer, and the
* stage takes its line's source gate (VBPP or VBPN).
* Firing edge: the NAND falls fast, the starved inverter's output rises at I/C (I ~1.3 uA from
* VBPx, C ~30-60 fF with the drawn wiring and the trim). The output's fixed load XCF is small:
* the first cut's 20-27 fF MIM came on top of 13-40 fF of drawn wiring (the routes to the tap mux
* and the trim arrays), which made the lines 50 % slower and cut the trim's reach to a third
* (doc/design-notes.md); the drawn wiring is most of the load, and XCF sets the line's base
* capacitance against one trim code (vcdl). Reset (review finding F2): FIRE low pulls the NAND high through an
* unstarved PMOS in every cell, which turns on the unstarved pull-down of every starved node, so
* all cells reset in parallel in two gate delays whatever the control voltages.
.subckt vcdl_stage INP INN OUTP OUTN FIRE VBPP VBPN VDDA VSS
* line P
XMAp xp FIRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NAND pull-up from FIRE: the unstarved reset of this stage
XMBp xp INP VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NAND pull-up from the input: only holds x high while the input is low; weak, so the slow input ramp draws little crowbar current
XMCp xp INP mp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND pull-down, input side: sharp falling edge
XMDp mp FIRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND footer from FIRE: no pull-down while idle
XMSp ip VBPP VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ starving source: ~1.3 uA (about 4.4 x its diode load at tt), set with the loads for a common-mode delay of 48-136 ns over the corners; L 0.5 keeps the bias line light (settles in 417 ns) and the ratio within ~10 % over corners; 8 um2, five average to ~0.35 mV
XMWp OUTP xp ip VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ switch between source and output: short, so little charge is shared onto the output
XMRp OUTP xp VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unstarved pull-down: resets the output in ~1 ns; L 0.5 cuts leakage against the starved edge
XCFp OUTP VSS cap_cmim w=1.8u l=1.8u  $ fixed load (~5 fF, ~6 fF with its plates): with the drawn wiring, about 170 fF of base on the line, 45 times one trim code (trim step <= 0.9 mV at ss, range +-10 mV)
* line N (identical)
XMAn xn FIRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NAND pull-up from FIRE: the unstarved reset of this stage
XMBn xn INN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NAND pull-up from the input: only holds x high while the input is low; weak, so the slow input ramp draws little crowbar current
XMCn xn INN mn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND pull-down, input side: sharp falling edge
XMDn mn FIRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND footer from FIRE: no pull-down while idle
XMSn in VBPN VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ starving source: ~1.3 uA (about 4.4 x its diode load at tt), set with the loads for a common-mode delay of 48-136 ns over the corners; L 0.5 keeps the bias line light (settles in 417 ns) and the ratio within ~10 % over corners; 8 um2, five average to ~0.35 mV
XMWn OUTN xn in VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ switch between source and output: short, so little charge is shared onto the output
XMRn OUTN xn VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unstarved pull-down: resets the output in ~1 ns; L 0.5 cuts leakage against the starved edge
XCFn OUTN VSS cap_cmim w=1.8u l=1.8u  $ fixed load: the same as line P's
.ends vcdl_stage
