# Mikaso

Mikaso is a 10-bit, 100 kS/s time-domain successive-approximation ADC, a hard macro on IHP SG13G2
for a wearable biopotential patch chip. Its analog core runs from VDDA = 0.8 V (0.75–0.85 V) and
its conversion logic and switch drivers from the 1.2 V digital rail (1.08–1.32 V), over 0–70 °C.
The input is sampled on a differential split-capacitor DAC whose two top nodes steer the current
of a pair of current-starved delay lines, and a phase detector decides which line arrives first.
Two auxiliary detectors compare each full line against a tap of the other, so one comparison can
move both bounds of the search (the accelerated SAR of "Analog to Digital Converter Design",
chapter 3). A 5-bit trim sets each die's offset in production. The datasheet is
`doc/datasheet.md`.

## 1. Results

The table below gives every row of the specification and the project's own rows, each with the
run that produced it. "CI" is the sign-off that CI ran on a clean clone of commit d1d1ddd beside
../shared (`bash .ci/run`, empty HOME): exit 0 in 2,533 s, `signoff/mikaso.toml` 2,460 s and
`signoff/mikaso_core.toml` 204 s side by side. Every figure of the tables was read from that run's
logs. CI on cd9f77d and on b5f9b61 (2,840 s, with a development run beside it for 16 minutes, and
2,517 s) gave the same verdicts and the same figures, except dac_weights, whose short code
sequence came after cd9f77d. "Extracted" means the
drawn core extracted by Magic with the DAC, bias and up-shifters as their schematics, "model" is
`model/mikaso_model.sv` calibrated for each corner and sample by transistor runs of that corner and
sample, and "logic" is the RTL in Verilator, Icarus or the kit's OpenROAD flow.

| row | condition | limit | result | from | run |
|---|---|---|---|---|---|
| dc_error | tt, ss_0v75_0c, ff_0v85_70c | ≤ 4 LSB | 1, 1, 1 LSB | transistors, extracted | CI, adc |
| dc_error_typical | tt | ≤ 2 LSB | 1 LSB | transistors, extracted | CI, adc |
| power | tt, 100 kS/s | ≤ 3 µW | 1.447 µW | transistors, extracted | CI, adc |
| model_agreement | tt, ss_0v75_0c, ff_0v85_70c | ≤ 2 LSB | 1, 1, 1 LSB | model against transistors | CI, adc |
| valid_path | the three corners, eight conversions | 0 | 0, 0, 0 | transistors, extracted | CI, adc |
| pd_offset_trimmed | ss_0v75_0c, 40 samples | ±2 mV | −0.805 … −0.076 mV | transistors, extracted | CI, mc_pd |
| pd_offset_untrimmed_sigma (printed) | the same | — | 2.20 mV | transistors, extracted | CI, mc_pd |
| aux_pos_flip, aux_neg_flip (printed, mean ± 3σ) | the same | — | +16.03 … +21.01 and −21.52 … −16.23 mV | transistors, extracted | CI, mc_pd |
| aux_band_pos, aux_band_neg | the same, in LSB | [10, 25] | 12.87 … 15.87 LSB | transistors, extracted | CI, mc_pd |
| shifter_delay | ss_0v75_0c, 40 samples at VDDD 1.08 and 1.32 V | ≤ 60 ns | 1.82 worst (1.60 … 1.82 at 1.08 V, 1.27 … 1.47 at 1.32 V) ns | transistors, schematic | CI, mc_shift |
| sndr | ss_0v75_0c, 8 samples, −1 dBFS sine at bin 137 | ≥ 55 dB | 58.42 … 59.50 dB | model | CI, model |
| comparisons | the same | ≤ 9.4 | 8.964 … 9.047 | model | CI, model |
| sndr_stretch (printed) | the same | ≥ 58 dB | 58.42 … 59.50 dB: met | model | CI, model |
| comparisons_stretch (printed) | the same | ≤ 9.0 | 8.964 … 9.047: missed on 4 of 8 samples | model | CI, model |
| vcdl_reset, vcdl_delay | tt, ss, ff | ≤ 20 ns; 40–150 ns | reset 6.0, 11.8, 3.6 ns; delay 81.9, 132.7, 51.4 ns | transistors, extracted | CI, vcdl |
| vcdl_gain | ss_0v75_0c | ≥ 1 ns/mV | 3.30 ns/mV | transistors, extracted | CI, vcdl |
| dac_sign_f1, dac_settle | tt, ss, ff | 1; ≤ 0.25 LSB | right at all three; 0.060, 0.050, 0.104 LSB | transistors, extracted | CI, dac |
| dac_node_min, dac_node_max | tt, ss, ff | ≥ −0.1 V; ≤ 0.45 V above VDDA | −0.046, −0.047, −0.046 V; 0.216, 0.063, 0.350 V | transistors, extracted | CI, dac |
| dac_droop | tt, ss, ff | ±0.25 LSB | −0.104, −0.034, −0.647 LSB: **not met at ff** (signoff/pending) | transistors, extracted | CI, dac |
| dac_msb_step | tt, ss, ff | ±1 LSB | +0.202, +0.173, +0.242 LSB | transistors, extracted | CI, dac_weights |
| supply_states_pins | tt, ss, ff | ≤ 100 nA | 0.889, 0.042, 34.6 nA | transistors, extracted | CI, supply |
| supply_states_vdda | tt, ss, ff | ≤ 100 nA | 6.34, 0.285, 211 nA: **not met at ff** (signoff/pending) | transistors, extracted | CI, supply |
| logic_bench, logic_reset | the logic bench and the reset with the clock running | 0 failures; 0 unknown | 0 failures in 1,051 conversions; 0 unknown | logic (Verilator, Icarus) | CI, logic |
| logic_reset_phases, logic_reset_releases | rst_n released at many phases | 0 failed frames; ≥ 48 releases | 0 of 52 | logic (Icarus) | CI, logic |
| flow_route, flow_derate | sar_ctrl through the kit's OpenROAD flow | 0 violations; ≥ 5 % | 0; 5 % early and late | logic (ORFS) | CI, flow |
| flow_setup_slow, flow_hold_slow | slow Liberty, routed, 1.2 MHz | ≥ 0 ns | +115.06, +0.342 ns | logic (OpenSTA) | CI, flow |
| flow_setup_fast, flow_hold_fast | fast Liberty | ≥ 0 ns | +115.86, +0.090 ns | logic (OpenSTA) | CI, flow |
| core_offset_trimmed (mikaso_core.toml) | tt, ss, ff, no mismatch | ±2 mV | −0.094, +0.004, −0.253 mV | transistors, extracted | CI, core |

