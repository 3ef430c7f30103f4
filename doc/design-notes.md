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

### trim: a fixed half-step skew on line N cannot centre the residual (review R1)
Cause: the search returns the highest code whose flip lies at or below the trim condition, so the
trimmed flip lands 0 to 1 step below it. A fixed skew on line N is present during the search too,
and the search absorbs it: the residual stays uniform over one step below the target, whatever
the skew. The review's other option, a finer step, is the fix.
Fix: see the next note.

### trim: the trimmed offset used up to 1.35 mV of the +-2 mV limit (review R1, F8)
Cause: the 5-bit field loaded all five of line P's starved nodes, so one code was about 6 % of the
line's base capacitance; a load trim follows n.kT/q.ln(C_P/C_N), so the step was 2.3 mV at code 0
and 1.1-1.2 mV at mid code (ss), and the residual reached a step.
Fix: the field loads two of the five nodes (after stages 4 and 8), line N's identical arrays sit at
code 13 on the same nodes (the middle of the range on the log law), the fixed node load grew from
3.6 to 4.0 um of MIM and the starving sources narrowed from 22 to 16 um, which brings the
common-mode delay back into 40-150 ns. First cut of two trimmed nodes with the old fixed load: the
delay fell to 78 ns at ss and the step at code 0 was 1.07-1.16 mV. With 4.4 um loads the step at
code 0 was 0.76 mV and the range about 17.5 mV (ss, two samples, `MIKASO_TRIM_SWEEP=1 signoff sim
signoff/mikaso.toml mc_pd --corner ss_0v75_0c --samples 2`, schematic), short of +-4 sigma; with
4.2 um, 30 of the 40 samples gave an untrimmed sigma of 2.53 mV and one sample (+9.25 mV) needed
code 0, the end of the range. 4.0 um is the final size: a step of about 0.86 mV at code 0 against
a range of about +-10 mV.

### mc_pd: 45 comparisons and about 6 minutes a sample (review R8)
Cause: each flip was a plain bisection from a 25.6 mV bracket to 0.1 mV, and every transient ran
with a 1 ns largest step, so the 300 ns between the detectors' decision and the capture cost as
much as the race itself (766 time points, 4.4 s of device evaluation a comparison; KLU saved 8 %,
the matrix factor being 4 % of the time).
Fix: a secant search on the lines' skew (measured in every run) and one 0.1 mV bracket from its
last run; runs of the trim search are reused as starting points: about 23 comparisons a sample.
A largest step of 10 ns cut a comparison from 4.8 to 3.3 s but stopped 3 of 26 samples with
'timestep too small' (next notes), and 2 ns, which ran them through, moved one sample's flips by up
to 0.16 mV from 1 ns (1 ns and 0.5 ns agree within 0.04 mV): the step stays at 1 ns, and a run that
stops is run again at 0.5 ns, with a note in the log.

### bias: one mc_pd sample in five stopped with 'timestep too small' at the IBIAS pin
Cause: the pin reached VBN through a 1 kOhm rppd, which the kit models as an r3_cmc resistor with a
thermal node; with steps of up to 10 ns the solver lost that node when FIRE's edges kicked VBN
(6 of 30 samples at ss), and the resistor's model took about 40 % of each comparison's time. It
filtered nothing (1 kOhm against 150 fF).
Fix: the pin is VBN itself (bias has one port fewer); the same samples then ran through, in 132 s
instead of 232 s on the loaded machine.

