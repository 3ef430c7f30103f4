* dac: the DAC halves loaded by the idle core
* -----------------------------------------------------------------------------
* dac.sp  DAC settling, range, transfer, droop and energy
* -----------------------------------------------------------------------------
* signoff supplies the leaf cells only, so the deck includes dac_half itself.
.include cells/dac_half.sp

* ---- parameters
* 1.2 MHz clock, 12 cycles a frame: sample, ten codes, spare
.param tc=833.333n
* input as a fraction of 2*VDDA about VDDA/2, and each cycle's code (set per run)
.param vin=0.18
.param c1=512 c2=768 c3=640 c4=704 c5=672 c6=688 c7=696 c8=700 c9=698 c10=697 c11=696
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* ---- supplies: DAC reference, DAC drivers, logic buffers, bias block and line pair
* The bias block and line pair have their own VDDA source, so the DAC's energy is its own.
VA vdda 0 {vdd}
VD vdddac 0 {vddd}
VL vddl 0 {vddd}
VC vddc 0 {vdd}

* ---- input: ideal source through 1 kOhm
VIP vinp_s 0 {vdd/2 + vin*vdd}
VIN vinn_s 0 {vdd/2 - vin*vdd}
RIP vinp_s vinp 1k
RIN vinn_s vinn 1k

* ---- bias block: VCMR for the top resets, VBN for the line pair
* 100 nA with 100 MOhm and 1 pF, as in the adc bench
IB vddc vbn 100n
RB vddc vbn 100meg
CB vbn 0 1p
XB vbn vcmr vddc 0 bias

* ---- SAMP and SAMPT from sg13g2 buffers
* SAMPT falls mid-cycle 0, SAMP at its end, both rise at the frame start
VSP samp_s 0 pwl(0 {vddd} {tc-0.5n} {vddd} {tc+0.5n} 0 {12*tc-1n} 0 {12*tc} {vddd}) r=0
VST sampt_s 0 pwl(0 {vddd} {tc/2-0.5n} {vddd} {tc/2+0.5n} 0 {12*tc-1n} 0 {12*tc} {vddd}) r=0
XBSP samp samp_s vddl 0 sg13g2_buf_4
XBST sampt sampt_s vddl 0 sg13g2_buf_2

