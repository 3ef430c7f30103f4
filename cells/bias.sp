* -----------------------------------------------------------------------------
* bias.sp  IBIAS diode and the VCMR replica
* -----------------------------------------------------------------------------
* The IBIAS pin is VBN itself. A 1 kOhm rppd between them filtered nothing, and the kit's rppd
* model (r3_cmc, with a thermal node) stopped one mc_pd sample in five with 'timestep too small'.
* The replica copies the balanced steering branch at a third of its current (PMOS diode load on a
* pair device on a tail device), so VCMR = VDDA - VSG(load). With both control nodes there the tail
* keeps 0.13 V (ss), 0.28 V (tt) and 0.46 V (ff) of headroom, and VCMR is 0.36, 0.47 and 0.60 V.
.subckt bias VBN VCMR VDDA VSS

* IBIAS diode
XM0 VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long L: tails copy it at any VDS
XC0 VBN VSS cap_cmim w=10u l=10u  $ 150 fF against the tails' kick

* VCMR replica
XMR1 rs VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit of the steering tail
XMR3 VCMR VCMR rs VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ pair density, W 9/3 at 1/3 current
XMR2 VCMR VCMR VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ load density, W 6/3 at 1/3 current
XC1 VCMR VSS cap_cmim w=20u l=20u  $ 600 fF feeds the top resets without a dip
.ends bias
