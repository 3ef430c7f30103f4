* bias: the core's bias from the bench current IBIAS (100 nA nominal)
* Ports: VBN (the IBIAS pin: the bias current in, and the tail gate of the steering pair in vcdl),
*        VCMR (top-plate reset level for the DAC), VDDA, VSS.
* Function: a long diode NMOS takes IBIAS on its gate and drain, which is VBN, decoupled by a MIM.
* Port change: the first cut joined the pin to VBN through a 1 kOhm rppd (to keep the pin's net
* apart from VBN; at 1 kOhm against 150 fF it filtered nothing). The kit models rppd as an r3_cmc
* resistor with a thermal node, which made one mc_pd sample in five stop with 'timestep too small'
* at the pin and took 40 % of each comparison's time; the pin is now VBN itself. A replica leg copies the balanced
* steering branch of vcdl at one third of its current: PMOS load (diode) on a pair device (diode)
* on a tail device (gate VBN). Its top node is VCMR = VDDA - VSG(load): with both control nodes
* there the steering pair's drains sit at its gates (VDS = VGS) and the tail keeps
* VDDA - VSG(load) - VGS(pair) of headroom (0.13 V at ss, 0.28 V tt, 0.46 V ff). VCMR is 0.36 V at
* ss, 0.47 V at tt, 0.60 V at ff (schematic, operating point).
* Budget: <= 0.3 uW: IBIAS 100 nA and the replica ~100 nA, 0.16 uW at tt.
* Port change from the plan: no VBP. The plan lists it as optional; no stage of this design takes
* a PMOS bias (the starving sources take their gates from steer), and an undriven port would be a
* floating pin on the drawn core.
.subckt bias VBN VCMR VDDA VSS
XM0 VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ IBIAS diode; long L so the tails (same L) copy it whatever their VDS
XMR1 rs VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ replica tail: one unit of the steering tail (100 nA)
XMR2 VCMR VCMR VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ replica load: steering load density (W 6/3 at 1/3 current)
XMR3 VCMR VCMR rs VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ replica pair device: steering pair density (W 9/3 at 1/3 current)
XC0 VBN VSS cap_cmim w=10u l=10u  $ 150 fF: holds VBN against the tails' switching kick
XC1 VCMR VSS cap_cmim w=20u l=20u  $ 600 fF: feeds the DAC's top-plate reset charge without a dip
.ends bias