* ---- code bits, changing at each rising edge
* Cycle 0 holds the spare cycle's code. Half P takes D through buffers, half N ~D through inverters.
VC9 c9 0 pwl(0 {vddd*bit(c11,9)} {tc-0.5n} {vddd*bit(c11,9)} {1*tc+0.5n} {vddd*bit(c1,9)} {2*tc-0.5n} {vddd*bit(c1,9)} {2*tc+0.5n} {vddd*bit(c2,9)} {3*tc-0.5n} {vddd*bit(c2,9)} {3*tc+0.5n} {vddd*bit(c3,9)} {4*tc-0.5n} {vddd*bit(c3,9)} {4*tc+0.5n} {vddd*bit(c4,9)} {5*tc-0.5n} {vddd*bit(c4,9)} {5*tc+0.5n} {vddd*bit(c5,9)} {6*tc-0.5n} {vddd*bit(c5,9)} {6*tc+0.5n} {vddd*bit(c6,9)} {7*tc-0.5n} {vddd*bit(c6,9)} {7*tc+0.5n} {vddd*bit(c7,9)} {8*tc-0.5n} {vddd*bit(c7,9)} {8*tc+0.5n} {vddd*bit(c8,9)} {9*tc-0.5n} {vddd*bit(c8,9)} {9*tc+0.5n} {vddd*bit(c9,9)} {10*tc-0.5n} {vddd*bit(c9,9)} {10*tc+0.5n} {vddd*bit(c10,9)} {11*tc-0.5n} {vddd*bit(c10,9)} {11*tc+0.5n} {vddd*bit(c11,9)} {12*tc} {vddd*bit(c11,9)}) r=0
XBP9 dp9 c9 vddl 0 sg13g2_buf_1
XBN9 dn9 c9 vddl 0 sg13g2_inv_1
VC8 c8 0 pwl(0 {vddd*bit(c11,8)} {tc-0.5n} {vddd*bit(c11,8)} {1*tc+0.5n} {vddd*bit(c1,8)} {2*tc-0.5n} {vddd*bit(c1,8)} {2*tc+0.5n} {vddd*bit(c2,8)} {3*tc-0.5n} {vddd*bit(c2,8)} {3*tc+0.5n} {vddd*bit(c3,8)} {4*tc-0.5n} {vddd*bit(c3,8)} {4*tc+0.5n} {vddd*bit(c4,8)} {5*tc-0.5n} {vddd*bit(c4,8)} {5*tc+0.5n} {vddd*bit(c5,8)} {6*tc-0.5n} {vddd*bit(c5,8)} {6*tc+0.5n} {vddd*bit(c6,8)} {7*tc-0.5n} {vddd*bit(c6,8)} {7*tc+0.5n} {vddd*bit(c7,8)} {8*tc-0.5n} {vddd*bit(c7,8)} {8*tc+0.5n} {vddd*bit(c8,8)} {9*tc-0.5n} {vddd*bit(c8,8)} {9*tc+0.5n} {vddd*bit(c9,8)} {10*tc-0.5n} {vddd*bit(c9,8)} {10*tc+0.5n} {vddd*bit(c10,8)} {11*tc-0.5n} {vddd*bit(c10,8)} {11*tc+0.5n} {vddd*bit(c11,8)} {12*tc} {vddd*bit(c11,8)}) r=0
XBP8 dp8 c8 vddl 0 sg13g2_buf_1
XBN8 dn8 c8 vddl 0 sg13g2_inv_1
VC7 c7 0 pwl(0 {vddd*bit(c11,7)} {tc-0.5n} {vddd*bit(c11,7)} {1*tc+0.5n} {vddd*bit(c1,7)} {2*tc-0.5n} {vddd*bit(c1,7)} {2*tc+0.5n} {vddd*bit(c2,7)} {3*tc-0.5n} {vddd*bit(c2,7)} {3*tc+0.5n} {vddd*bit(c3,7)} {4*tc-0.5n} {vddd*bit(c3,7)} {4*tc+0.5n} {vddd*bit(c4,7)} {5*tc-0.5n} {vddd*bit(c4,7)} {5*tc+0.5n} {vddd*bit(c5,7)} {6*tc-0.5n} {vddd*bit(c5,7)} {6*tc+0.5n} {vddd*bit(c6,7)} {7*tc-0.5n} {vddd*bit(c6,7)} {7*tc+0.5n} {vddd*bit(c7,7)} {8*tc-0.5n} {vddd*bit(c7,7)} {8*tc+0.5n} {vddd*bit(c8,7)} {9*tc-0.5n} {vddd*bit(c8,7)} {9*tc+0.5n} {vddd*bit(c9,7)} {10*tc-0.5n} {vddd*bit(c9,7)} {10*tc+0.5n} {vddd*bit(c10,7)} {11*tc-0.5n} {vddd*bit(c10,7)} {11*tc+0.5n} {vddd*bit(c11,7)} {12*tc} {vddd*bit(c11,7)}) r=0
XBP7 dp7 c7 vddl 0 sg13g2_buf_1
XBN7 dn7 c7 vddl 0 sg13g2_inv_1
VC6 c6 0 pwl(0 {vddd*bit(c11,6)} {tc-0.5n} {vddd*bit(c11,6)} {1*tc+0.5n} {vddd*bit(c1,6)} {2*tc-0.5n} {vddd*bit(c1,6)} {2*tc+0.5n} {vddd*bit(c2,6)} {3*tc-0.5n} {vddd*bit(c2,6)} {3*tc+0.5n} {vddd*bit(c3,6)} {4*tc-0.5n} {vddd*bit(c3,6)} {4*tc+0.5n} {vddd*bit(c4,6)} {5*tc-0.5n} {vddd*bit(c4,6)} {5*tc+0.5n} {vddd*bit(c5,6)} {6*tc-0.5n} {vddd*bit(c5,6)} {6*tc+0.5n} {vddd*bit(c6,6)} {7*tc-0.5n} {vddd*bit(c6,6)} {7*tc+0.5n} {vddd*bit(c7,6)} {8*tc-0.5n} {vddd*bit(c7,6)} {8*tc+0.5n} {vddd*bit(c8,6)} {9*tc-0.5n} {vddd*bit(c8,6)} {9*tc+0.5n} {vddd*bit(c9,6)} {10*tc-0.5n} {vddd*bit(c9,6)} {10*tc+0.5n} {vddd*bit(c10,6)} {11*tc-0.5n} {vddd*bit(c10,6)} {11*tc+0.5n} {vddd*bit(c11,6)} {12*tc} {vddd*bit(c11,6)}) r=0
XBP6 dp6 c6 vddl 0 sg13g2_buf_1
XBN6 dn6 c6 vddl 0 sg13g2_inv_1
VC5 c5 0 pwl(0 {vddd*bit(c11,5)} {tc-0.5n} {vddd*bit(c11,5)} {1*tc+0.5n} {vddd*bit(c1,5)} {2*tc-0.5n} {vddd*bit(c1,5)} {2*tc+0.5n} {vddd*bit(c2,5)} {3*tc-0.5n} {vddd*bit(c2,5)} {3*tc+0.5n} {vddd*bit(c3,5)} {4*tc-0.5n} {vddd*bit(c3,5)} {4*tc+0.5n} {vddd*bit(c4,5)} {5*tc-0.5n} {vddd*bit(c4,5)} {5*tc+0.5n} {vddd*bit(c5,5)} {6*tc-0.5n} {vddd*bit(c5,5)} {6*tc+0.5n} {vddd*bit(c6,5)} {7*tc-0.5n} {vddd*bit(c6,5)} {7*tc+0.5n} {vddd*bit(c7,5)} {8*tc-0.5n} {vddd*bit(c7,5)} {8*tc+0.5n} {vddd*bit(c8,5)} {9*tc-0.5n} {vddd*bit(c8,5)} {9*tc+0.5n} {vddd*bit(c9,5)} {10*tc-0.5n} {vddd*bit(c9,5)} {10*tc+0.5n} {vddd*bit(c10,5)} {11*tc-0.5n} {vddd*bit(c10,5)} {11*tc+0.5n} {vddd*bit(c11,5)} {12*tc} {vddd*bit(c11,5)}) r=0
XBP5 dp5 c5 vddl 0 sg13g2_buf_1
XBN5 dn5 c5 vddl 0 sg13g2_inv_1
VC4 c4 0 pwl(0 {vddd*bit(c11,4)} {tc-0.5n} {vddd*bit(c11,4)} {1*tc+0.5n} {vddd*bit(c1,4)} {2*tc-0.5n} {vddd*bit(c1,4)} {2*tc+0.5n} {vddd*bit(c2,4)} {3*tc-0.5n} {vddd*bit(c2,4)} {3*tc+0.5n} {vddd*bit(c3,4)} {4*tc-0.5n} {vddd*bit(c3,4)} {4*tc+0.5n} {vddd*bit(c4,4)} {5*tc-0.5n} {vddd*bit(c4,4)} {5*tc+0.5n} {vddd*bit(c5,4)} {6*tc-0.5n} {vddd*bit(c5,4)} {6*tc+0.5n} {vddd*bit(c6,4)} {7*tc-0.5n} {vddd*bit(c6,4)} {7*tc+0.5n} {vddd*bit(c7,4)} {8*tc-0.5n} {vddd*bit(c7,4)} {8*tc+0.5n} {vddd*bit(c8,4)} {9*tc-0.5n} {vddd*bit(c8,4)} {9*tc+0.5n} {vddd*bit(c9,4)} {10*tc-0.5n} {vddd*bit(c9,4)} {10*tc+0.5n} {vddd*bit(c10,4)} {11*tc-0.5n} {vddd*bit(c10,4)} {11*tc+0.5n} {vddd*bit(c11,4)} {12*tc} {vddd*bit(c11,4)}) r=0
XBP4 dp4 c4 vddl 0 sg13g2_buf_1
XBN4 dn4 c4 vddl 0 sg13g2_inv_1
VC3 c3 0 pwl(0 {vddd*bit(c11,3)} {tc-0.5n} {vddd*bit(c11,3)} {1*tc+0.5n} {vddd*bit(c1,3)} {2*tc-0.5n} {vddd*bit(c1,3)} {2*tc+0.5n} {vddd*bit(c2,3)} {3*tc-0.5n} {vddd*bit(c2,3)} {3*tc+0.5n} {vddd*bit(c3,3)} {4*tc-0.5n} {vddd*bit(c3,3)} {4*tc+0.5n} {vddd*bit(c4,3)} {5*tc-0.5n} {vddd*bit(c4,3)} {5*tc+0.5n} {vddd*bit(c5,3)} {6*tc-0.5n} {vddd*bit(c5,3)} {6*tc+0.5n} {vddd*bit(c6,3)} {7*tc-0.5n} {vddd*bit(c6,3)} {7*tc+0.5n} {vddd*bit(c7,3)} {8*tc-0.5n} {vddd*bit(c7,3)} {8*tc+0.5n} {vddd*bit(c8,3)} {9*tc-0.5n} {vddd*bit(c8,3)} {9*tc+0.5n} {vddd*bit(c9,3)} {10*tc-0.5n} {vddd*bit(c9,3)} {10*tc+0.5n} {vddd*bit(c10,3)} {11*tc-0.5n} {vddd*bit(c10,3)} {11*tc+0.5n} {vddd*bit(c11,3)} {12*tc} {vddd*bit(c11,3)}) r=0
XBP3 dp3 c3 vddl 0 sg13g2_buf_1
XBN3 dn3 c3 vddl 0 sg13g2_inv_1
VC2 c2 0 pwl(0 {vddd*bit(c11,2)} {tc-0.5n} {vddd*bit(c11,2)} {1*tc+0.5n} {vddd*bit(c1,2)} {2*tc-0.5n} {vddd*bit(c1,2)} {2*tc+0.5n} {vddd*bit(c2,2)} {3*tc-0.5n} {vddd*bit(c2,2)} {3*tc+0.5n} {vddd*bit(c3,2)} {4*tc-0.5n} {vddd*bit(c3,2)} {4*tc+0.5n} {vddd*bit(c4,2)} {5*tc-0.5n} {vddd*bit(c4,2)} {5*tc+0.5n} {vddd*bit(c5,2)} {6*tc-0.5n} {vddd*bit(c5,2)} {6*tc+0.5n} {vddd*bit(c6,2)} {7*tc-0.5n} {vddd*bit(c6,2)} {7*tc+0.5n} {vddd*bit(c7,2)} {8*tc-0.5n} {vddd*bit(c7,2)} {8*tc+0.5n} {vddd*bit(c8,2)} {9*tc-0.5n} {vddd*bit(c8,2)} {9*tc+0.5n} {vddd*bit(c9,2)} {10*tc-0.5n} {vddd*bit(c9,2)} {10*tc+0.5n} {vddd*bit(c10,2)} {11*tc-0.5n} {vddd*bit(c10,2)} {11*tc+0.5n} {vddd*bit(c11,2)} {12*tc} {vddd*bit(c11,2)}) r=0
XBP2 dp2 c2 vddl 0 sg13g2_buf_1
XBN2 dn2 c2 vddl 0 sg13g2_inv_1
VC1 c1 0 pwl(0 {vddd*bit(c11,1)} {tc-0.5n} {vddd*bit(c11,1)} {1*tc+0.5n} {vddd*bit(c1,1)} {2*tc-0.5n} {vddd*bit(c1,1)} {2*tc+0.5n} {vddd*bit(c2,1)} {3*tc-0.5n} {vddd*bit(c2,1)} {3*tc+0.5n} {vddd*bit(c3,1)} {4*tc-0.5n} {vddd*bit(c3,1)} {4*tc+0.5n} {vddd*bit(c4,1)} {5*tc-0.5n} {vddd*bit(c4,1)} {5*tc+0.5n} {vddd*bit(c5,1)} {6*tc-0.5n} {vddd*bit(c5,1)} {6*tc+0.5n} {vddd*bit(c6,1)} {7*tc-0.5n} {vddd*bit(c6,1)} {7*tc+0.5n} {vddd*bit(c7,1)} {8*tc-0.5n} {vddd*bit(c7,1)} {8*tc+0.5n} {vddd*bit(c8,1)} {9*tc-0.5n} {vddd*bit(c8,1)} {9*tc+0.5n} {vddd*bit(c9,1)} {10*tc-0.5n} {vddd*bit(c9,1)} {10*tc+0.5n} {vddd*bit(c10,1)} {11*tc-0.5n} {vddd*bit(c10,1)} {11*tc+0.5n} {vddd*bit(c11,1)} {12*tc} {vddd*bit(c11,1)}) r=0
XBP1 dp1 c1 vddl 0 sg13g2_buf_1
XBN1 dn1 c1 vddl 0 sg13g2_inv_1
VC0 c0 0 pwl(0 {vddd*bit(c11,0)} {tc-0.5n} {vddd*bit(c11,0)} {1*tc+0.5n} {vddd*bit(c1,0)} {2*tc-0.5n} {vddd*bit(c1,0)} {2*tc+0.5n} {vddd*bit(c2,0)} {3*tc-0.5n} {vddd*bit(c2,0)} {3*tc+0.5n} {vddd*bit(c3,0)} {4*tc-0.5n} {vddd*bit(c3,0)} {4*tc+0.5n} {vddd*bit(c4,0)} {5*tc-0.5n} {vddd*bit(c4,0)} {5*tc+0.5n} {vddd*bit(c5,0)} {6*tc-0.5n} {vddd*bit(c5,0)} {6*tc+0.5n} {vddd*bit(c6,0)} {7*tc-0.5n} {vddd*bit(c6,0)} {7*tc+0.5n} {vddd*bit(c7,0)} {8*tc-0.5n} {vddd*bit(c7,0)} {8*tc+0.5n} {vddd*bit(c8,0)} {9*tc-0.5n} {vddd*bit(c8,0)} {9*tc+0.5n} {vddd*bit(c9,0)} {10*tc-0.5n} {vddd*bit(c9,0)} {10*tc+0.5n} {vddd*bit(c10,0)} {11*tc-0.5n} {vddd*bit(c10,0)} {11*tc+0.5n} {vddd*bit(c11,0)} {12*tc} {vddd*bit(c11,0)}) r=0
XBP0 dp0 c0 vddl 0 sg13g2_buf_1
XBN0 dn0 c0 vddl 0 sg13g2_inv_1

