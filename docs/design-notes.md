# Design notes
### ls_up: bench figures lost in batch mode
Cause: with `run` inside the .control block, `ngspice -b` ran the deck twice and the second pass
printed the `.meas ... param` figures as failed; .meas results are not vectors in batch mode either.
Fix: the shifter benches compute every figure with `.meas` (param lines for sums and maxima) and
keep only `set num_threads=1` in the .control block, so the deck runs once.

### vcdl / steer: the starving-source bias line settled too slowly
Cause: starving sources of 28 um2 (L 1 um) put ~1.2 pF on each of VBPP/VBPN; with ~0.3 uA in the
diode, tau was ~110 ns and 417 ns after a 100 mV control step the pair still read 2.9 mV wrong (ss).
Fix: sources at L 0.5 um (a third of the gate area) plus 100 fF to VDDA; the residue 417 ns after
a 100 mV step is now that of the bench's 100 kOhm control source (0.4 mV), not of the bias line.

### steer: a large control step turned the losing diode off
Cause: at 300 mV the losing side's diode carried ~0.2 nA, its gate drifted ~0.26 V toward VDDA and
took ~360 ns to slew back on the pair current: a 6 mV error at ss 417 ns after the step.
Fix: a ~35 nA floor sink (gate VBN) on each diode; the error after a 300 mV step fell to the
bench source's residue (about 1 mV), for ~10 % of the gain.

### steer: the tail mirror ratio was 47 % high
Cause: the tail used 5 um fingers against the 2 um IBIAS diode; in weak inversion the
narrow-width shift of VT changes the current by tens of percent, and the lines drew 0.3 uW over budget.
Fix: the tail is five fingers of exactly the diode's geometry (2 x 4 um); the floor and replica
devices carry only what their accuracy needs.

### vcdl_stage: 0.3 um starving sources gave half the expected current
Cause: short-channel VT roll-up of the PMOS: at L 0.3 um a micron of width carries only ~1.9x
(tt; 1.6x ss, 2.4x ff) what it carries at L 1 um, not 3.3x; the common-mode delay doubled.
Fix: L 0.5 um (1.5-1.9x over corners) with the width set from the measured ratio.

### pd: metastable latch at the operating point
Cause: the NAND SR latch has no preferred state; the DC solution sat at mid-rail and drew ~0.45 uA
of crowbar current until the first comparison, which inflated the static current of a bench.
Fix: the benches start the three latches at OUT = 0 (.ic); the first comparison sets them anyway.

### trim_cap: one-sided trim steps are not uniform
Cause: the offset follows n.kT/q.ln(C_P/C_N); with the caps on line P only and line N fixed at
code 16, the step at ss runs from 2.3 mV (code 0 to 1) to 0.81 mV (30 to 31), 1.1-1.2 mV at mid
code, for a range of -25.9/+14.3 mV, so "step 0.9-1.0 mV" and "range +-14 mV" cannot both hold. Not fixed in this cut: a complementary
code on line N (N gets 31 - code) makes the step uniform within ~10 % but needs twice the node
capacitance for the same step, which does not fit the 1.2 uW budget with this starving current.
### mc_pd: each comparison spent about 5 s in its operating point
Cause: the up-shifters' cross-coupled pairs behind the detectors' latches made the direct Newton
solve and both gmin-stepping passes fail; source stepping then took about 3000 iterations.
Fix: the bench deck sets `.options noopiter` (dynamic gmin stepping from the start): about 140
iterations and 0.25 s, with the same solution (same answers and line delays).

### dac: top node pulled below VSS at the first step
Cause: the rail NMOS (unit 0.15/0.13) was 2-6x stronger than the rail PMOS, whose gate must also
swing from VDDD down past VDDA - |Vtp| before it conducts; the groups going down dragged the MSB
bottom held up and the top node fell 0.1-0.15 V below its final value (-0.13 V at ss).
Fix: rail PMOS unit 0.6/0.13, rail NMOS unit 0.15/0.5, NMOS turn-on delayed about 0.5 ns.

### dac: a long "up first" delay drove SPLIT 0.5 V above VDDA
Cause: an 8.5 ns turn-on delay of every NMOS rail let the rising groups finish while the falling
ones floated and followed the top node (gain near 1): SPLIT reached 1.33 V at tt.
Fix: match the rail strengths instead and keep only a short delay (0.5 ns MSB, a few ns LSB).

### dac: long-L rail NMOS kicked a rising bottom to -0.15 V
Cause: with L = 2 um the channel charge of the 16-unit NMOS (about 30 fC) went into its bottom
plate as it turned off, taking B9 to -0.15 V and the top node to -0.07 V.
Fix: L = 0.5 um, with the PMOS widened to keep the PMOS at least as strong.

### dac: LSB switch gate charge took SPLIT below VSS at the first step
Cause: when SAMP falls every bottom floats for a moment; the LSB rails opening then (and the
falling gates of scaled PMOS rails, 9.3 um in all) kicked the split network, held only via Cb,
to -0.08 V.
Fix: minimum LSB switches (they weigh 1/32 at the top) and an LSB release delayed about 20 ns
after SAMP falls, once the MSB bottoms have landed.

