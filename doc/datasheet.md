# Mikaso datasheet

10-bit, 100 kS/s time-domain SAR ADC, hard macro on IHP SG13G2. Limits are the specification's;
"budget" marks the plan's own targets.

## 1. What Mikaso is

Mikaso is a 10-bit, 100 kS/s time-domain successive-approximation ADC for a wearable biopotential
patch chip. Its analog core runs from VDDA = 0.8 V (0.75–0.85 V), its conversion logic and switch
drivers from the 1.2 V digital rail (1.08–1.32 V), over 0–70 °C. The input is sampled on a
differential split-capacitor DAC whose two top nodes drive a pair of current-starved delay lines;
a phase detector decides which line arrives first. Two auxiliary detectors compare each full line
against a tap of the other, so one comparison can move both bounds of the search (the accelerated
SAR, A-SAR, of "Analog to Digital Converter Design", chapter 3), and most conversions end in fewer
than ten comparisons. A 5-bit trim sets each die's offset in production. The reference is VDDA
itself: the converter is ratiometric to its analog rail.

Transfer function (architecture section 1): code = clamp(floor(512 + 1024·(VINP − VINN)/(2·VDDA)),
0, 1023); LSB = 2·VDDA/1024 (1.465 mV at 0.75 V, 1.5625 mV at 0.80 V, 1.660 mV at 0.85 V).

## 2. Ports and pins

In this release the analog top (`cells/mikaso_analog.sp`) and the conversion logic
(`rtl/sar_ctrl.sv`) are separate blocks; the benches join them (the logic co-simulated through
d_cosim). "VDDD level" means 0/VDDD logic levels.

The analog top, `mikaso_analog`:

