* vcdl: the line pair inside the drawn core
* -----------------------------------------------------------------------------
* vcdl.sp  line pair delay, gain and reset time
* -----------------------------------------------------------------------------

* ---- parameters: control difference, TAP 01 (stage 4), TRIM 13 as line N's fixed field
.param vdiff=0 tap=1 t4=0 t3=1 t2=1 t1=0 t0=1
.param tfire=20n tfall={tfire+419n}

* ---- supplies
VA vdda 0 {vdd}
VB vddab 0 {vdd}
VD vddd 0 {vddd}
VL vddl 0 {vddd}

* ---- bias: 100 nA with 100 MOhm and 1 pF of output impedance
IB vddab vbn 100n
RB vddab vbn 100meg
CB vbn 0 1p
XB vbn vcmr vddab 0 bias

* ---- control nodes, each driven like a DAC top node from VCMR
VP sp vcmr {vdiff/2}
RP sp ctlp 100k
CP ctlp 0 700f
VN sn vcmr {-vdiff/2}
RN sn ctln 100k
CN ctln 0 700f

* ---- FIRE through an sg13g2 buffer
VF fin0 0 PWL(0 0 {tfire} 0 {tfire+1n} {vddd} {tfall} {vddd} {tfall+1n} 0)
RF fin0 fin 1k
XF fire fin vddl 0 sg13g2_buf_2

* ---- static pins
VT1 tap1 0 {vddd*floor(tap/2)}
VT0 tap0 0 {vddd*(tap-2*floor(tap/2))}
VR4 tr4 0 {vddd*t4}
VR3 tr3 0 {vddd*t3}
VR2 tr2 0 {vddd*t2}
VR1 tr1 0 {vddd*t1}
VR0 tr0 0 {vddd*t0}

* ---- core, and its five up-shifters on their own 1.2 V rail
XC fire ctlp ctln tap1 tap0 tr4 tr3 tr2 tr1 tr0 vbn pm pap pan valid validm vdda vddd 0 mikaso_core
XLM pm pmh pmhb vdda vddl 0 ls_up
XLP pap paph paphb vdda vddl 0 ls_up
XLN pan panh panhb vdda vddl 0 ls_up
XLV valid validh validhb vdda vddl 0 ls_up
XLVM validm validmh validmhb vdda vddl 0 ls_up

* The detectors' SR latches start at 0, not from a metastable operating point.
.ic v(pm)=0 v(xc.pmb)={vdd} v(pap)=0 v(xc.papb)={vdd} v(pan)=0 v(xc.panb)={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(fire) v(vdda) v(vddd) v(xc.outp) v(xc.outn) v(xc.tapp) v(xc.tapn) v(validm) v(xc.vu) v(xc.vl) v(xc.xl.p1) v(xc.xl.p2) v(xc.xl.p3) v(xc.xl.p4) v(xc.xl.p5) v(xc.xl.n1) v(xc.xl.n2) v(xc.xl.n3) v(xc.xl.n4) v(xc.xl.n5)

* common-mode delay
alterparam vdiff = 0
reset
tran 0.5n 300n
let h = 0.5*vecmax(v(vddd))
set half_d = "$&h"
let h = 0.5*vecmax(v(vdda))
set half_a = "$&h"
meas tran tf when v(fire)=$half_d rise=1
meas tran tp when v(xc.outp)=$half_a rise=1
meas tran tn when v(xc.outn)=$half_a rise=1
let d = ((tp - tf) + (tn - tf))/2*1e9
set delay_cm = "$&d"

* gain
alterparam vdiff = -1m
reset
tran 0.5n 300n
meas tran tpa when v(xc.outp)=$half_a rise=1
meas tran tna when v(xc.outn)=$half_a rise=1
let d = (tpa - tna)*1e9
set dta = "$&d"
alterparam vdiff = 1m
reset
tran 0.5n 300n
meas tran tpb when v(xc.outp)=$half_a rise=1
meas tran tnb when v(xc.outn)=$half_a rise=1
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
  meas tran tff when v(fire)=$half_d fall=1
  let thr = 0.1*vecmax(v(vdda))
  let last = 0
  foreach nd xc.outp xc.outn xc.tapp xc.tapn validm xc.vu xc.vl xc.xl.p1 xc.xl.p2 xc.xl.p3 xc.xl.p4 xc.xl.p5 xc.xl.n1 xc.xl.n2 xc.xl.n3 xc.xl.n4 xc.xl.n5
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

* ---- figures
echo "delay_cm_ns = $delay_cm"
echo "gain_ns_per_mv = $gain_s"
echo "reset_ns = $reset_s"
.endc
.end
