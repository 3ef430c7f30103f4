# Mikaso

Mikaso is a 10-bit, 100 kS/s time-domain successive-approximation ADC, a hard macro on IHP SG13G2
for a wearable biopotential patch chip. Its analog core runs from VDDA = 0.8 V (0.75–0.85 V), its
conversion logic and switch drivers from the 1.2 V digital rail (1.08–1.32 V), over 0–70 °C. The
input is sampled on a differential split-capacitor DAC whose two top nodes drive a pair of
current-starved delay lines; a phase detector decides which line arrives first. Two auxiliary
detectors compare each full line against a tap of the other, so one comparison can move both
bounds of the search (the accelerated SAR, A-SAR, of "Analog to Digital Converter Design",
chapter 3), and most conversions end in fewer than ten comparisons. A 5-bit trim sets each die's
offset in production.

This release builds the whole specification: the converter on transistors with the A-SAR logic
co-simulated at every corner; the core (the delay-line pair with its steering pair, tap muxes and
trim capacitors, the three detectors and their VALID combiner) drawn, DRC-clean, LVS-matched and
extracted, which the converter's benches simulate; a real-number model of the analog macro
(`model/mikaso_model.sv`, with the logic itself in its loop) calibrated for each corner and
mismatch sample by transistor runs; the logic's self-checking bench, reset test and its run
through the kit's OpenROAD flow; four planted faults; and the datasheet (`doc/datasheet.md`).
`signoff/pending` lists what is not met: two of the plan's budgets and one part found missing.

## Results at a glance

The specification's rows, from the sign-off that CI ran on a clean clone of commit 01a46de
(`bash .ci/run`, empty HOME, exit 0 in 3,115 s: `signoff run signoff/mikaso.toml` 2,929 s, SIGNOFF
OPEN, all that fails is in `signoff/pending`; `signoff run signoff/mikaso_core.toml` 143 s, SIGNOFF
PASS). "Extracted" is the drawn core extracted by Magic, with the DAC, bias and up-shifters as
their schematics; "model" is `model/mikaso_model.sv`, calibrated for each corner and sample by
transistor runs of that corner and sample (extracted core); "logic" is the RTL in Verilator,
Icarus or the kit's OpenROAD flow.

| row | condition | limit | result | from | bench |
|---|---|---|---|---|---|
| dc_error | tt, ss_0v75_0c, ff_0v85_70c | ≤ 4 LSB | 1, 1, 1 LSB | transistors, extracted | adc |
| dc_error_typical | tt | ≤ 2 LSB | 1 LSB | transistors, extracted | adc |
| power | tt, 100 kS/s | ≤ 3 µW | 1.424 µW | transistors, extracted | adc |
| model_agreement | tt, ss_0v75_0c, ff_0v85_70c | ≤ 2 LSB | 1, 1, 1 LSB | model against transistors (extracted) | adc |
| pd_offset_trimmed | ss_0v75_0c, 40 samples | ±2 mV | −0.808 … +0.019 mV | transistors, extracted | mc_pd |
| (printed) untrimmed offset σ; auxiliary flips, mean ∓ 3σ | ss_0v75_0c, 40 samples | — | 2.19 mV; +16.02 … +20.99 mV and −21.55 … −16.23 mV | transistors, extracted | mc_pd |
| shifter_delay | ss_0v75_0c, 40 samples at VDDD 1.08 and 1.32 V | ≤ 60 ns | 1.82 ns worst | transistors, schematic | mc_shift |
| sndr | ss_0v75_0c, 8 samples, −1 dBFS sine at bin 137 | ≥ 55 dB | 58.55 … 59.02 dB | model | model |
| comparisons | the same run | ≤ 9.4 | 8.96 … 9.04 | model | model |
| sndr_stretch (printed) | the same run | ≥ 58 dB | 58.55 … 59.02 dB: met | model | model |
| comparisons_stretch (printed) | the same run | ≤ 9.0 | 8.96 … 9.04: missed on 5 of 8 samples | model | model |
| logic_bench | the self-checking bench around the model, 1,045 conversions | 0 failures | 0 | logic (Verilator) | logic |
| logic_reset | reset with the clock running, every output bit after it | 0 unknown | 0 | logic (Icarus) | logic |
| flow_route | sar_ctrl through the kit's OpenROAD flow | 0 violations | 0 | logic (ORFS) | flow |
| flow_derate | the timing below | ≥ 5 % | 5 % early and late | logic (OpenSTA) | flow |
| flow_setup_slow, flow_hold_slow | slow Liberty alone, routed, 1.2 MHz | ≥ 0 ns | +115.2 ns, +0.376 ns | logic (OpenSTA) | flow |
| flow_setup_fast, flow_hold_fast | fast Liberty alone | ≥ 0 ns | +115.9 ns, +0.131 ns | logic (OpenSTA) | flow |
| core_offset_trimmed (mikaso_core.toml) | tt, ss_0v75_0c, ff_0v85_70c, no mismatch | ±2 mV | −0.096, +0.004, −0.353 mV | transistors, extracted | core |

