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

This release is the whole converter on transistors with the A-SAR logic co-simulated at every
corner, and the core (the delay-line pair with its steering pair, tap muxes and trim capacitors,
the three detectors and their VALID combiner) drawn: DRC-clean, LVS-matched and extracted, and
the converter's benches simulate the extracted core. The real-number model, the logic's own flow
and two of the four planted faults are not built: `signoff/pending` lists all that is open.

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

## Results

RESULTS_TBD

## The drawn core

![the drawn core, layout/mikaso_core.py (KLayout, the kit's layer colours)](doc/layout.png)

`make layout` writes build/layout/mikaso_core.gds (never committed); `make plots` draws
doc/layout.png from it. The two lines are mirror images about the steering pair, which sits with
its mirror loads in a common-centroid row with dummies; the three detectors are drawn alike and
symmetric; line N's fixed trim arrays are copies of line P's. Every port is labelled on metal in
the top cell. `signoff run signoff/mikaso_core.toml` judges it: CORE_TBD

## What this project needs, and the two commands

`signoff` (the project's sign-off command, on PATH here) judges every row of the specification;
its last line is the verdict, and only **SIGNOFF PASS** is signed off. The converter
(`signoff/mikaso.toml`) ends **SIGNOFF OPEN**: everything that fails is in `signoff/pending`. It
also needs ngspice 45 with its shared library, Verilator, Icarus Verilog, KLayout's Python module
(`$PYTHON_EXE`), Magic and Netgen (which signoff drives for DRC, extraction and LVS), Python 3
with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

- `make sim` (CORNER=tt by default; also ss_0v75_0c, ff_0v85_70c): the production trim at the
  corner, then the whole converter on the eight DC inputs of `tests/cases/dc_inputs.txt`, each one
  frame from a 1.2 MHz bench clock from a settled tracking state, the SAR logic co-simulated
  through d_cosim and Verilator, the core extracted; prints each code against its ideal code.
- `make test`: the pytest suite (trim search, the adc bench's measurements, the band fit, the
  RTL's own bench in Icarus), the drawn core's GDS, then `signoff run` whole on each configuration
  in `signoff/`. `.ci/run` installs pytest and numpy first and prints each configuration's wall
  time.

Recorded targets outside CI: `make mc BLOCK=pd CORNER=ss_0v75_0c` (40 mismatch samples),
`make trim SAMPLE=17` (the trim on one mismatch sample, each step printed, from `signoff sim`),
`make band` (the auxiliary band and the trim drift over the whole range, below), `make dac-fs`
(review R5), `make shifter-skew` (design-review F6), `make plots`. `make model-sndr` is not built
yet and says so.

## Documents

- `doc/review.md`: the plan's review findings F1–F9 and the first release's review R1–R11, each
  with its test or run and result.
- `doc/design_review.rst`: the cases of the plan's second review.
- `doc/band.md`: `make band`'s record, written by `benches/band_fit.py`.
- `doc/design-notes.md`: each design failure met, its cause and fix.
- `doc/dc_error.png`, `doc/mc_pd_offset.png`, `doc/layout.png`: generated by `doc/plots.py` and
  `layout/plot.py` (`make plots`).
- `signoff/pending`: every row, budget and part not met or not built yet, with its best figure.