`signoff run signoff/mikaso.toml` ends SIGNOFF OPEN (all that fails, dac_droop and
supply_states_vdda, is in `signoff/pending`) and `signoff run signoff/mikaso_core.toml` ends SIGNOFF
PASS. With `--release`, in the clone of b5f9b61, the core's sign-off ends SIGNOFF PASS (exit 0,
235 s) and the converter's SIGNOFF FAIL (exit 1, 2,440 s): a release may carry no open row, and
dac_droop and supply_states_vdda fail at ff_0v85_70c, every other row and fault passing. Section 10
lists what is not met.

## 2. Design

The signal path is shown below.

```
                 SAMP  SAMPT                    FIRE   TRIM[4:0] TAP[1:0]
                   │     │                        │        │       │
 VINP ─► dac_half P (D)  ├─ TOPP ─► CTLN ─┐   ┌───▼────────▼───────▼──┐  PM, PAP, PAN    ┌────────┐
                   │   eqsw               ├──►│ mikaso_core (drawn)    ├─────────────────►│ ls_up  │
 VINN ─► dac_half N (~D) ├─ TOPN ─► CTLP ─┘   │ steer + vcdl pair +    │  VALID, VALIDM   │  × 5   │
                   ▲                          │ trim_cap, pd × 3       │                  └───┬────┘
                   │ VCMR                     └───────────▲────────────┘                      │ 1.2 V
                 bias ◄── IBIAS 100 nA ── VBN ────────────┘                                   ▼
                                                                sar_ctrl (1.2 V logic) ─► CODE[9:0], DONE, FLAG
                   D[9:0], SAMP, SAMPT, FIRE ◄────────────────────────────────────┘
```