Planted faults, each caught in that run: `dac_msb_unit_missing` (sndr 33.6 … 33.8 dB over the 8
samples), `logic_sum_10bit` (972 failed checks), `ls_up_long_pulldown` (shifter_delay: 6 of 80
runs never switched), `layout_trim_bit1_stack` (LVS). Not met, in `signoff/pending`: two of the
plan's budgets (the DAC's top-node droop at ff, −1.23 LSB against ±¼; the trim step's log law),
the trim's test mode, found missing, and the comparisons stretch row (printed, gating nothing;
no other locked row is missed).

## Block diagram

```
                 SAMP  SAMPT                    FIRE   TRIM[4:0] TAP[1:0]
                   │     │                        │        │       │
 VINP ─► dac_half P (D)  ├─ TOPP ─► CTLN ─┐   ┌───▼────────▼───────▼──┐   PM, PAP, PAN   ┌────────┐
                   │   eqsw               ├──►│ mikaso_core (drawn)    ├─────────────────►│ ls_up  │
 VINN ─► dac_half N (~D) ├─ TOPN ─► CTLP ─┘   │ steer + vcdl pair +    │   VALID (valid3) │  × 4   │
                   ▲                          │ trim_cap, pd × 3       │                  └───┬────┘
                   │ VCMR                     └───────────▲────────────┘                      │ 1.2 V
                 bias ◄── IBIAS 100 nA ── VBN ────────────┘                                   ▼
                                                                            sar_ctrl (1.2 V logic) ─► CODE[9:0], DONE
                   D[9:0], SAMP, SAMPT, FIRE ◄────────────────────────────────────┘
```

Line P is driven from TOPN (the half that samples VINN and takes ~D), so "line P first" means
code ≥ D (design-review F1). A static differential pair (`steer`) steers the bias current once and
mirrors its two halves to separate tails for the two lines, so neither line can take the other's
current and the common-mode delay is set by IBIAS (second review, case 1, `doc/design_review.rst`).
The three VALIDs are combined at VDDA and carried by a fourth up-shifter (second review, case 2).
The macro holds 60 pF of cap_cmim on VDDA, the DAC's reference (review R7).

