* mc_shift: up-shifter driven by a phase detector, loaded by a gate
* -----------------------------------------------------------------------------
* mc_shift.sp  up-shifter delay, energy and static current
* -----------------------------------------------------------------------------
* The detector's cells are included here because the core's layout is one flat cell.
.include cells/pd.sp
.options method=gear reltol=1e-4

* supplies
* The driver, the shifter's two rails and the load have separate sources, so the shifter's own
* charge is measured alone.
Vdrv vdrv 0 {vdd}
Vla vla 0 {vdd}
Vld vld 0 {vddd}
Vlo vlo 0 {vddd}

* detector inputs, 1 ns edges through 1 kOhm
* Cycle 1 (B before A) sets OUT = 0 from reset, cycle 2 (A first) makes it rise and cycle 3 makes
* it fall.
Vsa sa 0 PWL(0 0 25n 0 26n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 405n 0 406n {vdd} 500n {vdd} 501n 0)
Vsb sb 0 PWL(0 0 20n 0 21n {vdd} 100n {vdd} 101n 0 205n 0 206n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
Rsa sa a 1k
Rsb sb b 1k

* detector, shifter, load
Xpd a b in inb valid vdrv 0 pd
Cw_valid valid 0 3f  $ wire and valid3 input
Xls in out outb vla vld 0 ls_up
Cw_in in 0 1f  $ wire, detector to shifter
Cw_out out 0 2f  $ wire, shifter to logic
Xload y out vlo 0 sg13g2_inv_1
Cy y 0 2f  $ load fan-out estimate

* delays, currents, energies
.tran 0.05n 600n
.meas tran rise_s trig v(in) val={vdd/2} rise=1 td=150n targ v(out) val={vddd/2} rise=1 td=150n
.meas tran fall_s trig v(in) val={vdd/2} fall=1 td=350n targ v(out) val={vddd/2} fall=1 td=350n
.meas tran ihi_d avg i(vld) from=320n to=390n
.meas tran ihi_a avg i(vla) from=320n to=390n
.meas tran ilo_d avg i(vld) from=520n to=590n
.meas tran ilo_a avg i(vla) from=520n to=590n
.meas tran qr_d integ i(vld) from=195n to=395n
.meas tran qr_a integ i(vla) from=195n to=395n
.meas tran qf_d integ i(vld) from=395n to=595n
.meas tran qf_a integ i(vla) from=395n to=595n
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran delay_ns param='max(rise_ns,fall_ns)'
* energy a toggle from the shifter's two rails, less its leakage over the 200 ns window
.meas tran erise_fj param='-1e15*((qr_d-ihi_d*200n)*vddd+(qr_a-ihi_a*200n)*vdd)'
.meas tran efall_fj param='-1e15*((qf_d-ilo_d*200n)*vddd+(qf_a-ilo_a*200n)*vdd)'
* static current of the shifter (both rails) with OUT high and with OUT low
.meas tran istat_outhigh_na param='-1e9*(ihi_d+ihi_a)'
.meas tran istat_outlow_na param='-1e9*(ilo_d+ilo_a)'

.control
set num_threads=1
.endc
.end