Line P is driven from TOPN, the half that samples VINN and takes the complement of D, so "line P
first" means code ≥ D (design review F1). A static differential pair (`steer`) splits the bias
current once and mirrors its halves to separate starving sources for the two lines, so neither
line can take the other's current and the common-mode delay is set by IBIAS. The three detectors'
VALIDs are combined at VDDA, and the main detector's own VALID is carried beside them (review R13),
so the logic repeats a comparison whose race it missed. The PMOS gates of the DAC switches are
driven from the larger of VDDA and the drivers' rail, so no supply state joins VDDA to an input
(review R12). The macro holds 60 pF of cap_cmim on VDDA, the DAC's reference.

The blocks and their files are listed below.

| block | file | content |
|---|---|---|
| `dac_sw`, `dac_swl` | `cells/` | bottom-plate switches, the sampling TG on the MSB array, rail PMOS and NMOS, PMOS gates from VMAX |
| `dac_half` | `cells/` | 16/8/4/2/1 Cu and a termination Cu that sample VIN, bridge Cu, 16/8/4/2/1 Cu LSB array, Cu = 21 fF; VMAX selector; top and split resets |
| `eqsw`, `bias` | `cells/` | top-node short; IBIAS diode and the replica that sets VCMR |
| `steer`, `vcdl_stage`, `tapmux`, `trim_cap`, `vcdl` | `cells/` | the delay-line pair, ten stages a line, taps after stages 2, 4, 6 and 8, the 5-bit trim field |
| `pd`, `valid3`, `mikaso_core` | `cells/` | three phase detectors with VALID, their combiner, the drawn core |
| `ls_up`, `mikaso_analog` | `cells/` | up-shifters; the analog top with its decoupling |
| `mikaso_core.py`, `rules.py` | `layout/` | the drawn core (one klayout.db script); the kit's tie and wide-metal rules measured |
| `sar_pkg`, `sar_ctrl`, `sar_cosim` | `rtl/` | the frame, bound updates with 12-bit guarded sums, repeats on a miss, FLAG, the reset synchroniser; the d_cosim wrapper |
| `mikaso_model` | `model/` | the real-number model with `sar_ctrl` in its loop |
| `trim.py`, `converter.py`, `model.py`, `measure.py` | `mikaso/` | production trim; LSB and top-node gain; the model's runner; SNDR, DNL/INL and comparison counts |
| benches | `benches/` | one file a bench, named as in `signoff/mikaso.toml` |

## 3. Transistor figures at the corners

Every figure in this section is an ngspice run of the CI named in section 1 unless its line names
another run. The adc, dac, vcdl, supply and mc_pd benches simulate the extracted core; mc_shift
drives the up-shifters from the detector's schematic, so its figures are schematic.