| block | file | what it is |
|---|---|---|
| `dac_sw`, `dac_swl` | `cells/` | bottom-plate switches: TG for sampling (MSB array and termination unit), rail PMOS and NMOS, skewed break-before-make decode on the DAC drivers' 1.2 V rail |
| `dac_half` | `cells/` | 16/8/4/2/1 Cu + termination Cu (sampling VIN), bridge Cu, 16/8/4/2/1 Cu LSB array; Cu = 3.7 µm × 3.7 µm cap_cmim, 21 fF |
| `eqsw`, `bias` | `cells/` | top-node short; IBIAS diode (the IBIAS pin is VBN) and the replica that sets VCMR |
| `steer`, `vcdl_stage`, `tapmux`, `trim_cap`, `vcdl` | `cells/` | the delay-line pair: ten stages a line, taps after stages 2/4/6/8; the 5-bit trim field (31 unit MIMs, top-plate switched) split over two of line P's starved nodes, an identical field on line N fixed at code 13 |
| `pd`, `valid3`, `mikaso_core` | `cells/` | three binary phase detectors with VALID, their combiner; the drawn core |
| `ls_up`, `mikaso_analog` | `cells/` | cross-coupled up-shifters; the whole analog top with its VDDA decoupling |
| `mikaso_core.py` | `layout/` | the drawn core: one klayout.db script, the kit's PCells, straight wires |
| `sar_pkg`, `sar_ctrl`, `sar_cosim` | `rtl/` | the 12-cycle frame, bound updates of cases 1–4 with 12-bit guarded sums, the code-update cell, DONE, the counted plain binary step on an invalid capture; the one-vector wrapper for d_cosim |
| `mikaso/trim.py` | `mikaso/` | the production trim: shorted input, D = 512, binary search of TRIM to the main detector's flip, each answer the majority of an odd number of comparisons, driving any comparator function |
| `mikaso/converter.py` | `mikaso/` | the converter's LSB and its measured k (the line input per LSB, from the adc bench) |
| `mikaso_model` | `model/` | the real-number model: the DAC's per-bit weights of both halves and input gains, the trim residue, the auxiliary flips, the line gain, the top-node leakage, and a seeded noise estimate (from .noise, and kT/C), with `sar_ctrl` in its loop (Icarus and Verilator) |
| `calibrate.py`, `model.py`, `model_long.py` | `benches/` | the model's calibration at the bench's corner and sample (the extracted core's trim and flips, a DAC weight run, .noise), the model bench (1024-point sine at bin 137), the model's longer records |
| `mikaso/model.py`, `mikaso/measure.py` | `mikaso/` | the model's runner; SNDR, SFDR, comparisons per conversion, code-density DNL/INL, worst differences (product code with tests) |
| `logic.py`, `logic_tb.sv`, `reset_tb.sv` | `benches/` | the logic's self-checking bench around the model (Verilator) and its reset test (Icarus) |
| `flow.py`, `flow/` | `benches/`, `flow/` | `sar_ctrl` through the kit's OpenROAD flow (ORFS, ihp-sg13g2), then timing at the slow and fast corners alone with a 5 % derate |

## Results on transistors

Every figure in this section is a transistor run in ngspice. "Extracted" means the drawn core
(`make layout`) extracted by Magic, with the DAC, bias and up-shifters as their hand-written
schematics (they are not drawn: signoff's table reads "met on the schematic" for that reason).
Unless a row names another command, a figure is from the sign-off run that CI made on a clean
clone of commit 01a46de (above); every figure of the tables below was read from that run's logs
(adc, vcdl, dac, mc_pd and mc_shift), and none differs from the release before (commit 9599778). Limits are the specification's; "budget" marks the plan's
own targets; "row" names the project's own rows. The adc, dac, vcdl and mc_pd benches simulate the
extracted core, so every figure of theirs below is extracted; mc_shift drives the up-shifters from
the phase detector's schematic (cells/pd.sp) with no core, so its figures are schematic.

| figure | tt (0.80 V, 27 °C) | ss_0v75_0c | ff_0v85_70c | limit | run |
|---|---|---|---|---|---|
| DC error, eight inputs after trim (LSB), extracted | 1 | 1 | 1 | ≤ 4 at each corner, drawn core extracted (dc_error); ≤ 2 at tt (dc_error_typical) | adc, each corner |
| codes for −0.47, −0.31, −0.12, −0.0007, +0.0013, +0.18, +0.33, +0.47 (ideal 30, 194, 389, 511, 513, 696, 849, 993) | 30, 194, 389, 511, 513, 696, 850, 993 | 31, 195, 389, 511, 513, 696, 850, 993 | 30, 194, 388, 511, 513, 696, 849, 992 | | adc |
| the previous-input case: −0.47 after +0.47, two frames | | 31 (the same as from a settled start) | | counted in dc_error | adc at ss |
| power, VDDA + shifters' VDDD + DAC drivers' VDDD, mean of eight conversions (µW) | 1.424 | 1.162 | 1.967 | ≤ 3 at tt (power) | adc |
| comparisons per conversion, mean of the eight | 8.50 | 8.25 | 8.50 | printed (row comparisons is on the model's sine) | adc |
| captures without VALID or contradictory | 0 | 0 | 0 | 0 (row valid_path) | adc |
| capture margin, VALID at the logic to the capturing edge (ns) | 329.6 | 275.7 | 361.6 | > 0 | adc |
| trim code found (shorted input, D = 512) | 12 | 11 | 12 | | adc |
| k, the line input per mV at the converter input (`mikaso/converter.py`) | 0.8767 | 0.8857 | 0.8653 | | adc (k_top) |
| trim range / mean step at the converter input (mV, linear estimate) | 28.6 / 0.92 | 23.1 / 0.75 | 34.5 / 1.11 | budget: range ≥ ±4σ; step 0.9–1.0 at ss, ≤ 1.2 at ff | adc |
| line gain (ns/mV at the converter input) | 1.63 | 3.00 | 0.88 | budget ≥ 1 at ss | adc |
| lowest / highest DAC node in the frame that converts (V) | −0.054 / 1.018 | −0.052 / 0.819 | −0.071 / 1.198 | budget −0.1 … VDDA + 0.45 | adc |
| VDDA droop during a race, through the supply path: mean error / bound (LSB) | 0.007 / 0.19 | 0.005 / 0.13 | 0.012 / 0.36 | ¼ LSB (review R7) | adc |
| common-mode delay / gain at the line input / reset time | 81.9 ns / 1.83 ns/mV / 6.0 ns | 132.8 ns / 3.29 ns/mV / 11.9 ns | 51.4 ns / 1.04 ns/mV / 3.7 ns | rows vcdl_delay 40–150 ns, vcdl_gain ≥ 1 at ss, vcdl_reset ≤ 20 ns | vcdl |
| DAC: settling error 300 ns after the worst step (LSB); k; F1 sign | 0.061; 0.890; right | 0.050; 0.898; right | 0.139; 0.874; right | rows dac_settle ≤ ¼, dac_sign_f1 | dac |
| DAC: lowest node over a search / highest above VDDA (V) | −0.052 / 0.216 | −0.050 / 0.063 | −0.071 / 0.350 | rows dac_node_min ≥ −0.1, dac_node_max ≤ 0.45 | dac |
| DAC: top-node droop of the held difference over 10 cycles (LSB) | −0.12 | −0.03 | −1.23 | row dac_droop ±¼: **not met at ff** (signoff/pending) | dac |

Mismatch at ss_0v75_0c (mc_pd, 40 fixed seeds, extracted; mV of CTLP − CTLN at the line pair's
input, from the ideal flip −k·LSB/2, the product's trim condition; the converter's k·LSB there is
1.297 mV):

| figure | result | limit |
|---|---|---|
| main detector offset after trim | −0.808 … +0.019 mV (worst sample 31), mean −0.324 | within ±2 mV (pd_offset_trimmed); review R1: within ±1 mV |
| untrimmed offset | σ 2.19 mV (mean +0.41 mV); extremes −4.12 and +5.78 mV | printed; budget σ ≤ 3.5 mV |
| trim codes found | 4 … 19 (mean 12.0) | |
| upper auxiliary flip | 16.70 … 20.29 mV, 12.87 … 15.64 LSB | rows aux_band_pos: [10, 23] LSB, the band of TAP = 10 |
| lower auxiliary flip | −20.67 … −16.77 mV, 12.93 … 15.93 LSB | rows aux_band_neg: [10, 23] LSB |

Up-shifters, slower edge, 40 samples at each VDDD (mc_shift at ss_0v75_0c, schematic): worst 1.82 ns at
VDDD 1.08 V and 1.47 ns at 1.32 V (limit 60 ns, shifter_delay); `make shifter-skew` (first
release, schematic) gave 1.08 ns at sf and 1.24 ns at fs.

**The trim** (review R1, R2, R3, R11). The trim searches at the product's condition (shorted input,
D = 512, so the line pair sees −k·LSB/2) and returns the highest code whose flip lies at or below
it; the field's finer step (0.48–0.92 mV a code at the line input, largest at code 0; range about
20 mV, monotonic: `MIKASO_TRIM_SWEEP=1 signoff sim signoff/mikaso.toml mc_pd --corner ss_0v75_0c
--samples 2`, extracted) keeps the residual within 1 mV. At 0.75 V and 70 °C (ss,
`MIKASO_ADC_CASES=tests/cases/dc_inputs_mid_code.txt MIKASO_ADC_HISTORY=0 signoff sim
signoff/mikaso.toml adc --corner ss_0v75_0c --at temp=70`, extracted) eight inputs each half an
LSB from their transitions (codes 100, 250, 400, 505, 520, 640, 780, 950) all convert to their
ideal code. Each answer of `mikaso/trim.py` is the majority of an odd number of comparisons; over
2,000 seeded fake dies with a quarter step of input noise (`tests/test_trim.py`) no trim failed,
and the codes found lay within ±1 of the noiseless one (1,619 exact with one vote, 1,775 with five).
A die trimmed once at 27 °C drifts by −0.25 … +0.39 mV at 0 °C and −0.66 … +0.36 mV at 70 °C
(tt, 8 samples, extracted, `make band`'s drift run, doc/band.md): about −0.11 mV per mV of
untrimmed offset at 70 °C, some −0.7 mV for a 3σ die, against the ±2 mV that the specification
sets per corner. The specification trims at each corner; a product trimmed once at room
temperature keeps that drift.

**The auxiliary band** (design review F5, review R10; `make band`, 8 samples a condition,
extracted, doc/band.md). The trimmed auxiliary flips were searched for all four taps at tt,
ss_0v75_0c and ff_0v85_70c, at 0.75 V / 70 °C (ss) and 0.85 V / 0 °C (ff), each at VDDD 1.08 and
1.32 V. For TAP = 10, the tap in use, the flips span 10.15 … 22.64 LSB as mean ∓ 4σ (lowest at
0.85 V, 0 °C; highest at 0.75 V, 70 °C), so `rtl/sar_pkg.sv` holds [A, A+B] = [10, 23]; the
product's logic with that band converts a full-scale sine (bin 137, ideal comparator) in 9.34
comparisons on average. TAP = 00 and 01 fit [41, 102] and [14, 34]; TAP = 11's flips reach
−0.44 LSB and it is not usable.

**CI time** (review R8). This CI run took 3,115 s on 8 cores (limit 120 minutes; aim 30, missed):
the converter's sign-off 2,929 s, of which the rows 2,346 s and the three planted faults of this
configuration 582 s (the DAC fault reruns the model bench's eight samples), and the core's 143 s.
The rows' time goes to the three adc corners (44.2, 50.7 and 44.4 CPU-minutes at tt, ss and ff:
the trim search and k, 3–6 CPU-minutes per one-frame conversion, 8–9 for the two-frame case at ss,
and 4–5 for the model's calibration beside them), the 40 mc_pd samples and the model bench's eight
samples (each a calibration of about 300 s on the loaded machine, then 1,024 conversions of the
model in Icarus in about a second); the flow bench took 177 s and the logic bench some 10 s.

Plots (`make plots PLOTS_RUN=<the CI run's build/signoff/mikaso>`, from the logs of the CI run
named above; transistors, extracted core):

![DC error of the eight inputs at each corner](doc/dc_error.png)
![mc_pd: offsets and auxiliary flips of the 40 samples](doc/mc_pd_offset.png)
![mc_pd: histogram of the main detector's offset before and after trim](doc/mc_pd_histogram.png)

## Results of the model

`model/mikaso_model.sv` is the analog macro as equations, with `rtl/sar_ctrl.sv` itself in its
loop. `benches/calibrate.py` sets its parameters for one corner and mismatch sample from
transistor runs of that corner and sample: the extracted core's production trim and trimmed
residue, both auxiliary flips and the line gain (mc_pd's comparison bench); the DAC's per-bit
weights of both halves, measured near balance as each bit's carry step up and back, each half's
input gain, and the top nodes' leakage (one transient of `mikaso_analog` with FIRE low); and the
noise, an estimate: `.noise` of the steering stage and one stage of each line, input-referred and
weighted by a race that integrates over the line's delay (0.22–0.23 mV rms at ss), with the tops'
kT/C (0.095 mV). The model bench calibrates each of its samples and converts a −1 dBFS sine,
1,024 points at coherent bin 137:

| figure (ss_0v75_0c, the CI run above, samples 1–8) | result | row |
|---|---|---|
| SNDR | 58.84, 58.86, 58.70, 58.55, 58.86, 58.66, 59.02, 58.80 dB | sndr ≥ 55 dB; stretch ≥ 58 |
| SNDR with the model's noise at zero (the DAC's weights, the trim, the flips and the leakage) | 59.51 … 60.63 dB | printed |
| SFDR | 70.5 … 76.7 dB | printed |
| comparisons per conversion | 8.97, 9.03, 8.96, 9.00, 9.04, 9.03, 9.01, 9.02 | comparisons ≤ 9.4; stretch ≤ 9.0 (missed on 5 samples) |
| model codes on the eight DC inputs against the transistors' (adc bench, each corner calibrated alone) | within 1 LSB at tt, ss and ff; comparison counts equal on 22 of 24 conversions, one more on the transistors at one input at tt (6 against 5) and one at ss (10 against 9) | model_agreement ≤ 2 LSB |

Recorded runs of the model (outside CI; their commands and results, all of them):
- `make model-long CORNER=ss_0v75_0c` (samples 1 and 2): code density of 131,072 conversions of
  a sine 0.5 % beyond full scale: DNL −0.16 … +0.62 and −0.18 … +0.40 LSB, INL −0.44 … +0.47 and
  −0.31 … +0.25 LSB (end-point), no missing code; SNDR over the amplitude (sample 1 / 2): 1.9 / 2.3
  dB at −60 dBFS, 19.3 / 20.1 at −40, 39.9 / 40.1 at −20, 49.8 / 49.9 at −10, 53.8 / 54.1 at −6,
  56.6 / 57.3 at −3, 58.8 / 58.9 at −1, 59.7 / 59.5 dB at −0.5 dBFS; with both auxiliary flips
  moved to the band's edges (design review F5), 58.90 / 59.12 dB at 10 LSB and 58.91 / 59.15 dB at
  23 LSB, 8.45 and 8.57 comparisons.
- `make model-band` (4 samples each): at 0.75 V / 70 °C (ss) SNDR 57.50 … 58.02 dB and 8.88 …
  8.98 comparisons; at 0.85 V / 0 °C (ff) 58.06 … 58.91 dB and 8.88 … 8.94 comparisons; the stretch
  SNDR (58 dB) is missed on 3 of the 4 samples at 0.75 V / 70 °C, where the noise estimate is the
  largest of the runs (0.33–0.34 mV rms, against 0.22–0.23 mV at 0 °C).

![model: transfer error, DNL and INL (make model-long, ss_0v75_0c, sample 1)](doc/model_transfer.png)
![model: spectrum of the sine at ss_0v75_0c, sample 1 (the CI run)](doc/model_spectrum.png)
![model: comparisons per conversion, the same run](doc/model_comparisons.png)

## The logic

The logic bench (`make logic`) builds `benches/logic_tb.sv` around the model with its ideal
parameters (`tests/cases/model_ideal_tap2.params`) in Verilator and converts 1,045 inputs: every
code's mid-bin, the eight DC inputs, two inputs beyond full scale, one input for each case of
Table 3.1 (design-review F1) and seven with VALID forced low or a contradictory state forced at one
comparison (F4). It checks each code against the ideal one, the bounds and next code after every
capture, DONE's timing and width, and the comparison and invalid counts: 0 failures in the CI run.
The reset test in Icarus looked at sar_ctrl's 40 output bits over 24 cycles after reset: none
unknown. `make flow` takes sar_ctrl through the kit's OpenROAD flow (1,024 instances at global placement) with its
slow and fast Liberty, then times the routed design with each alone and a 5 % derate early and
late: 0 route violations, setup slack +115.2 / +115.9 ns and hold slack +0.376 / +0.131 ns at the
slow / fast corner (CI run, 177 s).

## The drawn core

![the drawn core, layout/mikaso_core.py (KLayout, the kit's layer colours)](doc/layout.png)

`make layout` writes build/layout/mikaso_core.gds (never committed); `make plots` draws
doc/layout.png from it. The two lines are mirror images about the steering pair, which sits with
its mirror loads in a common-centroid row with dummies; the three detectors are drawn alike and
symmetric; line N's fixed trim arrays are copies of line P's. Every port is labelled on metal in
the top cell. `signoff run signoff/mikaso_core.toml` judges it (the same CI run): 0 DRC errors, LVS match,
the extracted netlist simulated; its `core` bench trims the core alone at each corner and finds
the trimmed offset −0.096 mV at tt, +0.004 mV at ss_0v75_0c and −0.353 mV at ff_0v85_70c (trim
code 12 at each; limit ±2 mV, core_offset_trimmed); the planted layout fault (below) fails LVS;
**SIGNOFF PASS**, area 13,990 µm² (184 µm × 76 µm).

## Planted faults

Each is a patch under `tests/faults/` whose first lines say it is a deliberate test bug; signoff
applies it to a copy of the project and the named check must fail (each did in the CI run above).

- `ls_up_long_pulldown` (signoff/mikaso.toml): the up-shifter's pull-downs drawn at L = 13 µm for
  0.13 µm; caught by shifter_delay.
- `layout_trim_bit1_stack` (signoff/mikaso_core.toml): in the layout script, bit 1's trim switch
  placed under bit 2's unit (a miscounted island); caught by LVS.

- `dac_msb_unit_missing` (signoff/mikaso.toml): one unit capacitor of the DAC's MSB group left
  out; the model's calibration measures the weights, and sndr fails.
- `logic_sum_10bit` (signoff/mikaso.toml): the bound sums cut to 10 bits (the 12th-bit guard of
  "Analog to Digital Converter Design", section 3.3, dropped); caught by the logic bench.

## What this project needs, and the two commands

`signoff` (the project's sign-off command, on PATH here) judges every row of the specification;
its last line is the verdict, and only **SIGNOFF PASS** is signed off. The converter
(`signoff/mikaso.toml`) ends **SIGNOFF OPEN**: everything that fails is in `signoff/pending`. It
also needs ngspice 45 with its shared library, Verilator, Icarus Verilog, Yosys (with its built-in
read_slang), OpenROAD and the OpenROAD flow scripts (ORFS, in `$FLOW_HOME`) for the flow bench,
KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen (which signoff drives for DRC, extraction
and LVS), Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

- `make sim` (CORNER=tt by default; also ss_0v75_0c, ff_0v85_70c): the production trim at the
  corner, then the whole converter on the eight DC inputs of `tests/cases/dc_inputs.txt`, each one
  frame from a 1.2 MHz bench clock from a settled tracking state, the SAR logic co-simulated
  through d_cosim and Verilator, the core extracted; prints each code against its ideal code.
- `make test`: the pytest suite (trim search, the adc bench's measurements, the band fit, the
  RTL's own bench in Icarus, the converter's measurements, the model's runner, the flow bench's
  report reading), the drawn core's GDS, then `signoff run` whole on each configuration in
  `signoff/`. `.ci/run` installs pytest and numpy first and prints each configuration's wall
  time.

Recorded targets outside CI: `make mc BLOCK=pd CORNER=ss_0v75_0c` (40 mismatch samples),
`make trim SAMPLE=17` (the trim on one mismatch sample, each step printed, from `signoff sim`),
`make model-sndr CORNER=ss_0v75_0c` (the model bench on eight mismatch samples, each calibrated by
its own transistor runs), `make model-long CORNER=ss_0v75_0c` (DNL/INL by code density, SNDR over
the input amplitude, the band's edges), `make model-band` (the model bench at 0.75 V / 70 °C and
0.85 V / 0 °C), `make logic`, `make flow`, `make band` (the auxiliary band and the trim drift over
the whole range, above), `make dac-fs` (review R5), `make shifter-skew` (design-review F6),
`make plots` and `make plots-model`.

## Documents

- `doc/datasheet.md`: the datasheet (ports, supplies, range, the frame's timing, the trim and
  TAP, results, figures).
- `doc/review.md`: the plan's review findings F1–F9 and the first release's review R1–R11, each
  with its test or run and result.
- `doc/design_review.rst`: the cases of the plan's second review.
- `doc/band.md`: `make band`'s record, written by `benches/band_fit.py`.
- `doc/design-notes.md`: each design failure met, its cause and fix.
- `doc/dc_error.png`, `doc/mc_pd_offset.png`, `doc/mc_pd_histogram.png`, `doc/model_spectrum.png`,
  `doc/model_comparisons.png`, `doc/layout.png`: generated by `doc/plots.py` and `layout/plot.py`
  (`make plots`, from the CI run named above); `doc/model_transfer.png`: by `make model-long
  CORNER=ss_0v75_0c`.
- `signoff/pending`: every row, budget and part not met or not built yet, with its best figure.