### dac: ngspice "timestep too small" at ss on the first step
Cause: numerical, at the instant all bottoms float and the rails engage (trouble at node samp).
Fix: `.options rshunt=1e14` in the bench (0.01 pA a node at 1 V, far below the leakage studied).

### dac: top-node droop far above 1/4 LSB at ff 70 C (open)
Cause: at a full-scale input with D = 512 one top node sits near 0.04 V; an lv NMOS whose gate is
at 0 V and whose source is that node leaks 0.4-0.8 nA at ff 70 C almost whatever its W and L, so
the top reset (from VCMR) and eqsw (from the other top) give -6.7 LSB differential over 8.3 us
held (tt -0.23, ss -0.03 LSB). A three-device stack gave only 0.64x of two.
Fix: not found with lv devices on these ports. Candidates: a higher top common mode (VCMR about
0.6 VDDA lifts the low top to about 0.13 V, roughly 10x less leakage), or less top swing.

### core benches: results lost between runs of one ngspice session
Cause: `let` vectors belong to the plot of the run that made them, so after `reset` and a new
`tran` a figure from the previous run no longer exists; `>` inside `let` is a redirection.
Fix: the benches keep figures across runs in `set` variables and compare with `gt`.

### adc bench: the whole converter took about an hour a run
Cause: the first DAC switches had 40 (MSB) and 34 (LSB) devices each, an interlocked
break-before-make decode; with PSP devices the simulator's time goes with the device count, and
the DAC was two thirds of the converter's 1,300 devices. One comparison took 50 s, two frames
about 20 CPU-minutes, and CI would not have fitted its 120 minutes.
Fix: dac_sw and dac_swl keep the rail and TG sizes and the rail ordering (PMOS rails on first,
NMOS rails on late, so no node undershoots) with skewed NAND/NOR gates instead of interlocks: 14
and 12 devices. The DAC's own bench at ss and tt (benches/dac.sp, dev copies) gave the same
node extremes (-0.055 V lowest), faster settling (19.9 ns at ss) and a quarter of the driver
energy; one comparison of the whole top went from 54 s to 22 s.

### adc bench: no operating point with the logic co-simulated
Cause: with d_cosim in the deck, ngspice's operating point failed in gmin and source stepping
(the digital outputs are unknown until the first event).
Fix: the conversion runs start with uic and a reset pulse; the bias and the top nodes settle
during the reset and the first frame, which converts the previous input and is not judged. The
single-comparison decks (trim, mc_pd) keep their operating point.

### adc bench: 'timestep too small' at the IBIAS pin
Cause: the IBIAS diode's gate node had only a current source and 100 MOhm on it, a
high-impedance node with almost no capacitance, kicked through VBN when the lines fire.
Fix: the bench's current source has 1 pF of output and pin capacitance, as a real one does.

### sar_ctrl: the co-simulated logic never reset
Cause: Verilator starts every register at 0; a reset input that is low from time zero has no
falling edge, so the asynchronous reset never ran and the first frame began mid-search.
Fix: the benches give a reset pulse (high, low, high) through an sg13g2 buffer, as a power-on
reset does.

### adc bench: offset searches for the trim range took 18 minutes a corner
Cause: two binary searches of the input (11 comparisons each) on the whole top at 50 s each.
Fix: the range and step come from the lines' skew at TRIM = 0 and 31 over the line gain, which a
4 mV input step measures: three comparisons. It is a linear estimate and the bench says so; the
mc_pd bench searches the flips themselves on the core alone.

### sar_pkg: Icarus rejected the band tables
Cause: the band edges A and B per tap were first unpacked, then packed array parameters in the
package; Icarus 13 supports neither ("sorry: ... array parameters are not supported yet").
Fix: two functions of the tap select (band_a, band_b) hold the table; Verilator, Icarus and
synthesis all read them.

### sar_cosim: vlnggen left its library unnamed
Cause: ngspice's vlnggen names the shared library after a .v source; with only .sv sources it
wrote ".so".
Fix: the adc bench and `make cosim` rename it to sar_cosim.so and fail when it is missing.

### tests/cases/rtl_invalid.txt: two F4 cases that could not happen
Cause: two lines asked for a contradiction (pap = 1 with pm = 0, pan = 0 with pm = 1) at a
comparison where the right pm had the other value, so the bench first forced pm wrong and the
plain binary step then took a wrong answer (one case ended on 256 for code 17).
Fix: pm always stays right in the bench, since the faults are in VALID and the auxiliary
detectors; a case whose comparison has the other pm now fails as "does not apply", and the two
lines were changed to comparisons where the contradiction can occur.

### signoff/pending: rows that would have failed as stale
Cause: the first list had rows for the stretch rows sndr_stretch and comparisons_stretch, which
sign-off reports as notes, not items, and a row for dc_error, which passes on the schematic at
every corner; a pending row under which nothing fails is itself a failure.
Fix: those three are listed under the project's own keys (no colon), with what is missing; the
first CI run was stopped and run again on the corrected list.
