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

This release is the whole converter as first-cut transistors, with the A-SAR logic co-simulated
at every corner. The core is not drawn yet, and the real-number model, the logic's own flow and
the planted faults are not built: `signoff/pending` lists all that is open.

## Block diagram

```
                 SAMP  SAMPT                    FIRE   TRIM[4:0] TAP[1:0]
                   │     │                        │        │       │
 VINP ─► dac_half P (D)  ├─ TOPP ─► CTLN ─┐   ┌───▼────────▼───────▼──┐   PM, PAP, PAN   ┌────────┐
                   │   eqsw               ├──►│ mikaso_core            ├─────────────────►│ ls_up  │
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

| block | file | what it is |
|---|---|---|
| `dac_sw`, `dac_swl` | `cells/` | bottom-plate switches: TG for sampling (MSB array and termination unit), rail PMOS and NMOS, skewed break-before-make decode on the DAC drivers' 1.2 V rail |
| `dac_half` | `cells/` | 16/8/4/2/1 Cu + termination Cu (sampling VIN), bridge Cu, 16/8/4/2/1 Cu LSB array; Cu = 3.7 µm × 3.7 µm cap_cmim, 21 fF |
| `eqsw`, `bias` | `cells/` | top-node short; IBIAS diode (VBN) and the replica that sets VCMR |
| `steer`, `vcdl_stage`, `tapmux`, `trim_cap`, `vcdl` | `cells/` | the delay-line pair: ten stages a line, taps after stages 2/4/6/8, trim caps on line P and a fixed mid-code copy on line N |
| `pd`, `valid3`, `mikaso_core` | `cells/` | three binary phase detectors with VALID, their combiner; the future drawn core |
| `ls_up`, `mikaso_analog` | `cells/` | cross-coupled up-shifters; the whole analog top |
| `sar_pkg`, `sar_ctrl`, `sar_cosim` | `rtl/` | the 12-cycle frame, bound updates of cases 1–4 with 12-bit guarded sums, the code-update cell, DONE, the counted plain binary step on an invalid capture; the one-vector wrapper for d_cosim |
| `mikaso/trim.py` | `mikaso/` | the production trim: shorted input, D = 512, binary search of TRIM to the main detector's flip, driving any comparator function |

## Results

Every figure here is from the transistor schematics (hand-written SPICE with junction areas and
estimated wire loads, no layout extracted), from the sign-off run that `make test` makes
(`signoff run signoff/mikaso.toml`, as in CI) unless the row names another command. No figure
comes from a model: the model is not built. Limits are the specification's; "budget" marks the
plan's own targets. The vcdl and dac benches carry no row yet, so `signoff run` does not run
them; their rows name the `signoff sim` command that made them.

| figure | tt (0.80 V, 27 °C) | ss_0v75_0c | ff_0v85_70c | limit | run |
|---|---|---|---|---|---|
| DC error, eight inputs after trim (LSB) | 1 | 1 | 1 | ≤ 2 at tt (dc_error_typical), ≤ 4 at each corner on the extracted core (dc_error) | adc, each corner |
| codes for −0.47, −0.31, −0.12, −0.0007, +0.0013, +0.18, +0.33, +0.47 (ideal 30, 194, 389, 511, 513, 696, 849, 993) | 31, 195, 389, 511, 513, 696, 850, 993 | 31, 194, 389, 511, 513, 696, 850, 993 | 31, 194, 389, 511, 513, 696, 850, 993 | | adc |
| power, VDDA + shifters' VDDD + DAC drivers' VDDD, whole second frame, mean of eight (µW) | 1.411 | 1.177 | 1.927 | ≤ 3 at tt (power) | adc |
| comparisons per conversion, mean of the eight | 8.50 | 8.38 | 8.50 | 9.4 on the model's sine (comparisons, not built) | adc |
| captures without VALID or contradictory | 0 | 0 | 0 | 0 (valid_path, the project's row) | adc |
| trim code found (shorted input, D = 512) | 15 | 15 | 15 | | adc |
| trim range / step at the converter input (mV, linear estimate) | 46.5 / 1.50 | 39.0 / 1.26 | 51.7 / 1.67 | budget: range ≥ ±4σ, step 0.9–1.0 at ss, ≤ 1.2 at ff: step not met | adc |
| line gain (ns/mV at the converter input) | 1.54 | 3.11 | 0.83 | budget ≥ 1 at ss | adc |
| lowest / highest DAC node (V) | −0.114 / 1.031 | −0.210 / 0.917 | −0.160 / 1.204 | budget −0.1 … VDDA + 0.45: lowest not met | adc |
| capture margin, VALID at the logic to the capturing edge (ns) | 338 | 281 | 370 | > 0 | adc |
| common-mode delay / gain at the line input / reset time (one control node at VCMR − 0.4 V, the other at VCMR + 0.4 V) | 76.0 ns / 1.69 ns/mV / 3.0 ns | 133.4 ns / 3.43 ns/mV / 5.5 ns | 43.8 ns / 0.88 ns/mV / 2.0 ns | budget 40–150 ns; ≥ 1 ns/mV at ss; reset ≤ 20 ns | `signoff sim signoff/mikaso.toml vcdl --corner C` |
| DAC: settling error 300 ns after the worst step (LSB); k; F1 sign | 0.033; 0.942; right | 0.028; 0.945; right | 0.48 (leakage drift); 0.939; right | budget < 1/4 LSB at ss | `signoff sim signoff/mikaso.toml dac --corner C` |

Mismatch at ss_0v75_0c (`signoff run`, mc_pd, 40 fixed seeds; mV of CTLP − CTLN at the line pair's
input; the converter's LSB there is 1.385 mV):

| figure | result | limit |
|---|---|---|
| main detector offset after trim, worst of 40 | −1.35 mV (sample 12); all 40 between −1.35 and −0.05 mV, mean −0.60 | within ±2 mV (pd_offset_trimmed) |
| untrimmed offset sigma (mean) | 2.33 mV (mean −0.40 mV); extremes −3.83 and +7.65 mV | printed; budget σ ≤ 3.5 mV |
| upper auxiliary flip, min … max | 18.25 … 21.88 mV (mean 20.0, σ 0.94) | [13.8, 30.5] mV, the band of TAP = 10 (aux_band_pos, the project's row) |
| lower auxiliary flip, min … max | −23.03 … −19.98 mV (mean −21.3, σ 0.81) | [−30.5, −13.8] mV (aux_band_neg) |
| trim codes found | 9 … 19 (mean 15.9) | |

Up-shifters, slower edge, 40 samples each (`signoff run`, mc_shift at ss_0v75_0c; `make shifter-skew`
at sf and fs, 0.75 V, 0 °C, VDDD 1.32 V): worst 1.82 ns at VDDD 1.08 V and 1.47 ns at 1.32 V (ss, the rising edge); worst 1.08 ns at sf and 1.24 ns at fs (limit 60 ns, shifter_delay).

CI's wall time for this release: 3,920 s on 8 cores (`signoff run` 3,910 s), against the
specification's aim of 30 minutes (design-review F9): the 24 co-simulated conversions take about
10 CPU-minutes each and the 40 mc_pd samples about 6. The aim is missed and stated here.

Plots (`python3 docs/plots.py build/signoff/mikaso` after `make test`; schematic; generated files):

![DC error of the eight inputs at each corner](docs/dc_error.png)
![mc_pd: offsets and auxiliary flips of the 40 samples](docs/mc_pd_offset.png)

## What this project needs, and the two commands

`signoff` (the project's sign-off command, on PATH here) judges every row of the specification;
its last line is the verdict, and only **SIGNOFF PASS** is signed off. This release ends
**SIGNOFF OPEN**: everything that fails is in `signoff/pending`. It also needs ngspice 45 with
its shared library, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the IHP
SG13G2 kit under `$PDK_ROOT`.

- `make sim` (CORNER=tt by default; also ss_0v75_0c, ff_0v85_70c): the production trim at the
  corner, then the whole converter on the eight DC inputs of `tests/cases/dc_inputs.txt`, each as
  two frames from a 1.2 MHz bench clock, the SAR logic co-simulated through d_cosim and Verilator;
  prints each code against its ideal code.
- `make test`: installs pytest and numpy with pip, runs the pytest suite (trim search, the adc bench's measurements, the RTL's own bench in
  Icarus), then `signoff run` whole on each configuration in `signoff/`.

Recorded targets outside CI: `make mc BLOCK=pd CORNER=ss_0v75_0c` (40 mismatch samples),
`make trim SAMPLE=17` (the trim on one mismatch sample, each step printed), `make shifter-skew`
(design-review F6). `make layout`, `make model-sndr` and `make band` are not built yet and say so.

## Documents

- `docs/review.md`: the plan's review findings F1–F9, each with its test or run and result.
- `doc/design_review.rst`: the cases of the plan's second review.
- `docs/design-notes.md`: each design failure met, its cause and fix.
- `docs/dc_error.png`, `docs/mc_pd_offset.png`: generated by `docs/plots.py` from a sign-off run's logs.
- `signoff/pending`: every row, budget and part not met or not built yet, with its best figure.