* ---- the two halves and the equaliser
XHP topp splitp vinp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 samp sampt vcmr vdda vdddac 0 dac_half
XHN topn splitn vinn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 samp sampt vcmr vdda vdddac 0 dac_half
XEQ topp topn sampt vdddac 0 eqsw

* ---- top-node load: the core's line pair inputs, idle
* TOPN drives CTLP and TOPP drives CTLN (design review F1). FIRE stays low, so the detectors'
* outputs are static and left unloaded.
VF fire_s 0 0
XBF fire fire_s vddl 0 sg13g2_buf_2

* TRIM 16 and TAP 10 through 1 kOhm
VT4 trim4_s 0 {vddd}
RT4 trim4_s trim4 1k
VT0 trim_lo 0 0
RT0 trim_lo trim0 1k
RT1 trim_lo trim1 1k
RT2 trim_lo trim2 1k
RT3 trim_lo trim3 1k
VP1 tap1_s 0 {vddd}
RP1 tap1_s tap1 1k
RP0 trim_lo tap0 1k

* core and mikaso_analog's wire estimates
XC fire topn topp tap1 tap0 trim4 trim3 trim2 trim1 trim0 vbn pm pap pan valid validm vddc vddl 0 mikaso_core
Cw_ctl_p topp 0 5f
Cw_ctl_n topn 0 5f

