* signoff supplies models and cells
* vcdl bench: the delay-line pair (vcdl) with its bias, loaded by the three detectors (pd) it drives.
* Prints: delay_cm_ns (FIRE at VDDD/2 to OUTP/OUTN at VDDA/2, both control nodes at VCMR, the
* mean of the two lines), gain_ns_per_mv (-d(tP - tN)/d(CTLP - CTLN) at +-1 mV around VCMR),
* reset_ns (after FIRE falls through VDDD/2, the time until every line node, both outputs, both
* taps and the three detectors' VALID are below 10 % of VDDA, with one control node at
* VCMR + 0.4 V and the other at VCMR - 0.4 V, both ways round; the larger).
* Sources: IBIAS is an ideal 100 nA in parallel with 100 MOhm (its output impedance); each control
* node is driven like a DAC top node: a source at VCMR +- vdiff/2 through 100 kOhm into 700 fF;
* FIRE comes from an sg13g2_buf_2 on VDDD, its input a 1 ns edge through 1 kOhm. Tap after
* stage 4, trim code 16.
* Needs the corner header (vdd, vddd), the cells bias, steer, vcdl_stage, trim_cap, tapmux, pd,
* vcdl and the kit's sg13g2 stdcell netlist (sg13g2_buf_2).
* the parent cell above the listed leaf cells, found on the project's source path
.include cells/vcdl.sp
.param vdiff=0 tap=1 t4=1 t3=0 t2=0 t1=0 t0=0
.param tfire=20n tfall={tfire+419n}
VA vdda 0 {vdd}
VB vddab 0 {vdd}
VD vddd 0 {vddd}
VL vddl 0 {vddd}
IB vddab ibias 100n
RB vddab ibias 100meg
XB ibias vbn vcmr vbp vddab 0 bias
EP ep 0 vcmr 0 1
VP sp ep {vdiff/2}
RP sp ctlp 100k
CP ctlp 0 700f
EN en 0 vcmr 0 1
VN sn en {-vdiff/2}
RN sn ctln 100k
CN ctln 0 700f
VF fin0 0 PWL(0 0 {tfire} 0 {tfire+1n} {vddd} {tfall} {vddd} {tfall+1n} 0)
RF fin0 fin 1k
XF fire fin vddl 0 sg13g2_buf_2
VT1 tap1 0 {vddd*floor(tap/2)}
VT0 tap0 0 {vddd*(tap-2*floor(tap/2))}
VR4 tr4 0 {vddd*t4}
VR3 tr3 0 {vddd*t3}
VR2 tr2 0 {vddd*t2}
VR1 tr1 0 {vddd*t1}
VR0 tr0 0 {vddd*t0}
XL fire ctlp ctln outp outn tapp tapn tap1 tap0 tr4 tr3 tr2 tr1 tr0 vbn vbp vdda vddd 0 vcdl
* next stage: the three detectors, each output loaded with ~5 fF of up-shifter
XDM outp outn pm pmb vm vdda 0 pd
XDU outp tapn pap papb vu vdda 0 pd
XDL tapp outn pan panb vl vdda 0 pd
CL1 pm 0 5f
CL2 pap 0 5f
CL3 pan 0 5f
* the detectors' SR latches start from a defined state (0), not from a metastable operating point
.ic v(pm)=0 v(pmb)={vdd} v(pap)=0 v(papb)={vdd} v(pan)=0 v(panb)={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(fire) v(vdda) v(outp) v(outn) v(tapp) v(tapn) v(vm) v(vu) v(vl) v(xl.p1) v(xl.p2) v(xl.p3) v(xl.p4) v(xl.p5) v(xl.n1) v(xl.n2) v(xl.n3) v(xl.n4) v(xl.n5)
* common-mode delay
alterparam vdiff = 0
reset
tran 0.5n 300n
meas tran tf when v(fire)=0.6 rise=1
meas tran tp when v(outp)=0.4 rise=1
meas tran tn when v(outn)=0.4 rise=1
let d = ((tp - tf) + (tn - tf))/2*1e9
set delay_cm = "$&d"
* gain
alterparam vdiff = -1m
reset
tran 0.5n 300n
meas tran tpa when v(outp)=0.4 rise=1
meas tran tna when v(outn)=0.4 rise=1
let d = (tpa - tna)*1e9
set dta = "$&d"
alterparam vdiff = 1m
reset
tran 0.5n 300n
meas tran tpb when v(outp)=0.4 rise=1
meas tran tnb when v(outn)=0.4 rise=1
let d = (tpb - tnb)*1e9
set dtb = "$&d"
let gain = ($dta - $dtb)/2
set gain_s = "$&gain"
* reset with the control nodes 0.8 V apart, both ways
set reset_s = 0
foreach vd 0.8 -0.8
  alterparam vdiff = $vd
  reset
  tran 0.5n 480n
  meas tran tff when v(fire)=0.6 fall=1
  let thr = 0.1*vecmax(v(vdda))
  let last = 0
  foreach nd outp outn tapp tapn vm vu vl xl.p1 xl.p2 xl.p3 xl.p4 xl.p5 xl.n1 xl.n2 xl.n3 xl.n4 xl.n5
    let tl = vecmax((v($nd) gt thr) * time)
    if tl gt last
      let last = tl
    end
  end
  let r = (last - tff)*1e9
  if r gt $reset_s
    set reset_s = "$&r"
  end
end
echo "delay_cm_ns = $delay_cm"
echo "gain_ns_per_mv = $gain_s"
echo "reset_ns = $reset_s"
.endc
.end
