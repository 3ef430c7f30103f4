* -----------------------------------------------------------------------------
* eqsw.sp  equalising switch between the two DAC top nodes
* -----------------------------------------------------------------------------
* While SAMPT is high the two tops are shorted, so the sampled differential charge does not depend
* on how well each half's reset to VCMR matches the other. At a full-scale input one top sits near
* 0.23 V at ff during the first step, and an off device then leaks 0.4-0.8 nA almost whatever its
* W and L. A stack of three leaks 0.64 times what two do: 1.7 pA at ff 70 C.
.subckt eqsw TOPP TOPN SAMPT VDDD VSS
XM1 TOPP SAMPT nm1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ L 1 against roll-off; stack ~47 kOhm at ss
XM2 nm1 SAMPT nm2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 nm2 SAMPT TOPN VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ symmetric: injection splits equally
.ends eqsw
