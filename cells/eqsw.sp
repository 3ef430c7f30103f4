* eqsw: equalising switch between the two DAC top nodes.
* Ports: TOPP, TOPN  the two top nodes; SAMPT top-reset command (VDDD logic); VDDD (unused
*        inside, kept for the block's port list); VSS ground and body.
* While SAMPT = 1 it shorts TOPP to TOPN, so the sampled differential charge does not depend on
* how well each half's reset to VCMR matches the other. Off, its gate is at 0 V; at a full-scale
* input one top sits near 0.23 V (ff; 0.1 V at fs 0.75 V) during the first step and the stack
* leaks from the other top into it: 1.7 pA at ff 70 C (operating point with the real VCMR), inside
* the droop budget's 35 pA (1/4 LSB in 8.3 us); the steering pair's gate takes 93 pA there.
* Budget: Ron about 47 kOhm at ss; with the two 47 kOhm top resets in parallel the differential
* time constant of the 0.7 pF tops is about 20 ns, inside the 417 ns track window.
.subckt eqsw TOPP TOPN SAMPT VDDD VSS
XM1 TOPP SAMPT nm1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* L = 1 um against short-channel roll-off; three in series: the off current at ff 70 C with one
* top near 0 V is set by Vgs near 0 (0.4-0.8 nA a device almost whatever W and L), and a stack of
* three gives 0.64x that of two; W = 0.5 um keeps the stack at about 47 kOhm at ss
XM2 nm1 SAMPT nm2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* middle of the stack
XM3 nm2 SAMPT TOPN VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* symmetric stack, so that its charge injection splits equally onto TOPP and TOPN
.ends eqsw