| figure | tt (0.80 V, 27 °C) | ss_0v75_0c | ff_0v85_70c | limit or budget | run |
|---|---|---|---|---|---|
| largest code error, eight inputs after trim (LSB) | 1 | 1 | 1 | ≤ 4 (dc_error); ≤ 2 at tt | adc |
| codes for −0.47, −0.31, −0.12, −0.0007, +0.0013, +0.18, +0.33, +0.47 (ideal 30, 194, 389, 511, 513, 696, 849, 993) | 30, 194, 389, 511, 513, 696, 850, 993 | 31, 195, 389, 511, 513, 696, 850, 993 | 31, 194, 389, 511, 513, 696, 850, 993 |  | adc |
| previous-input case: −0.47 after +0.47, two frames | not run | 31 | not run | counted in dc_error | adc at ss |
| power at 100 kS/s: VDDA, shifters' and DAC drivers' rails, mean of eight conversions (µW) | 1.447 | 1.181 | 2.001 | ≤ 3 at tt (power) | adc |
| comparisons per conversion, mean of the eight | 8.50 | 8.25 | 8.50 | printed | adc |
| captures without VALID or contradictory; missed races; flagged | 0; 0; 0 | 0; 0; 0 | 0; 0; 0 | 0 (valid_path) | adc |
| capture margin, VALID / VALIDM at the logic to the capturing edge (ns) | 329.4 / 330.1 | 275.2 / 276.6 | 361.5 / 361.8 | > 0 | adc |
| trim code; k_top | 12; 0.8767 | 11; 0.8857 | 12; 0.8653 | k as in mikaso/converter.py | adc |
| trim range / mean step at the converter input (mV, linear estimate) | 28.5 / 0.919 | 23.1 / 0.746 | 34.2 / 1.103 |  | adc |
| lowest / highest DAC node in the converting frame (V) | −0.047 / 1.017 | −0.049 / 0.819 | −0.047 / 1.198 | −0.1 … VDDA + 0.45 (budget) | adc |
| VDDA during a race, through the supply path: mean error / bound (LSB) | 0.007 / 0.19 | 0.005 / 0.13 | 0.012 / 0.37 | ¼ (review R7) | adc |
| model minus transistors, worst of the eight (LSB) | 1 | 1 | 1 | ≤ 2 (model_agreement) | adc |
| line pair: delay / gain / reset | 81.9 ns / 1.82 ns/mV / 6.0 ns | 132.7 ns / 3.30 ns/mV / 11.8 ns | 51.4 ns / 1.04 ns/mV / 3.6 ns | vcdl_delay 40–150 ns; vcdl_gain ≥ 1 at ss; vcdl_reset ≤ 20 ns | vcdl |
| DAC: settling error 300 ns after the worst step (LSB); k; F1 sign | 0.060; 0.890; right | 0.050; 0.898; right | 0.104; 0.874; right | dac_settle ≤ ¼; dac_sign_f1 | dac |
| DAC: lowest node over a search / highest above VDDA (V) | −0.046 / 0.216 | −0.047 / 0.063 | −0.046 / 0.350 | dac_node_min ≥ −0.1; dac_node_max ≤ 0.45 | dac |
| DAC: droop of the held difference over 10 cycles (LSB) | −0.104 | −0.034 | −0.647 | dac_droop ±¼: not met at ff (signoff/pending) | dac |
| DAC: MSB step less one LSB, on the model calibration's DAC deck (LSB) | +0.202 | +0.173 | +0.242 | dac_msb_step ±1 | dac_weights |
| supply states: largest input-pin / VDDA current, IBIAS at 0 (nA) | 0.889 / 6.34 | 0.042 / 0.285 | 34.6 / 211 | ≤ 100 each (supply_states_pins, _vdda): VDDA not met at ff | supply |
| VDDA with IBIAS flowing and the 1.2 V rails at 0 (µA, printed) | 0.52 | 0.32 | 0.87 | judged by issue 13 | supply |
| core alone: trimmed offset (mV), mikaso_core.toml | −0.094 | 0.004 | −0.253 | ±2 (core_offset_trimmed) | core |

Two recorded runs of the adc bench, outside CI, converted inputs of the project's own, each half
an LSB from both transitions of its code (`tests/cases/dc_inputs_mid_code.txt`: 100, 250, 400, 505,
520, 640, 780, 950), with `MIKASO_ADC_CASES=tests/cases/dc_inputs_mid_code.txt MIKASO_ADC_HISTORY=0
signoff sim signoff/mikaso.toml adc --corner C` on commit 27522e0 (extracted core). At tt all
eight read exactly (TRIM 12). At ss_0v75_0c all eight read one code high (TRIM 11): the trim
keeps the highest code whose main decision is 1, so its residue lies from 0 to one step above the
transition, and there a step is 0.51 LSB on average. This is listed in `signoff/pending`
(midcode_exact_ss).

## 4. Mismatch

The mc_pd bench runs 40 fixed-seed samples at ss_0v75_0c (CI, extracted). Offsets are in mV at the
line pair's input, from the ideal flip −k·LSB/2 (the product's trim condition).

| figure | result | limit |
|---|---|---|
| main detector offset after trim | −0.805 … −0.076 mV (worst sample 31), mean −0.340 mV | ±2 mV (pd_offset_trimmed) |
| untrimmed offset | σ 2.20 mV, mean 0.41 mV, extremes −4.12 and 5.78 mV | printed (pd_offset_untrimmed_sigma); budget σ ≤ 3.5 mV |
| upper / lower auxiliary flip from the trimmed main flip, mean ∓ 3σ | 16.03 … 21.01 mV / −21.52 … −16.23 mV | printed (aux_pos_flip, aux_neg_flip) |
| the same in LSB of the converter, every sample | 12.94 … 15.63 / 12.87 … 15.87 LSB | [10, 25] (aux_band_pos, aux_band_neg) |
| trim codes found | 4 … 19, mean 12.0 | |

## 5. The model