| pin | direction | rail | function |
|---|---|---|---|
| VINP, VINN | in | VDDA | differential input, common mode VDDA/2; VINP − VINN from −VDDA to +VDDA is the code range |
| D9..D0 | in | VDDD level | code D to the DAC (from `sar_ctrl` dac[9:0] through sg13g2 buffers); half P takes D, half N ~D |
| SAMP | in | VDDD level | bottom-plate sampling switches: high while tracking |
| SAMPT | in | VDDD level | top-plate reset; its fall is the sampling instant |
| FIRE | in | VDDD level | starts both delay lines; low resets lines and detectors |
| TRIM4..TRIM0 | in, static | VDDD level | production trim code (line P's load) |
| TAP1, TAP0 | in, static | VDDD level | tap select of the auxiliary detectors: 00 after stage 2, 01 after 4, 10 after 6, 11 after 8; the same pins set the logic's band (`tap[1:0]`) |
| IBIAS | in (current) | VDDA | bias current into the pin, 100 nA nominal; the pin is the bias diode's node VBN |
| PMH | out | VDDLS | main detector, shifted to 1.2 V: 1 when line P arrives first, i.e. code ≥ D |
| PAPH | out | VDDLS | upper auxiliary detector: 1 means code ≥ D + A for sure |
| PANH | out | VDDLS | lower auxiliary detector: 0 means code < D − A for sure |
| VALIDH | out | VDDLS | the three detectors' combined VALID: all have resolved |
| VDDA | supply | 0.75–0.85 V | analog rail: DAC reference, delay lines, detectors, bias; 60 pF of cap_cmim inside the macro |
| VDDDAC | supply | 1.08–1.32 V | the DAC drivers' rail (switch decode, half-N inverters, top-node short) |
| VDDLS | supply | 1.08–1.32 V | the up-shifters' rail |
| VDDD | supply | 1.08–1.32 V | the logic's rail; in the analog top only the static TRIM and TAP gates |
| VSS | ground | | |

The conversion logic, `sar_ctrl` (on VDDD, 1.2 V):

| port | direction | function |
|---|---|---|
| clk | in | 1.2 MHz conversion clock, 12 cycles a conversion |
| rst_n | in | asynchronous reset, active low; the first rising edge after it starts a frame |
| pm, pap, pan, valid | in | the detectors' decisions from PMH, PAPH, PANH, VALIDH |
| tap[1:0] | in, static | band select: the band [A, A+B] of `rtl/sar_pkg.sv` for the tap |
| samp, sampt, fire | out | to SAMP, SAMPT, FIRE |
| dac[9:0] | out | code D to D9..D0 |
| code[9:0] | out | result of the last conversion, held until the next one |
| done | out | high for one cycle with a new code |
| ncomp[3:0] | out | comparisons that the last conversion took (1..10) |
| ninv[3:0] | out | invalid captures in the last conversion |
| inv_total[7:0] | out | invalid captures since reset, saturating at 255 (for the self-test of a later release) |

## 3. Supplies and operating range

| quantity | range | nominal |
|---|---|---|
| VDDA | 0.75–0.85 V | 0.80 V |
| VDDD, VDDDAC, VDDLS (the 1.2 V rail) | 1.08–1.32 V | 1.20 V |
| temperature | 0–70 °C | 27 °C |
| IBIAS | | 100 nA into the pin |
| clock | | 1.2 MHz (833 ns a cycle), 12 cycles a conversion: 100 kS/s |
| input | VINP, VINN each 0…VDDA around VDDA/2 | |

Sign-off corners (`signoff/mikaso.limits.toml`): tt (VDDA 0.80 V, VDDD 1.20 V, 27 °C),
ss_0v75_0c (slow process, resistors and capacitors at their worst-case corner, VDDA 0.75 V, VDDD
1.08 V, 0 °C) and ff_0v85_70c (fast, best-case, VDDA 0.85 V, VDDD 1.32 V, 70 °C). The benches feed VDDA through a regulator,
board and bond-wire path (1 µF, 3 nH, 1 pF pad, 1 Ω route), the 1.2 V rails from ideal sources,
IBIAS from a 100 nA source with 100 MΩ and 1 pF, and the inputs through 1 kΩ.

## 4. The timing of a frame

A conversion is a frame of 12 cycles of the 1.2 MHz clock (`rtl/sar_ctrl.sv`, architecture
section 3). Comparison i (i = 1…10) takes cycle i:

| cycle | rising edge that starts it | falling edge (mid-cycle) | level during the cycle |
|---|---|---|---|
| 0 | new frame: SAMP and SAMPT rise, LB = 0, UB = 1023, D = 512 | SAMPT falls: **the sampling instant** | tracking (SAMP high) |
| 1 | SAMP falls; the DAC takes D = 512 | FIRE rises (the DAC has settled 417 ns) | DAC settles, then the lines race |
| 2…10 | capture of the previous comparison: PM, PAP, PAN, VALID taken, LB and UB updated, FIRE falls (lines and detectors reset; row vcdl_reset: within 20 ns), the next D to the DAC | FIRE rises | DAC settles, then the lines race |
| the cycle the last capture starts | DONE rises for this one cycle; CODE, NCOMP, NINV updated | no FIRE for the rest of the frame | idle |
| 11 | capture of comparison 10 if it ran; otherwise spare | | |

- Each comparison has 417 ns of DAC settling (D at the rising edge to FIRE at the falling edge)
  and 417 ns of race (FIRE to the capturing rising edge).
- A conversion ends when LB = UB, after at most 10 comparisons; DONE is high during the cycle that
  the last capture's edge starts, at the latest cycle 11.
- Bound updates are the four cases of "Analog to Digital Converter Design", section 3.2 (Table 3.1,
  Figure 3.6), with 12-bit guarded sums (section 3.3) and the code-update cell of section 3.4. A
  capture without VALID, or a contradictory state (PAP = 1 with PM = 0, PM = 1 with PAN = 0),
  takes the plain binary step from PM alone and is counted in NINV and INV_TOTAL.
- FIRE and SAMPT are each the XOR of a rising-edge and a falling-edge flip-flop, so neither
  glitches.

## 5. Trim and tap

**Trim** (`mikaso/trim.py`, product code; specification: set per corner). TRIM[4:0] loads line P
with binary-weighted capacitance (31 unit MIMs; line N carries an identical field fixed at code
13); more trim makes line P slower, so PM falls from 1 to 0 as the code rises. The procedure:

1. Input shorted (VINP = VINN = VDDA/2), TAP at its setting, D = 512. One comparison is the
   frame's first one with a shorter tracking phase (`benches/adc_deck.py`: SAMPT falls, then SAMP
   with D = 512 applied, FIRE after 417 ns of settling, PM taken 417 ns after FIRE).
2. Five successive-approximation steps on TRIM[4:0] (first code 16) find the highest code that
   answers PM = 1; then its neighbour above is asked once more. A code of 0 is asked too when
   every step answered 0.