* rshunt (0.01 pA a node at 1 V) lets ngspice through the first step at ss ("timestep too small").
.options method=gear reltol=1e-4 rshunt=1e14

.control
set num_threads=1
save v(topp) v(topn) v(splitp) v(splitn) v(vdda) v(vdddac) v(vddc) v(vcmr) v(xhp.vmax) v(xhn.vmax) i(va) i(vd) i(vc)
let tc = 833.333e-9

* ---- runs: input, frames, role, codes of cycles 1..11
* roles: 1 mid-scale steps (k, zero crossing, MSB and all-bit toggles), 2 a binary search
* (settling, range), 3 codes 512, 1023, 0 at full scale (range), 4 code 512 held at full scale
* (droop), 5 a whole conversion of input +0.18 (energy)
compose run1 values 0     1 1 512 511 768 256 513 510 511 512 480 544 512
compose run2 values 0.47  1 2 512 768 896 960 992 1008 1000 996 994 993 993
compose run3 values -0.47 1 2 512 256 128 64 32 16 24 28 30 31 30
compose run4 values 0.47  1 3 512 1023 0 0 0 0 0 0 0 0 0
compose run5 values -0.47 1 3 512 0 1023 1023 1023 1023 1023 1023 1023 1023 1023
compose run6 values 0.47  1 4 512 512 512 512 512 512 512 512 512 512 512
compose run7 values 0.18  1 5 512 768 640 704 672 688 696 700 698 697 696