### vcdl_stage: the drawn lines were 50 % slower than the schematic
Cause: the first drawn core added 13-40 fF of wiring to each starved node (the Metal4 routes from
each stage to its tap-mux column, the trim arrays' plates), on top of the 25 fF fixed MIM that the
schematic had sized alone: 199 ns common-mode delay at ss (budget 150), and the trim, whose step
is one code's capacitance over the line's, reached only about a third of its range (0.4 mV a code).
Fix: the fixed MIM is gone; the drawn wiring is the stage's load. Extracted: 126 ns at ss, 77 ns at
tt, 48 ns at ff (`signoff sim signoff/mikaso.toml vcdl --corner C`), reset 12 ns at ss.

### trim_cap: the drawn trim stepped 0.5 to 1.9 mV (bottom-plate switches)
Cause: an open bit's bottom plate floated on its own drawn wiring, 1.6-3.6 fF a bit, about the
size of one 2 fF unit, with 1.7 fF between neighbouring bits' plates; bit 0 kept about half of its
capacitance when open and bit 3 more than its share, so the extracted steps at ss ran 1.13, 1.25,
0.80, 1.61, 0.67, 0.67, 0.53, 1.86 mV over codes 0-8 (`MIKASO_TRIM_SWEEP=1 signoff sim
signoff/mikaso.toml mc_pd --corner ss_0v75_0c --samples 2`, extracted).
Fix: switches at the top plates: every bottom plate at VSS, each bit's top plates on their own net,
an NMOS from the node to that net; an open bit leaves the node only the switch's junction.

### drift: the line delay did not follow `option temp`
Cause: `reset` rebuilds the circuit with the deck's `.temp`, so an `option temp=T` given before it
was lost (the delay stayed 80.80 ns).
Fix: the drift bench gives the option after each reset; delays then match separate sessions at 0
and 70 C from the same seed to 1e-4 ns, and every sample checks the delays' order and a repeat.

### drift: the repeat check failed at 0.001 ns
Cause: the same run differs by up to 0.02 ns with the session's history.
Fix: a bound of 0.1 ns, against more than 1 ns for a lost mismatch draw or temperature.

### band: the search stopped on a failed measure at TAP = 00
Cause: at the flips of the tap after stage 2 (about +-90 mV at ss) the starved line is reset by
FIRE before it arrives, so its arrival measure fails.
Fix: a missing arrival becomes NaN in the band bench, and only a search that needs that skew fails.

### band: 55-67 comparisons a sample
Cause: far from the main flip the skew is noisy (0.05-0.1 ns at 0.7-3.7 ns/mV) and each detector
flips 0.1-0.4 mV away from the zero of its skew, so the secant wandered.
Fix: first guesses from the delay and tap ratios, coarse steps, one fine secant step, aimed where
the detector flipped before: 42-50 comparisons.

### band: 'timestep too small' at large vdiff
Fix: one retry at a 1 ns largest step, printed and counted (5 in 20 runs of the trial).

### band: the tap check compared the last tap with 0
Cause: a slip in the check that the tap select reached the circuit; the first trial's samples
stopped there. Fix: it checks that the flips rise with the tap fraction.

### trim_cap: top-plate switches stepped smoothly but 2.1 mV at code 0
Cause: with the plates of an open bit isolated, each unit adds its whole 2.15 fF and its drawn
plate and via stack (about 3.7 fF in all, weights within 0.2 % of binary after the stack tops were
made alike); a full 5-bit field on each of the two nodes added two units a code, x = 0.054: steps
of 2.1 mV at code 0 to 0.7 mV at code 31, a 36.6 mV range (ss, two samples, extracted).
Fix: one field split over the two nodes (bits 4..1 half on each, bit 0 on the first), one unit a
code, and a 1.8 um MIM back on every stage output to set the line's base capacitance.
Result (the final core): steps of 0.48 to 0.92 mV (largest at code 0, smallest near code 31, the
log law) and a range of 20.0 and 20.3 mV, monotonic, on both samples; common-mode delay 132.8 ns
at ss, 81.9 ns at tt, 51.4 ns at ff, reset 11.9 ns at ss (`MIKASO_TRIM_SWEEP=1 signoff sim
signoff/mikaso.toml mc_pd --corner ss_0v75_0c --samples 2` and `signoff sim signoff/mikaso.toml
vcdl --corner C`, extracted). The plan's step budget of 0.9-1.0 mV holds only at code 0; the
smaller steps at high codes cost range, which still reaches about +-10 mV.

### adc bench: a whole settling frame before each conversion (review R8)
Cause: every run started from zero (uic), so frame 1 only settled the bias and the tops.
Fix: the analog alone is solved at the tracking state with this input, and every node goes into
the .ic of a one-frame co-simulated run: half the Newton iterations. The previous-input case (two
frames, the last input and then the first) runs at ss only, and counts in max_error_lsb.

### adc bench: XSPICE set trtol to 1 for the whole circuit
Cause: any 'A' device lowers trtol to 1. Fix: `set xtrtol=7`, the value the comparisons already
use: 27 % fewer iterations, the same codes.

### adc bench: a third of the steps sat at the 1 ns cap
Cause: without tmax, ngspice caps every step at tstep through the idle part of each cycle.
Fix: tmax 10 ns in the conversions: 40 % fewer iterations, the same codes (tt, ss, ff).

### adc bench: KLU
Cause: the trim comparison's operating point failed with KLU on one extraction ('timestep too
small at the first point'), and KLU saved under 5 % (the factor and solve are about 5 % of a run).
Fix: Sparse kept.

### mikaso_analog: VDDA rang +-7 mV at each FIRE edge (review R7)
Cause: with a real supply path (LDO, 1 uF, 3 nH of lead and bond wire, the pad, 1 Ohm of on-chip
route), the lines' firing current rings the bond wire against the macro's own capacitance; as the
DAC's reference that ring would be 4.4 LSB at D = 993 if a whole race saw it.
Fix: 60 pF of cap_cmim on VDDA inside the macro; the mean error over a race is 0.006-0.012 LSB and
the peak, if a whole race saw it, 0.13-0.36 LSB (the lines see the tops through the steering
pair's nodes, which filter over tens of ns). The codes near full scale equal those with an ideal
supply (31/993 at tt, 388/992 at ff).

### adc bench: the supply path doubled the run time
Cause: a 3 nH / 60 pF ring of Q about 24 held the steps small (+164 % iterations). Fix: the real
1 Ohm on-chip route in the bench brings Q to about 5 (+98 %), the same codes.

### adc bench: waves linearised on a 1 ns grid missed the ring's peak
Fix: the bench writes the waves at the simulator's own points.

### adc bench: one missing vector lost a 12-minute run; one failure discarded 40 minutes
Cause: a vector that wrdata wrote was missing from .save ('no such vector d9'); the trim range
failed on a layout without the detectors' input labels and the bench stopped before printing.
Fix: .save lists everything wrdata writes; k is measured before the range, every figure is
printed, and the bench fails at the end with the list of failures.

### dac: the lowest DAC node (review R6)
Cause: the -0.21 V of the first release came from the tracking phase after a full-scale input step,
not from the uic start: the bottom plates jump from the last code's rails to the new input within
a nanosecond while the 47 kOhm top reset is slow (TOPP dips to -0.168 V at ss).
Fix: none in the circuit; the reset erases the dip before SAMPT falls and the history case's code
equals the settled one. The adc bench judges dac_node_min_v from the sampling instant on (-0.05
to -0.07 V) and prints the tracking dip apart (dac_node_min_tracking_v). Open: raising SAMPT with
D = 512 on the rails in cycle 11 would split the kick in two.

### dac: top-node droop 1.23 LSB at ff 70 C (review R5, open)
Cause: with the real bias block (VCMR 0.60 V at ff) the low top sits at 0.23 V and the DAC's own
reset and eqsw leak only about 3 pA; the conducting input device of the steering pair draws 93 pA
of gate tunnelling current from the high top (operating point, ff 70 C).
Fix: not found within the DAC; the steering pair's gate area (set by the offset) is the lever. A
conversion sees much less than the held-code figure: after the first comparisons the pair is near
balance and both gates leak alike.

### make trim: sixteen of seventeen samples failed (review R9)
Cause: `make trim SAMPLE=17` drew samples 1..17 through a bench (`trim`) that simulated only sample
17 and let the others exit at once; signoff counts a command that never reads $SIGNOFF_NETLIST as
a failed run, so the command exited 1 although sample 17 gave mc_pd's figures exactly (trim code
18, trimmed offset -0.236 mV, auxiliary flips 18.426 and -20.567 mV, as in the sign-off).
`signoff sim --seed` draws another set of samples, not one sample of the sign-off's set.
Fix: the trim bench is gone; `make trim` runs the sign-off's own mc_pd bench on samples 1..N
(about 2.5 minutes a sample, eight at a time) and prints sample N's log.

### measure: an ideal quantiser's SNDR read 62.3 dB at bin 137
Cause: `sndr_db`'s first test quantised A sin(2 pi 137 n / 1024) with zero phase and the sine's
centre on a transition; the samples then pair up symmetrically, the quantisation error is not
spread like noise, and an ideal 10-bit quantiser read 62.32 dB (61.47-62.46 dB over offsets of
0, 1/2 and 1/4 LSB and amplitudes 510-511.5 LSB at phases 0 and 1 rad) against 6.02 N + 1.76 =
61.96 dB.
Fix: the tests use a generic phase (0.3 rad) and centre (a quarter LSB off a transition): 61.98
dB. A noiseless model run of the coherent sine at zero phase can read up to 0.5 dB from 6.02 N +
1.76 for the same reason.

### model: Icarus 13 crashed at time zero reading the parameter file
Cause: `.atoreal()` called on an element of a string array (`tok[1].atoreal()`) makes vvp 13
segfault before any statement runs. Fix: the token is copied to a plain string first.

### model: "off_trim_mv" read as two words in Icarus
Cause: "\r" is no escape of SystemVerilog's string literals; Icarus took it as "r", so the
tokeniser split words at every 'r'. Fix: the carriage return is compared as 8'd13.

### model: $sscanf's count could not judge an unparsed line in both simulators
Cause: where the line ends before the format does, Verilator 5.046 returns -1 and Icarus the
count of items read. Fix: the model and the logic bench split lines themselves and check each
number against an explicit grammar before converting it.

### logic bench: Verilator refused the RTL beside the model's timescale
Cause: rtl/ has no `timescale and the model and benches do (TIMESCALEMOD is an error). Fix:
benches/logic.py passes --timescale 1ns/1ps; the RTL is unchanged.

### flow: rst_n's recovery at the falling-edge flip-flops missed by 0.13 ns
Cause: the first constraints gave rst_n half a cycle of input delay against the rising edge, but
fire_n and sampt_n (falling-edge flip-flops) check its release half a cycle after that edge, so the
path had no budget at all: the stock flow's final report read -0.13 ns (recovery, fast corner),
and the flow's setup repair could not fix it (RSZ-0062).
Fix: rst_n and tap get a quarter cycle of input delay (flow/constraint.sdc), as the outputs that
move at either edge do; the release then reaches the falling-edge flip-flops a quarter cycle early.

### model: the model read -2 and +2 LSB at the two ends of the eight DC inputs (tt)
Cause: the calibration's first cut took each half's input gain from samples at VINP - VINN =
+-100 mV converted at D = 512, where the top nodes sit some 40 mV off balance, and the DAC's
weights from steps near balance. The steering pair's gate capacitance on the tops is not linear,
so the two gains differ: g = 0.881 against k = 0.877 from the weights (0.45 %), which the model
turned into a gain error of 2.2 LSB at +-0.47 of full scale (model_error_lsb 2 at tt, on the bar).
At a search's last comparisons the tops are near balance, where the charge balance sets the code
by the capacitor ratios alone. Fix: each gain sample converts at the code of its input (D = 512
+- 64 for +-VDDA/8), and g is the input's share of each top's move with the code's share taken
out by the weights: g = 0.877 at tt, and the model's codes on the eight inputs lie within 1 LSB
of the transistors' (tt, the adc bench's trim and codes against benches/model.py's calibration).

### model: the calibrated DAC put the mid-scale transition 0.6 LSB early (ss, sample 1)
Cause: the weight run's first cut read each bit's step one way (before code, then after code),
and the before code's read came 500 ns after the jump from the previous bit's after code (up to
257 LSB, 768 to 511 for bit 9), which had not settled to the tens of microvolts a step needs; the
recursion s_i = step_i + sum of the lower s_j carries each error upwards. The model's ramp then read
one code high for 46 % of its inputs, and the calibrated transitions lay -0.29 LSB from ideal on
average (-0.68 worst, at code 511). Fix: two settling slots after the sampling switches open, each
bit's before code held one slot more before its first read, and the step taken up and back down
(the after read less the mean of the two before reads): at tt the transitions then lie -0.10 LSB
from ideal on average (-0.28 worst, the LSB field's shortfall from the split node's parasitic),
and the model's codes on the eight DC inputs are those of the transistors within 1 LSB.

### make model-long: `signoff sim --samples 1` is refused
Cause: the first cut of the target passed `--samples $(SAMPLE)` to draw one sample; signoff sim
takes `--samples 0` or two or more, and exited 2 (SIGNOFF ERROR) before any run (seen on the DAC
fault's first trial run in a copy of the tree). Fix: make model-long runs samples 1 and 2 and plots
sample 1; the fault's trial ran with `--samples 2`.

### dac_sw: VDDA joined to the input pins with the drivers' rail down (review R12)
Cause: with VDDDAC at 0 V the decode outputs SB and GP sat at 0 V, so the sampling PMOS and the
rail PMOS of every MSB switch were on together: 189-213 uA a pin at tt, 36-87 uA at ss and
281-296 uA at ff 70 C, both halves 0.08-0.59 mA from VDDA (benches/supply.sp on the cells before the change, run by
hand with the sign-off's corner header and extracted core).
Fix: each dac_half makes VMAX, the larger of VDDA and VDDDAC (a PMOS from each rail, wells on
VMAX, the VDDDAC PMOS gated by VDDDAC's complement), and the SB inverter and the GP NAND of every
switch run from it. With VDDDAC down their outputs sit at VDDA, so the rail PMOS is off, and SB
and GP come from one inverter, so the sampling and rail PMOS are never on together. The NMOS
rails keep their decode on VDDDAC and are off with it. The largest pin current over the supply
states is now 0.89 nA at tt, 0.040 nA at ss and 34.6 nA at ff, the last with VDDA down while a
front end still drives the pins at vdd/2 (`signoff sim signoff/mikaso.toml supply --corner C`).

### dac_half: VMAX sagged 170 mV as SAMP fell
Cause: with a 1 um VDDDAC PMOS in the selector, the SB inverters' edge pulled VMAX 124-275 mV
down (dac bench), SB and GP came late at ss, the NMOS rails of the bits going down turned on
first and the top node dipped to -0.093 V (dac_node_min, limit -0.1 V; -0.050 V before).
Fix: the PMOS is 4 um wide; VMAX then dips 93-152 mV for a nanosecond and the lowest node is
-0.046 V at tt, -0.047 V at ss and -0.071 V at ff.

### supply bench: VDDA draws about 115 nA of leakage at ff 70 C in every state (open)
Cause: with IBIAS at 0 and FIRE low the drawn core alone draws 110-114 nA from VDDA at
ff_0v85_70c (schematic core split by block: steering pair 30 nA, mostly its long tail at
VBN = 0, the ten stage halves 33 nA, the three detectors 38 nA, the tap multiplexers 11 nA),
and each DAC half adds 25-57 nA through its rail NMOS, whose L of 0.5 um leaks some 7 nA per um
(the kit's lv NMOS leaks least at minimum L). VDDA's figure in the supply states is 176-211 nA
there, against 117-149 nA in normal operation with IBIAS at 0; at tt it is 6.3 nA and at ss
0.28 nA.
Fix: none in the DAC. The 100 nA budget at ff needs the core's idle leakage cut (a power-down
switch in the core's supply, or longer stacks), which is outside the DAC.
Attempt 1 (dropped): each rail NMOS of the DAC's switches as two in series, each twice as wide, so
the on-resistance stays and the off pair leaks less (`signoff sim signoff/mikaso.toml supply
--corner ff_0v85_70c`, extracted core, on a copy of b5f9b61): VDDA 197.6 nA at most (211 before),
180 nA with the 1.2 V rails down, 138 nA in normal operation. The DAC's rows were not run again.
Attempt 2 (dropped): attempt 1 plus every VBN-gated NMOS of the bias block and the steering pair
(the IBIAS diode, the replica, the tail and the bleeders) at twice its L, mirror ratios kept, on
the schematic core (`--schematic`; the schematic baseline reads 215.2 nA): 185.5 nA at most,
168 nA with the 1.2 V rails down, 126 nA in normal operation. The core would have to be redrawn
for it. Neither reaches 100 nA: the rest is spread over the detectors, the line stages and the
tap multiplexers, a few nA each, the leakage floor of the kit's lv devices at 0.85 V and 70 C.
Left pending after these two recorded attempts; the analog top's power-down (architecture
section 10) is the place where a cut-off can hold the idle current.

### dac: top-node droop, attempt 1, the split reset (review R18, kept)
Cause: the -1.23 LSB at ff 70 C had two parts. The steering pair's gate draws 89 pA from the high
top (operating point with the tops forced to their held levels, 0.912 and 0.231 V). Beside it the
single 0.3/0.5 split reset leaked about 2.9 nA from the high SPLIT (0.83 V), which fell 36 mV in
10 cycles and took TOPN 0.6 LSB down through Cb. The kit's lv NMOS leaks least at minimum L: at
Vgs = 0 and 0.82 V (ff 70 C) a 0.3/0.5 leaks 2.7 nA, a 0.15/0.13 0.23 nA, two 0.3/0.13 in series
0.069 nA, and a 0.15/1 3.4 nA.
Fix: two 0.3/0.13 in series. The droop went from -1.234 to -0.647 LSB at ff (tt -0.117 to -0.104,
ss -0.034 to -0.034), dac_settle at ff from 0.139 to 0.104 LSB and dac_node_min at ff from -0.071
to -0.046 V; the other DAC figures moved by less than 0.001 (`signoff sim signoff/mikaso.toml dac
--corner C`, extracted core).

### dac: the rest of the droop is the pair's gate in triode (review R18)
Cause: in the held full-scale state the conducting pair device is in triode. Its drain sits at
VBPP (0.568 V at ff) and pins its source near 0.565 V, while its gate is the high top at 0.912 V,
and its gate current doubles for about every 50 mV of the high top: 17, 38, 77 and 140 pA at 0.80,
0.85, 0.90 and 0.95 V (steer and bias alone, DC sweep, ff 70 C). Its gate capacitance, large in
triode, also compresses the high top's excursion, so a smaller gate or more linear capacitance on
TOP lets the high top rise and the current partly grows back.
Fix: none found in three attempts (the notes above and below). Estimates by hand: within 1/4 LSB
(0.415 mV at ff) over 8.33 us on the 0.77 pF top the leak must stay below about 38 pA, which asks
for the gate area over 2.4 (pair sigma 1.3 to 2.0 mV, untrimmed sigma about 2.7 mV, beyond the 2.5
mV that the trim's +-10 mV covers at +-4 sigma) or the top capacitance times 2.4 at an unchanged
high-top level. The kit's hv NMOS (its model has no gate current) needs some 0.4 V more gate-source
voltage than the lv pair at the tail's 0.26 uA a side (0.6 V at W/L 22 against 0.21 V, ss 0 C), and
the tail has 0.13 V of headroom at ss, so the thick oxide does not fit. An lv PMOS draws 34 pA
against the NMOS's 91 pA at the same 0.35 V across an inverted channel (ff 70 C), too little gain
for a new steering stage and replica.

### dac: top-node droop, attempt 2, three times the top capacitance (dropped)
Cause: attempt 2 of R18. Cu went from 3.7 to 6.41 um (62.5 fF), every device of dac_sw times 3,
the top and split resets, eqsw and the VMAX PMOS and capacitor times 3, 125 fF of MIM on each top
to keep k at small signal, wire estimates times 1.7. The droop at ff went from -0.647 to -0.337
LSB, not a third: the held high top rose from 0.912 to 0.928 V (k at the large swing rose) and the
gate current with it. dac_settle improved (0.026, 0.023 and 0.047 LSB at tt, ss, ff), but
dac_node_min at ss fell to -0.145 V (limit -0.1 V), dac_node_max at ff rose from 0.350 to 0.407
V, and the DAC's power at tt rose from 0.138 to 0.388 uW (dac bench, extracted core).
Fix: dropped, since it did not close the row, broke dac_node_min and cost 0.25 uW. Extrapolated,
about five to six times the capacitance would close it, for 0.5 uW or more at tt.

### dac: top-node droop, attempt 3, a smaller steering pair (dropped)
Cause: attempt 3 of R18. The pair's L went from 2 to 1.35 um (gate area over 1.48; the drawn core
left as it was, so both runs simulate the schematic core, `signoff sim signoff/mikaso.toml dac
--corner C --schematic`), with 11 fF of MIM on each top for the lost gate capacitance. The droop
at ff went from -0.681 to -0.572 LSB (tt -0.102 to -0.095, ss -0.028 to -0.037), dac_node_max
rose at every corner (ff 0.361 to 0.374 V), and k stayed within 0.3 %. The pair's share of the
untrimmed sigma at ss grows from 1.3 to about 1.6 mV (estimate).
Fix: dropped, 16 % for a change of the drawn core and less trim margin. The design keeps attempt
1: -0.647 LSB at ff_0v85_70c.

### rules.py: two wide lines at 0.2 um passed the Metal1 check
Cause: the spacing beside a wide line is KLayout's separation check between a metal layer and its
own wide part. Shielded, as the check runs by default, each wide line's edge in the one layer hid
the same edge in the other, so two 0.4 um Metal1 lines 0.2 um apart over 2 um gave no pair.
Fix: the check runs unshielded and takes the smallest distance it finds; tests/test_rules.py draws
that case and fails the script on it.

### dac bench: ngspice stops at the ff_0v75_70c crossing
Cause: of the deck's seven transients, the fourth (codes 512, 1023 and 0 at a +0.47 input) stopped
with "timestep too small" at node vbn, 1.69 us in, just after code 1023 is applied (`signoff sim
benches/crossings.toml dac --corner ff_0v75_70c`, ff MOS, bcs passives, 0.75 V, 70 C, VDDD 1.32 V).
The same transient run alone completes, and so does the whole deck with a 1 ns largest step
(`tran 5n tstop 0 1n`, run by hand on the run's own deck): sign_f1_ok 1, settle_err_300ns_lsb
0.150, node_min_search_v -0.066, node_max_search_minus_vdda_v 0.254, droop_diff_lsb -1.207,
k_transfer 0.8741. The stop is numerical, not the circuit.
Fix: a largest step of 1 ns in the deck's `tran` let every run finish, at 10,000 steps a frame.
After the VMAX drivers the deck runs through at 5 ns again: the three locked corners and the
ff_0v75_70c crossing, each with all seven runs (`signoff sim signoff/mikaso.toml dac --corner
tt,ss_0v75_0c,ff_0v85_70c` and `signoff sim benches/crossings.toml dac --corner ff_0v75_70c`),
with the figures of the 1 ns runs within 0.002 LSB (droop −0.6467 against −0.6445 LSB at ff,
settle 0.1043 against 0.1057 LSB) and 0.2 mV (nodes), in 300 s instead of about 790 s a corner.
The step is 5 ns; the other crossings were not run at 5 ns.

### trim: steps of 1.41-1.46 mV at ff
Cause: the sweep (`MIKASO_TRIM_SWEEP=1 signoff sim signoff/mikaso.toml mc_pd --corner ff_0v85_70c
--samples 2`, extracted core) gives monotonic flips, but code 1 to 2 steps 1.46 and 1.41 mV and
codes 3 to 4 and 5 to 6 up to 1.30 mV, against 1.2 mV at ff. The steps alternate (0.91, 1.46, 0.80,
1.30 from code 0), so the field is not binary there. Bit 0 is one unit on NODE1, and bits 4..1 put
half their units on each node. At ff a unit on NODE2 moves the flip 1.5 to 1.6 times as far as one
on NODE1 (1.46 against 0.91 mV), where at ss the two nodes weigh about the same (0.92 against 0.83
mV), and the steps stay within 0.48-0.92 mV.
Fix: open. Weighing the two nodes alike at every corner (for example bit 0 and one unit of each
other bit on the same node, or units sized per node) is left to the trim's owner.

### band: TAP 10's flips leave [10, 23] at fast MOS, 0.75 V and 70 C
Cause: `make crossings` ran the band bench (8 samples, extracted core) at the crossings. Fast MOS at
0.75 V and 70 C puts the flips highest in LSB, because the flips in mV match those of slow MOS at
0.75 V and 70 C (24.3 against 24.2 mV for the upper one at VDDD 1.32 V) while k is lower there
(0.8651 against 0.8857) and the spread is wider. TAP 10's upper flip reaches a mean + 4 sigma of
23.96 LSB (19.21 +- 1.19) and the lower one 23.57. Slow MOS with best-case passives at 0.75 V and
70 C reaches 23.01, and fast MOS with worst-case passives at 0.85 V and 0 C keeps the low edge at
10.10. doc/crossings.md and doc/band_crossings.md hold the runs.
Fix: the band is widened in rtl/sar_pkg.sv on the merged design. A = 10 and B = 14 hold these
flips and those of `make band`'s sweep (10.15 to 22.64), at 9.312 comparisons on the sine against
9.340 for B = 13 (benches/band_count.sv, the ideal comparator's flips at the band's middle).

### sar_ctrl: a missed race stepped the search on the last comparison's answer (review R13)
Cause: the detectors' NAND SR latches hold OUT through the precharge, so when the lines miss the
capture edge PM is still the previous comparison's answer. The logic took the plain binary step
from that PM on any capture without VALID: with a detector that holds its last answer (flips at
16 LSB, TAP = 10) code 389 with comparison 2 missed read 255, and 696 read 768 (the second
release's RTL in Icarus). The RTL bench, the logic bench and the model cleared or refreshed PM at
FIRE's fall, so their "VALID low" cases always carried this comparison's own PM and passed.
Fix: the main detector's own VALID (VALIDM) leaves the drawn core on a fifth up-shifter. A
capture without it holds the bounds and D, and the comparison is repeated in the next cycle;
cycle 11 now holds a comparison too (its capture is the next frame's first edge), so one repeat
fits a ten-comparison search, and a search that runs out of slots raises FLAG with DONE. The
benches and the model hold PM, PAP and PAN through the precharge, and the model misses a race
whose answer comes after FIRE falls.

### sar_ctrl: rst_n's release was not synchronised (review R14)
Cause: rst_n reached flip-flops on both clock edges directly, so a release inside a recovery
window could leave part of the state in reset for one more edge and cut the first frame's tracking.
Fix: a two-flop synchroniser on the rising edge (asserts at once); every other flip-flop leaves
reset on its output, a half cycle before the falling-edge flip-flops' edge. The reset test releases
rst_n at 52 phases of the clock, at each edge and 1 ps either side of it, and checks that the first
frame starts at the third rising edge (the second for a release on that edge), tracks a whole
cycle and ends with its DONE in its cycle and the right code.

### model: Icarus refused an automatic variable in the race's block
Cause: the model answers each race after its own delay from a forked process, and the first cut
declared the race's values `automatic` in the always block; Icarus 13 stops with "Overriding the
default variable lifetime is not yet supported". Fix: the delayed answer is an automatic task,
forked with the race's values as its arguments.

### benches: the last slot's DONE rises with the next frame's SAMP
Cause: a comparison in cycle 11 is captured at the next frame's first edge, and the benches that
judged a frame at SAMP's rise raced that DONE. Fix: the model and logic benches judge a frame 1 ns
into the next one, and the adc bench's runs go on a quarter cycle past their frame.

### dac_msb_unit_missing: the planted DAC fault took most of the faults' CI time
Cause: the fault failed row sndr, so signoff reran the model bench's eight calibrated samples for
it (a fault reruns its row at every corner and sample of that row), some 300 s a sample.
Fix: a short bench, dac_weights, runs the model calibration's DAC weight transient alone and
prints the calibrated step from code 511 to 512 less one LSB, and the fault is aimed at its row.
That transient still took about 150 s a corner, and the fault's three corners ran two at a time
at the end of CI (305 s on commit cd9f77d). The bench now runs the calibration's DAC deck with a
short code sequence: the carry from 511 to 512 and the full scale from 0 to 1023, each read up
and back down, and the LSB is the full scale over 1023. It takes about 40 s a corner and reads
+0.2015, +0.1732 and +0.2419 LSB at tt, ss and ff, against +0.196, +0.178 and +0.220 LSB from the
whole weight run; with the fault applied it reads −32.66 LSB at ss (`signoff sim
signoff/mikaso.toml dac_weights --corner C`).

### adc bench: 'timestep too small' in conversions at low IBIAS
Cause: with IBIAS at 22 and 30 nA (ss_0v75_0c, the R13 runs) four of the co-simulated conversions
stopped mid-frame with 'timestep too small' at the 10 ns largest step; ngspice recorded no cause.
Fix: a conversion that stops so is run once more at a 2 ns largest step; the three of 22 nA then
ran through.

### adc, model: model_agreement on its bar at ff after the VALIDM route
Cause: at ff_0v85_70c the adc bench's trim, which compares on the whole analog top, now stops at
TRIM 11 where it stopped at 12, and the converter reads one code high on seven of the eight
inputs; the model's calibration trims on the mc_pd bench and still finds 12, so the two differ by
2 LSB at +0.0013 (514 against 512). The drawn core alone moved by less than the flip search's
0.1 mV bracket: its trimmed offset at ff reads -0.253 mV against -0.353 mV on the second
release's layout, -0.254 mV with VALIDM's up-shifter taken off (the route's wire alone), and the
untrimmed offset 0.685 against 0.695 mV. So the adc bench's flip at TRIM 12 lay within a few tens
of microvolts of the trim condition, and VALIDM's new route tipped it.
Fix: the adc bench hands the trim code it found to the model's calibration, so the model and the
transistors it is compared with carry the same trim. `signoff sim signoff/mikaso.toml adc --corner
ff_0v85_70c` then gave model_error_lsb 1 (bar 2) and max_error_lsb 1.

### band: TAP = 10's upper edge at fast MOS, 0.75 V, 70 C and VDDD 1.32 V
Cause: `make crossings` ran the band bench at fast MOS with best-case passives, 0.75 V and 70 C,
8 samples at each VDDD end. At VDDD 1.32 V the upper detector's flips were 19.21 LSB on average
with a sigma of 1.240 LSB, so mean + 4 sigma reached 24.17 LSB, outside sar_pkg's [10, 24]. The
flips sit highest at 0.75 V and 70 C (18.9 LSB at slow MOS with best-case passives), and this
condition's spread is the largest of the crossings. TAP 00 and 01, which are not in use, also left their entries (114.23 and 37.86 LSB).
Fix: B of TAP = 10 is 15, so [10, 25] (4.3 sigma at that condition), and TAP 00 and 01 take the
crossings' fit (B = 74 and 24). The aux_band rows, the logic bench's cases and the model's ideal
file follow. The wider band costs the sine's comparison count: the fit puts the mean at 9.31 at the
band's middle (doc/band_crossings.md).

### CI: the converter's sign-off ran past 45 minutes
Cause: CI on commit b2b990e took 2,844 s, and the converter's rows alone 2,508 s, before the
core's sign-off had started. The adc bench's conversion frames were the largest share: about
4.3 CPU-minutes and 50,000 Newton iterations a frame at reltol 1e-4, eight or nine frames at each
corner, beside the trim, k and the model's calibration.
Tried: the conversion frames at reltol 1e-3, the trim's comparisons and the settling point at
1e-4. Inputs 0 and 5 at tt (`MIKASO_ADC_INPUTS=5,0 MIKASO_ADC_WORKERS=2 signoff sim
signoff/mikaso.toml adc --corner tt`) read the same codes at 1.9 instead of 4.4 CPU-minutes a
frame, the power 0.7 % higher and the lowest DAC node 5 mV less deep. But the mid-code inputs at
ss_0v75_0c (`MIKASO_ADC_CASES=tests/cases/dc_inputs_mid_code.txt MIKASO_ADC_HISTORY=0 signoff sim
signoff/mikaso.toml adc --corner ss_0v75_0c`) stopped with 'timestep too small' in four of eight
frames at the 10 ns largest step, one of them again at 2 ns, and the codes that came through
depended on the tolerance: 101, 251, 640, 780 and 950 at 1e-3, where 1e-4 reads all eight one code
high (the note on the mid-code inputs below). Dropped: the frames keep reltol 1e-4.
Fix: the dac bench's largest step is 5 ns again (the note on the ff_0v75_70c crossing above), so
its three runs no longer hold the end of the sign-off for some 13 minutes alone. `make test` runs
the two configurations side by side, so the core's sign-off uses the cores that the converter's
last runs leave idle.

### trim: the mid-code inputs at ss_0v75_0c read one code high (open)
Cause: the eight inputs of tests/cases/dc_inputs_mid_code.txt, each half an LSB from both
transitions of its code, all read one code high at ss_0v75_0c (101, 251, 401, 506, 521, 641, 781,
951), and all exactly at tt (`MIKASO_ADC_CASES=tests/cases/dc_inputs_mid_code.txt
MIKASO_ADC_HISTORY=0 signoff sim signoff/mikaso.toml adc --corner C`, commit 27522e0). The trim
keeps the highest code whose main decision is 1, TRIM 11 here (12 reads 0), so the residue lies
from 0 to one step above the transition. At ss a step is 0.51 LSB at the converter input on
average (the adc bench's linear estimate, 0.746 mV against a 1.465 mV LSB), and larger at the low
codes, so the residue can pass half an LSB. A fixed skew on line N does not move it: the search
absorbs any fixed offset and leaves the same one-sided residue (review R1).
Fix: not made. A finer trim step, or a rounding rule that takes the code whose decisions are
nearest half ones and half zeros under the comparator's noise, would centre the residue; the
first needs the trim field redrawn, the second needs the noise, which ngspice's transient here
does not have.