3. Each answer is the majority of an odd number of comparisons (`votes`): 1 in the simulator,
   whose devices are silent; more on a tester, whose comparator is noisy at the flip (the tests
   use 5 at a quarter-step of input noise). A neighbour that disagrees with the five steps is
   taken as noise at the flip.
4. The result is the highest code with PM = 1: the main detector's flip lies between it and the
   next code, at or below the product's trim condition. TRIM is set to it (static pins).
5. No flip inside 0…31 (PM the same at every code) or an answer that is not 0/1 is an error
   (`TrimError`): the die is not trimmed.

The search drives any function `compare(code)` that sets TRIM, makes one comparison and returns
PM: in `benches/adc.py` an ngspice session of the whole analog top at the corner (votes = 1),
with the logic's outputs replaced by sources that apply the frame's first comparison; on silicon
a tester's. The logic of this release has no test mode that applies D = 512 and brings PM out
alone: a tester reads the comparison through a route that this release does not define.

The specification trims at each corner. A die trimmed once at 27 °C keeps a temperature drift,
recorded in doc/band.md (trim drift, design review R11).

**Tap.** TAP[1:0] = 10 (the taps after stage 6), a pin fixed from the corner runs (`make band`,
doc/band.md). For this tap `rtl/sar_pkg.sv` holds A = 10 and B = 13: the auxiliary detectors flip
inside [A, A+B] = [10, 23] LSB from the main detector's flip, which holds the trimmed flips of
8 mismatch samples at mean ∓ 4σ (10.15 … 22.64 LSB) at the three corners, at 0.75 V / 70 °C and
0.85 V / 0 °C, each at VDDD 1.08 and 1.32 V. The other taps: 00 fits [41, 102] LSB and 01
[14, 34] LSB; 11 is not usable (its flips reach −0.44 LSB).

## 6. Results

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

The README has the transistor figures behind these rows at each corner (trim codes, power parts,
the DAC's and the lines' budgets, capture margins, the supply path), the model's recorded runs
(DNL/INL by code density, SNDR over amplitude, at the band's edges and at 0.75 V / 70 °C and
0.85 V / 0 °C) and the logic's bench and flow. In short, from the model: DNL −0.16 … +0.62 LSB,
INL −0.44 … +0.47 LSB, no missing code (`make model-long CORNER=ss_0v75_0c`, sample 1, 131,072
conversions); SNDR 57.50 … 58.02 dB at 0.75 V / 70 °C and 58.06 … 58.91 dB at 0.85 V / 0 °C
(`make model-band`, 4 samples each).

## 7. Figures

| file | what it shows | the run that makes it |
|---|---|---|
| `doc/dc_error.png` | code − ideal code of the eight DC inputs after trim, at each corner; transistors, drawn core extracted (adc bench) | the CI run of commit 01a46de (`signoff run signoff/mikaso.toml`), drawn by `make plots PLOTS_RUN=<its build/signoff/mikaso>` |
| `doc/mc_pd_offset.png` | main detector offset before and after trim, and both auxiliary flips, for the 40 mismatch samples at ss_0v75_0c; transistors, extracted core (mc_pd bench) | the same run, `make plots` |
| `doc/mc_pd_histogram.png` | the histogram of the main detector's offset of those 40 samples before and after trim, with the ±2 mV limit; transistors, extracted core (mc_pd bench) | the same run, `make plots` |
| `doc/layout.png` | the drawn core (KLayout, the kit's layer colours) | `make layout` (layout/mikaso_core.py), drawn by `make plots` (layout/plot.py) |
| `doc/model_transfer.png` | on top, the error of the codes of an 8,192-point ramp against the ideal code; below, DNL and INL against code by the code-density (sine histogram) method, INL against the end-point line; from the model, calibrated at ss_0v75_0c, sample 1 | `make model-long CORNER=ss_0v75_0c` (benches/model_long.py, then `doc/plots.py model-transfer`) |
| `doc/model_spectrum.png` | the spectrum (dBFS) of the −1 dBFS, 1024-point sine at bin 137, SNDR and SFDR in the legend; from the model, calibrated at ss_0v75_0c, sample 1 | the model bench of the CI run named above (its `model_out.txt`), drawn by `make plots` (`doc/plots.py model-sine`) |
| `doc/model_comparisons.png` | the histogram of comparisons per conversion (1..10) of the same run, with the mean; from the model | the same run and command as the spectrum |

Each model plot's title names the command, the corner and the sample of its run and says that it
comes from the model; every figure printed on it is computed by `mikaso/measure.py`.