* ---- results
let rs_lo = 10
let rs_hi = -10
let rc_lo = 10
let rm_lo = 10
let rm_hi = -10
let rc_hi = -10
let err300 = 0
let tset = 0
let resid = 0
let kdac = 0
let ysp = 0
let ysn = 0
let y512 = 0
let y511 = 0
let y768 = 0
let y256 = 0
let zc512 = 0
let lsbv = 0
let droop_topp = 0
let droop_topn = 0
let droop_diff = 0
let ea = 0
let ed = 0
let ec = 0
let vmax_drop = 0

* ---- each run
foreach rn run1 run2 run3 run4 run5 run6 run7
  let rv = $rn
  let vin = rv[0]
  let role = rv[2]
  alterparam vin = $&vin
  let n = 1
  while n <= 11
    let cv = rv[n+2]
    alterparam c$&n = $&cv
    let n = n + 1
  end
  reset

* Every run stops 2 ns before the next frame's reset edge, because ngspice stalled on that edge at ff.
  let tstop = 12*tc*rv[1] - 2e-9
  tran 5n $&tstop 0 5n
  let yd = v(topn) - v(topp)
  let va = v(vdda)[0]
  let lsb = 2*va/1024
  let thr = lsb/4
  let vdiff = 2*const.vin*va