`model/mikaso_model.sv` is the analog macro as equations, with `rtl/sar_ctrl.sv` in its loop.
`benches/calibrate.py` sets its parameters for one corner and sample from transistor runs of that
corner and sample: the extracted core's trim residue, auxiliary flips, line gain and answer time
(the main detector's VALID at the logic); the DAC's per-bit weights of both halves, input gains and
top-node leakage; and a noise estimate from `.noise` with the tops' kT/C. In the adc bench the
calibration takes the trim code that the bench's own trim found, so the model and the transistors
it is compared with carry the same trim. The model bench converts a −1 dBFS, 1024-point sine at
coherent bin 137. Each of the eight mismatch samples at ss_0v75_0c gives the figures below (CI).

| sample | SNDR (dB) | SFDR (dB) | ENOB | comparisons | invalid / flagged | SNDR without noise (dB) |
|---|---|---|---|---|---|---|
| 1 | 59.50 | 78.1 | 9.59 | 8.969 | 0 / 0 | 60.61 |
| 2 | 58.88 | 76.3 | 9.49 | 9.024 | 0 / 0 | 60.41 |
| 3 | 58.73 | 71.3 | 9.46 | 8.964 | 0 / 0 | 59.76 |
| 4 | 58.75 | 73.8 | 9.47 | 8.995 | 0 / 0 | 60.26 |
| 5 | 59.33 | 78.4 | 9.56 | 9.047 | 0 / 0 | 60.74 |
| 6 | 58.67 | 69.8 | 9.45 | 9.037 | 0 / 0 | 59.83 |
| 7 | 59.18 | 77.7 | 9.54 | 8.988 | 0 / 0 | 60.80 |
| 8 | 58.42 | 72.1 | 9.41 | 9.013 | 0 / 0 | 59.75 |

## 6. The logic

The logic bench builds `benches/logic_tb.sv` around the model with ideal parameters in Verilator
and converts 1,051 inputs: every code's mid-bin, the eight DC inputs, two inputs
beyond full scale, one input for each case of Table 3.1, and fourteen F4 cases (VALID or VALIDM
forced low with a stale PM, and each invalid state). It checks each code, the bounds and next code
after every capture, DONE's timing and width, FLAG and the counts. The reset test in Icarus
releases rst_n at 52 phases of the clock and checks that the first frame after each is whole.
`make flow` takes `sar_ctrl` through the kit's OpenROAD flow and times the routed design at the
slow and fast Liberty with a 5 % derate.

The logic's figures from the CI run follow, with the RTL's own bench (pytest) beside them.

| figure | result | bar |
|---|---|---|
| logic bench (Verilator, model with ideal parameters, TAP = 10, band [10, 25]) | 1,051 conversions, 0 failures, 0 unknown outputs | 0 (logic_bench, logic_reset) |
| reset test (Icarus): releases of rst_n over one period and beside each edge | 52 releases, 0 first frames not whole | 0 failed, ≥ 48 releases |
| RTL bench, `tests/rtl/tb_sar_ctrl.sv` (pytest) | 22,547 checks passed, 0 failed | |
| flow: route violations; derate | 0; 5 % early and late | 0; ≥ 5 % |
| setup / hold slack, slow Liberty, routed, 1.2 MHz | +115.06 / +0.342 ns | ≥ 0 |
| setup / hold slack, fast Liberty | +115.86 / +0.090 ns | ≥ 0 |

## 7. The drawn core and the kit's rules

![the drawn core, layout/mikaso_core.py (KLayout, the kit's layer colours)](doc/layout.png)

`make layout` writes `build/layout/mikaso_core.gds`, which is never committed. The two lines are
mirror images about the steering pair, which sits with its loads in a common-centroid row with
dummies, and the three detectors are drawn alike. `signoff run signoff/mikaso_core.toml` judges it:
zero DRC errors, the LVS match, and the extracted core's trimmed offset −0.094, +0.004 and
−0.253 mV at tt, ss_0v75_0c and ff_0v85_70c (row core_offset_trimmed, ±2 mV), SIGNOFF PASS in
204 s of the CI run, side by side with the converter's sign-off. The core is 13,990 µm².

`make rules` (`layout/rules.py`, run by `make test`) measures two of the kit's rules on every drawn
cell. The worst figures on the core are below (CI).

| rule | worst figure | bar | where |
|---|---|---|---|
| LU.b, distance from N+ active outside an n-well to a substrate tie | 17.60 µm | ≤ 20 µm | tapmux, measured alone |
| space beside a wide line, Metal1 (M1.e) | no neighbour within 0.44 µm | ≥ 0.22 µm | |
| space beside a wide line, Metal2 to Metal5 (M2.e … M5.e) | no neighbour within 0.48 µm | ≥ 0.24 µm | |
| space where width and run pass 10 µm, Metal1 to Metal4 | no line that wide | ≥ 0.6 µm | |
| the same, Metal5 (M5.f) | 0.990 µm | ≥ 0.6 µm | mikaso_core |
| TopMetal2 wider than 5 µm | not drawn | ≥ 5 µm | |

`tests/test_rules.py` draws a case of each rule at test time (N+ active 25 µm from its tie,
Metal1 lines 0.2 µm apart, 11 µm Metal3 lines 0.5 µm apart over 12 µm, TopMetal2 lines 4 µm apart
over 60 µm) and checks that the script fails on each and passes a clean variant.

## 8. Crossings and the band

`make crossings` runs each block's shortest bench once at the crossings that the specification's
ranges allow (outside CI): slow MOS with best-case passives at 0.75 V and 0 °C, fast MOS with
worst-case passives at 0.85 V and 70 °C, and fast MOS at 0.75 V and 70 °C. It also runs the band
bench at the two crossings of the band's extremes and at fast MOS, 0.75 V, 70 °C. The record is
`doc/crossings.md` and `doc/band_crossings.md`, both written by their generators.

The table below gives the figures of `make crossings` (commit b2b990e, extracted core, the band's
8 samples at each VDDD end, mc_shift's 40). Every vcdl, core and mc_shift row holds at every
crossing. The DAC's rows hold except dac_droop at the two fast crossings, the same miss as at
ff_0v85_70c (section 10).

| figure | ss MOS, bcs, 0.75 V, 0 °C | ff MOS, wcs, 0.85 V, 70 °C | ff MOS, bcs, 0.75 V, 70 °C |
|---|---|---|---|
| vcdl delay / gain / reset | 127.6 ns / 3.17 ns/mV / 11.8 ns | 53.9 ns / 1.12 ns/mV / 3.7 ns | 55.1 ns / 1.07 ns/mV / 4.9 ns |
| dac settle / lowest node / highest above VDDA | 0.057 LSB / −0.049 V / 0.062 V | 0.099 LSB / −0.047 V / 0.371 V | 0.114 LSB / −0.050 V / 0.253 V |
| dac droop (row ±0.25 LSB) | −0.038 LSB | −0.623 LSB, missed | −0.572 LSB, missed |
| core trimmed offset (row ±2 mV) | −0.060 mV | −0.257 mV | −0.314 mV |
| k_top (adc, one input) / mikaso.converter | 0.8694 / 0.8694 | 0.8822 / 0.8822 | 0.8651 / 0.8651 |
| shifter delay, worst of 40 at VDDD 1.08 V (row ≤ 60 ns) | 1.82 ns | 1.29 ns | 1.33 ns |

The band bench ran 8 samples at each VDDD end at slow MOS with best-case passives (0.75 V,
70 °C), fast MOS with worst-case passives (0.85 V, 0 °C) and fast MOS at 0.75 V, 70 °C. TAP 10's
flips, as mean ∓ 4σ, span 10.19 … 24.17 LSB. The upper edge, at fast MOS, 0.75 V, 70 °C and VDDD
1.32 V, lay outside the previous band [10, 24], so `rtl/sar_pkg.sv` now holds [10, 25].

## 9. Planted faults

Each fault is a patch under `tests/faults/` whose first lines say it is a deliberate test bug.
signoff applies it to a copy of the project, and the named check must fail. The table gives each
fault with the figure that caught it in CI, where the faults' check took 153 s (305 s on cd9f77d,
before the dac_weights bench's short sequence).

| fault | slip | caught by | in CI |
|---|---|---|---|
| `dac_msb_unit_missing` | one unit capacitor of the DAC's MSB group left out | row dac_msb_step, the MSB step against binary on the model calibration's DAC deck (`dac_weights` bench) | caught: −32.66 … −33.37 LSB over the three corners |
| `logic_sum_10bit` | the bound sums cut to 10 bits, the 12th-bit guard dropped | row logic_bench | caught: 1,150 failed checks |
| `ls_up_long_pulldown` | the up-shifter's pull-downs drawn at L = 13 µm for 0.13 µm | row shifter_delay | caught: 6 of 80 runs never switched |
| `layout_trim_bit1_stack` | bit 1's trim switch placed under bit 2's unit | LVS of the drawn core | caught: LVS, unmatched nets |

## 10. Not met

`signoff/pending` lists everything that is not met, and CI prints it. In this release:

| item | status | best figure | bar |
|---|---|---|---|
| dac_droop | not met after three recorded attempts; for the review to decide out_of_reach | −0.647 LSB at ff_0v85_70c (CI; −0.644 at the dac bench's former 1 ns largest step) | ±0.25 LSB |
| supply_states_vdda | not met at ff_0v85_70c after two recorded attempts (the DAC's rail NMOS stacked: 198 nA; with the bias and steering NMOS at twice their L: 186 nA, schematic core), both dropped | 211 nA | 100 nA |
| trim_step_budget | a budget of the plan, not met at ff | 1.46 mV at ff (0.92 mV at ss, met) | 1.2 mV at ff, 1.0 mV at ss |
| midcode_exact_ss | not met: inputs half an LSB from their transitions read one code high at ss_0v75_0c | 8 of 8 one code high (tt: 0 of 8) | exact |
| vdda_decoupling_placement | not built (review R16): the analog top is not drawn | | |
| comparisons_stretch | a stretch row, gating nothing | 8.964 … 9.047, 4 of 8 above 9.0 | ≤ 9.0 |

The droop comes from the conducting steering-pair device's gate current in triode, which doubles
for every 50 mV of the held high top node; the eight DC inputs still convert within 1 LSB at ff.
VDDA's figure at ff is the macro's own leakage, the same in normal operation with IBIAS at 0: the
core alone leaks 110–114 nA there and each DAC half 25–57 nA. The input pins, the failing case of
review R12, are within 35 nA in every state. `doc/design-notes.md` records each attempt.

## 11. Requirements and commands

`signoff` (the project's sign-off command, on PATH here) judges every row; its last line is the
verdict, and only SIGNOFF PASS is signed off. The project also needs ngspice 45 with its shared
library, Verilator, Icarus Verilog, Yosys with its built-in read_slang, OpenROAD and the OpenROAD
flow scripts (`$FLOW_HOME`), KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, Python 3
with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

- `make sim CORNER=tt` (also ss_0v75_0c, ff_0v85_70c) trims the converter at the corner and
  converts the eight DC inputs of `tests/cases/dc_inputs.txt`, each in one frame of the 1.2 MHz
  bench clock, with the logic co-simulated through d_cosim and Verilator and the core extracted.
- `make test` runs pytest, builds the drawn core, runs `make rules` and then `signoff run` whole
  on each configuration in `signoff/`. `.ci/run` installs pytest and numpy first and prints each
  configuration's wall time.

The recorded targets, outside CI, are `make mc BLOCK=pd CORNER=ss_0v75_0c`, `make trim SAMPLE=17`,
`make model-sndr CORNER=ss_0v75_0c`, `make model-long CORNER=ss_0v75_0c`, `make model-band`,
`make band`, `make crossings`, `make dac-fs`, `make shifter-skew`, `make logic`, `make flow` and
`make plots`. Development switches of the adc bench, never set in CI, are `MIKASO_ADC_CASES`
(another input file), `MIKASO_ADC_IBIAS` (the conversions' bias current), `MIKASO_ADC_TRIM=conversions`
(the trim through whole conversions), `MIKASO_ADC_INPUTS`, `MIKASO_ADC_SUPPLY` and
`MIKASO_ADC_HISTORY`.

## 12. Documents

The project's documents, all in `doc/`, are listed below.

| file | content |
|---|---|
| `doc/datasheet.md` | pins, conditions, timing, the search, trim and tap, supply states, power, limitations |
| `doc/review.md` | each finding of the reviews (F1–F9, R1–R18) with its test or run and result |
| `doc/design_review.rst` | the cases of the plan's second review |
| `doc/band.md`, `doc/band_crossings.md` | the band fit of `make band` and of `make crossings` (generated) |
| `doc/crossings.md` | the blocks at the crossings (generated) |
| `doc/design-notes.md` | each design failure met, its cause and fix |
| `doc/*.png` | the plots named in the datasheet, each with its run |
