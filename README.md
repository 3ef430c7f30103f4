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

@RESULTS@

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
- `make test`: the pytest suite (trim search, the adc bench's measurements, the RTL's own bench in
  Icarus), then `signoff run` whole on each configuration in `signoff/`.

Recorded targets outside CI: `make mc BLOCK=pd CORNER=ss_0v75_0c` (40 mismatch samples),
`make trim SAMPLE=17` (the trim on one mismatch sample, each step printed), `make shifter-skew`
(design-review F6). `make layout`, `make model-sndr` and `make band` are not built yet and say so.

## Documents

- `docs/review.md`: the plan's review findings F1–F9, each with its test or run and result.
- `doc/design_review.rst`: the cases of the plan's second review.
- `docs/design-notes.md`: each design failure met, its cause and fix.