* range of the four DAC nodes, sampling instant to the next reset
  let ta = tc/2 + 2e-9
  let tb = 12*tc - 2e-9
  foreach node topp topn splitp splitn
    meas tran lo min v($node) from=$&ta to=$&tb
    meas tran hi max v($node) from=$&ta to=$&tb
    if const.role = 3
      if lo < const.rc_lo
        let const.rc_lo = lo
      end
      if hi - va > const.rc_hi
        let const.rc_hi = hi - va
      end
    end
    if const.role = 1
      if lo < const.rm_lo
        let const.rm_lo = lo
      end
      if hi - va > const.rm_hi
        let const.rm_hi = hi - va
      end
    end
    if const.role = 2 | const.role = 4
      if lo < const.rs_lo
        let const.rs_lo = lo
      end
      if hi - va > const.rs_hi
        let const.rs_hi = hi - va
      end
    end
  end

* VMAX, largest drop below the drivers' rail
  foreach node xhp.vmax xhn.vmax
    meas tran vmlo min v($node) from=2e-9 to=$&tstop
    let drop = v(vdddac)[0] - vmlo
    if drop > const.vmax_drop
      let const.vmax_drop = drop
    end
  end

* settling of every step (error after 300 ns, last time above 1/4 LSB) and transfer points
  if const.role < 3
    let n = 1
    while n <= 11
      let te = n*tc
      let t0 = te + 300e-9
      let t1 = te + 830e-9
      foreach sig yd v(topp) v(topn)
        meas tran fin find $sig at=$&t1
        meas tran hi max $sig from=$&t0 to=$&t1
        meas tran lo min $sig from=$&t0 to=$&t1
        let e = abs(hi - fin)
        if abs(lo - fin) > e
          let e = abs(lo - fin)
        end
        if e/lsb > const.err300
          let const.err300 = e/lsb
        end
        let eb = abs($sig - fin)
        meas tran emax max eb from=$&te to=$&t1
        if emax > thr
          meas tran ts when eb=$&thr fall=last from=$&te to=$&t1
          if ts - te > const.tset
            let const.tset = ts - te
          end
        end
      end
      meas tran y find yd at=$&t1
      let x = vdiff - (2*const.rv[n+2] - 1023)*va/1024
      if const.role = 1
        if n = 1
          let const.y512 = y
        end
        if n = 2
          let const.y511 = y
        end
        if n = 3
          let const.y768 = y
        end
        if n = 4
          let const.y256 = y
          let const.kdac = (const.y256 - const.y768)/va
          let const.zc512 = -const.y512/(const.kdac*lsb)
          let const.lsbv = lsb
        end
      end
      if const.role = 2
        if n = 1
          if vdiff > 0
            let const.ysp = y
          else
            let const.ysn = y
          end
        end
      end
      if const.kdac > 0
        let r = abs(y/const.kdac - x)/lsb
        if r > const.resid
          let const.resid = r
        end
      end
      let n = n + 1
    end
  end

