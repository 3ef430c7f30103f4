* pd: binary phase detector
* Ports: A B (rising edges to compare, idle low), OUT (1 when A rose first), OUTB, VALID (1 once
*        the pair has resolved; 0 while precharged), VDDA, VSS.
* Function: back-to-back inverters (X, Y) whose pull-downs have footers gated by A and B, each
* node precharged high by a PMOS gated by its own input (so it is precharged while both inputs
* are low, and held high until its input arrives). The first input's side falls and regeneration
* holds the other high. A NAND SR latch keeps the decision through the next precharge; VALID =
* NAND(X, Y). Outputs drive the up-shifters (~5 fF each).
* Budget: resolves <= 50 ns; time offset sigma <= 0.5 ns.
.subckt pd A B OUT OUTB VALID VDDA VSS
XMPX X A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge X while A is low
XMPY Y B VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ precharge Y while B is low
XMCX X Y VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled pull-up (regeneration)
XMCY Y X VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled pull-up (regeneration)
XMNX X Y fx VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cross-coupled pull-down; L 0.3 for matching of the race
XMNY Y X fy VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cross-coupled pull-down; same as MNX
XMFX fx A VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ footer gated by A: X falls once A rises
XMFY fy B VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ footer gated by B
XML1a OUT X VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch NAND (X, OUTB) -> OUT
XML1b OUT OUTB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch
XML1c OUT X l1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch
XML1d l1 OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch
XML2a OUTB Y VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch NAND (Y, OUT) -> OUTB
XML2b OUTB OUT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch
XML2c OUTB Y l2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch
XML2d l2 OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ SR latch
XMVa VALID X VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ VALID = NAND(X, Y)
XMVb VALID Y VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ VALID NAND
XMVc VALID X v1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ VALID NAND
XMVd v1 Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ VALID NAND
.ends pd
