* ---------------------------------------------------------------------------
* supply.sp  pin and rail currents in every supply state
* ---------------------------------------------------------------------------
.include cells/dac_half.sp
.include cells/mikaso_analog.sp

* ---- state parameters
* sa VDDA on, sr VDDD and VDDLS on, sd VDDDAC on, samp tracking, code D, sp input level on,
* ib IBIAS flowing (each 0 or 1; set per run below)
.param sa=1 sr=1 sd=1 samp=1 code=955 sp=1 ib=0
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* ---- supplies
VA vdda 0 {vdd*sa}
VDAC vdddac 0 {vddd*sd}
VLS vddls 0 {vddd*sr}
VD vddd 0 {vddd*sr}

* ---- IBIAS
* A source that is off leaves its 100 MOhm to VSS, not to a rail, so that IBIAS is truly 0.
VIB vib 0 {vdd}
IB vib ibias {100n*ib}
RB ibias 0 100meg
CB ibias 0 1p

* ---- input pins
* Each pin through 1 kOhm from VDDA/2 of the state; sp = 1 with sa = 0 is a front end on its own rail.
VIP vinp_s 0 {vdd*sp/2}
VIN vinn_s 0 {vdd*sp/2}
RIP vinp_s vinp 1k
RIN vinn_s vinn 1k

* ---- logic pins from sg13g2 buffers on VDDD
VSP samp_s 0 {vddd*sr*samp}
XBSP samp samp_s vddd 0 sg13g2_buf_4
XBST sampt samp_s vddd 0 sg13g2_buf_2
VF fire_s 0 0
XBF fire fire_s vddd 0 sg13g2_buf_2
VC9 c9 0 {vddd*sr*bit(code,9)}
VC8 c8 0 {vddd*sr*bit(code,8)}
VC7 c7 0 {vddd*sr*bit(code,7)}
VC6 c6 0 {vddd*sr*bit(code,6)}
VC5 c5 0 {vddd*sr*bit(code,5)}
VC4 c4 0 {vddd*sr*bit(code,4)}
VC3 c3 0 {vddd*sr*bit(code,3)}
VC2 c2 0 {vddd*sr*bit(code,2)}
VC1 c1 0 {vddd*sr*bit(code,1)}
VC0 c0 0 {vddd*sr*bit(code,0)}
XB9 d9 c9 vddd 0 sg13g2_buf_1
XB8 d8 c8 vddd 0 sg13g2_buf_1
XB7 d7 c7 vddd 0 sg13g2_buf_1
XB6 d6 c6 vddd 0 sg13g2_buf_1
XB5 d5 c5 vddd 0 sg13g2_buf_1
XB4 d4 c4 vddd 0 sg13g2_buf_1
XB3 d3 c3 vddd 0 sg13g2_buf_1
XB2 d2 c2 vddd 0 sg13g2_buf_1
XB1 d1 c1 vddd 0 sg13g2_buf_1
XB0 d0 c0 vddd 0 sg13g2_buf_1

* ---- static pins: TRIM 16, TAP 10
VT4 trim4_s 0 {vddd*sr}
RT4 trim4_s trim4 1k
VTL trim_lo 0 0
RT3 trim_lo trim3 1k
RT2 trim_lo trim2 1k
RT1 trim_lo trim1 1k
RT0 trim_lo trim0 1k
VP1 tap1_s 0 {vddd*sr}
RP1 tap1_s tap1 1k
RP0 trim_lo tap0 1k

* ---- analog top and the logic's input inverters
XA vinp vinn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 samp sampt fire trim4 trim3 trim2 trim1 trim0 tap1 tap0
+ ibias pmh paph panh validh validmh vdda vdddac vddls vddd 0 mikaso_analog
XLI0 pmx pmh vddd 0 sg13g2_inv_1
XLI1 papx paph vddd 0 sg13g2_inv_1
XLI2 panx panh vddd 0 sg13g2_inv_1
XLI3 valx validh vddd 0 sg13g2_inv_1
XLI4 valmx validmh vddd 0 sg13g2_inv_1

* The detectors' latches start resolved: at a mid-rail operating point they would draw crowbar
* current that no powered die holds.
.ic v(xa.pm)=0 v(xa.xc.pmb)={vdd*sa} v(xa.pap)=0 v(xa.xc.papb)={vdd*sa} v(xa.pan)=0 v(xa.xc.panb)={vdd*sa}

.options method=gear reltol=1e-4 noinit
.control
set num_threads=1
save i(va) i(vdac) i(vls) i(vd) i(vip) i(vin) v(vdda) v(xa.xdp.vmax) v(xa.xdn.vmax)

* ---- states: sa sr sd samp code sp ib, then 1 where the rows hold the state
* _fe: VDDA down while a front end on its own rail still drives the pins at vdd/2
compose rails_off         values 1 0 0 0 0   1 0 1
compose dac_off_track     values 1 1 0 1 955 1 0 1
compose dac_off_convert   values 1 1 0 0 955 1 0 1
compose vdda_off_track    values 0 1 1 1 955 0 0 1
compose vdda_off_convert  values 0 1 1 0 955 0 0 1
compose vdda_off_track_fe values 0 1 1 1 955 1 0 1
compose vdda_off_conv_fe  values 0 1 1 0 955 1 0 1
compose ibias_rails_off   values 1 0 0 0 0   1 1 0
compose normal_track      values 1 1 1 1 955 1 0 0
compose normal_convert    values 1 1 1 0 955 1 0 0
let pins_max = 0
let vdda_max = 0

foreach st rails_off dac_off_track dac_off_convert vdda_off_track vdda_off_convert vdda_off_track_fe vdda_off_conv_fe ibias_rails_off normal_track normal_convert
  let rv = $st
  let p0 = rv[0]
  let p1 = rv[1]
  let p2 = rv[2]
  let p3 = rv[3]
  let p4 = rv[4]
  let p5 = rv[5]
  let p6 = rv[6]
  alterparam sa = $&p0
  alterparam sr = $&p1
  alterparam sd = $&p2
  alterparam samp = $&p3
  alterparam code = $&p4
  alterparam sp = $&p5
  alterparam ib = $&p6
  reset
  tran 10n 4u

* averages over the second half of the hold, nA drawn from each source
  meas tran ia avg i(va) from=2u to=4u
  meas tran ip avg i(vip) from=2u to=4u
  meas tran in avg i(vin) from=2u to=4u
  meas tran idac avg i(vdac) from=2u to=4u
  meas tran ils avg i(vls) from=2u to=4u
  meas tran idd avg i(vd) from=2u to=4u
  meas tran vmax avg v(xa.xdp.vmax) from=2u to=4u
  let a_na = abs(ia)*1e9
  let p_na = abs(ip)*1e9
  let n_na = abs(in)*1e9
  let dac_na = -idac*1e9
  let ls_na = -ils*1e9
  let dd_na = -idd*1e9
  echo "vdda_na_$st = $&a_na"
  echo "vinp_na_$st = $&p_na"
  echo "vinn_na_$st = $&n_na"
  echo "vdddac_na_$st = $&dac_na"
  echo "vddls_na_$st = $&ls_na"
  echo "vddd_na_$st = $&dd_na"
  echo "vmax_v_$st = $&vmax"
  if rv[7] = 1
    if a_na > const.vdda_max
      let const.vdda_max = a_na
    end
    foreach x p_na n_na
      if $x > const.pins_max
        let const.pins_max = $x
      end
    end
  end
  destroy all
end

* ---- figures
echo "pins_max_na = $&pins_max"
echo "vdda_max_na = $&vdda_max"
.endc
.end