* droop over 10 cycles of a held code, from 417 ns after the step
* The figure is in LSB at the top nodes (divide by k for the input). Role 4 holds D = 512 at a
* +0.47 input, the steering pair's largest imbalance, where its conducting gate leaks most.
  if const.role = 4
    let ta = tc + 417e-9
    let tb = ta + 10*tc
    meas tran pa find v(topp) at=$&ta
    meas tran pb find v(topp) at=$&tb
    meas tran na find v(topn) at=$&ta
    meas tran nb find v(topn) at=$&tb
    meas tran da find yd at=$&ta
    meas tran db find yd at=$&tb
    let const.droop_topp = (pb - pa)/lsb
    let const.droop_topn = (nb - na)/lsb
    let const.droop_diff = (db - da)/lsb
  end

* energy of one whole frame, 10 us
* The run starts from the tracking state, as a frame does. The drivers' toggles as SAMP rises at
* the next frame start, when the TGs sample VIN again, are left out.
  if const.role = 5
    let pa = -v(vdda)*i(va)
    let pd = -v(vdddac)*i(vd)
    let pc = -v(vddc)*i(vc)
    let ta = 0
    let tb = 12*tc - 2e-9
    meas tran ea integ pa from=$&ta to=$&tb
    meas tran ed integ pd from=$&ta to=$&tb
    meas tran ec integ pc from=$&ta to=$&tb
    let const.ea = ea
    let const.ed = ed
    let const.ec = ec
  end
  destroy all
end

* ---- figures
let lsb_mv = lsbv*1000
echo "lsb_mv = $&lsb_mv"
echo "settle_err_300ns_lsb = $&err300"
let tset_ns = tset*1e9
echo "settle_time_quarter_lsb_ns = $&tset_ns"
echo "node_min_search_v = $&rs_lo"
echo "node_max_search_minus_vdda_v = $&rs_hi"
echo "node_min_codes_0_512_1023_v = $&rc_lo"
echo "node_min_midscale_steps_v = $&rm_lo"
echo "node_max_midscale_steps_minus_vdda_v = $&rm_hi"
echo "node_max_codes_0_512_1023_minus_vdda_v = $&rc_hi"
echo "k_transfer = $&kdac"
echo "zero_crossing_d512_lsb = $&zc512"
let y511_mv = y511*1000
let y512_mv = y512*1000
let yp_mv = ysp*1000
let yn_mv = ysn*1000
echo "topn_minus_topp_in0_d511_mv = $&y511_mv"
echo "topn_minus_topp_in0_d512_mv = $&y512_mv"
echo "topn_minus_topp_inp47_d512_mv = $&yp_mv"
echo "topn_minus_topp_inn47_d512_mv = $&yn_mv"
let f1 = (y511 gt 0) * (ysp gt 0) * (ysn lt 0)
echo "sign_f1_ok = $&f1"
echo "transfer_resid_max_lsb = $&resid"
echo "droop_topp_lsb = $&droop_topp"
echo "droop_topn_lsb = $&droop_topn"
echo "droop_diff_lsb = $&droop_diff"
let ea_pj = ea*1e12
let ed_pj = ed*1e12
let ec_pj = ec*1e12
let p_uw = (ea + ed)/(12*tc)*1e6
echo "energy_vdda_pj = $&ea_pj"
echo "energy_vddd_drivers_pj = $&ed_pj"
echo "energy_bias_and_lines_pj = $&ec_pj"
echo "power_dac_uw = $&p_uw"
let vmax_drop_mv = vmax_drop*1000
echo "vmax_drop_mv = $&vmax_drop_mv"
.endc
.end
