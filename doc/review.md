# Mikaso: the project's review table

One row per finding: F1–F9 of the plan's review, and R1–R11 of the first release's review, each
with the test or run that shows it handled and that run's result in this release. "sign-off"
means `signoff run signoff/mikaso.toml` as CI ran it on a clean clone of commit 01a46de
(`bash .ci/run`, empty HOME; see the README for its wall time and verdict; `signoff/mikaso_core.toml`
in the same run); its transistor benches simulate the drawn core extracted (Magic, from `make
layout`) with the DAC, bias and up-shifters as schematics, unless a row says otherwise. A figure
is a transistor run in ngspice unless the row says "model" (model/mikaso_model.sv, calibrated by
transistor runs of the same corner and sample) or "logic" (the RTL in Verilator or Icarus).

| # | finding | test or run | result in this release |
|---|---|---|---|
| F1 | decision path's sign inverted | adc bench, eight DC inputs on both sides of mid code (sign-off, each corner); the dac bench's row dac_sign_f1 (sign of TOPN - TOPP on both sides of mid code, sign-off, each corner); logic: the logic bench (benches/logic_tb.sv around the model, Verilator) converts one input for each of the four cases of Table 3.1 with its known case, bounds and next code (tests/cases/logic_cases.txt) | met: the eight codes lie within 1 LSB of ideal at every corner, 511 and 513 for -0.0007 and +0.0013; dac_sign_f1 met at tt, ss and ff; the four logic-bench cases pass (row logic_bench: 0 failures) |
| F2 | line reset through the starved devices | row vcdl_reset (`benches/vcdl.sp`, one control node at VCMR - 0.4 V, the other at VCMR + 0.4 V, both ways round; sign-off at each corner); adc inputs -0.12 and +0.18, whose searches change direction | met: reset 6.0 ns (tt), 11.9 ns (ss), 3.7 ns (ff), budget 20 ns; -0.12 and +0.18 convert to 389 and 696 at tt and ss, 388 and 696 at ff (ideal 389, 696) |
| F3 | split node driven below ground | adc bench: lowest and highest DAC node in the frame that converts (dac_node_min_v, dac_node_max_v) and the tracking dip apart; rows dac_node_min and dac_node_max (dac bench, over the codes a search visits; sign-off, each corner) | met: lowest node in the converting frame -0.054 V (tt), -0.052 V (ss), -0.071 V (ff); dac bench -0.052, -0.050, -0.071 V (budget -0.1 V), highest 0.22, 0.06, 0.35 V above VDDA (budget 0.45 V). The tracking dip after a full-scale step reaches -0.168 V at ss (R6) |
| F4 | stale, metastable and contradictory decisions | the RTL's own bench (`tests/rtl/tb_sar_ctrl.sv`, pytest): a capture without VALID and each contradictory state (13 cases in `tests/cases/rtl_invalid.txt`); logic: the logic bench forces VALID low, PAP = 1 with PM = 0 and PAN = 0 with PM = 1 at one comparison on the model's outputs (seven cases); adc bench prints the capture margin at each corner; row valid_path | the RTL bench passes (pytest in CI, with the band of make band); each logic-bench F4 case ends at its exact code with the capture counted (row logic_bench: 0 failures); capture margin 329.6 ns (tt), 275.7 ns (ss), 361.6 ns (ff); no capture without VALID in any adc run (valid_path 0) |
| F5 | band fitted only at the locked corners | `make band` (8 samples a condition, extracted; doc/band.md), see R10; model: `make model-long CORNER=ss_0v75_0c` runs the sine with both flips moved to the band's lower edge (10 LSB) and upper edge (23 LSB), the rest of each sample's calibration kept; `make model-band`, the model bench at 0.75 V / 70 C (ss) and 0.85 V / 0 C (ff), 4 samples each | done: TAP = 10 with [A, A+B] = [10, 23] LSB holds mean -/+ 4 sigma of every condition; sar_pkg's four entries from the fit. Model, samples 1 and 2 at ss: SNDR 58.90 / 58.91 and 59.12 / 59.15 dB with the flips at the lower / upper edge, 8.45 / 8.57 comparisons (the band's edges cost no SNDR). make model-band: SNDR 57.50 ... 58.02 dB at 0.75 V / 70 C, 58.06 ... 58.91 dB at 0.85 V / 0 C (row 55 dB), 8.88 ... 8.98 comparisons |
| F6 | up-shifter contention worst at sf | `make shifter-skew` (sf and fs, 0.75 V, 0 C, VDDD 1.32 V, 40 seeds each; first release, schematic); shifter_delay in the sign-off (ss, 40 samples at each VDDD) | first release: worst 1.08 ns at sf and 1.24 ns at fs (limit 60 ns), not run again (the shifter did not change); sign-off: worst 1.82 ns at VDDD 1.08 V, 1.47 ns at 1.32 V |
| F7 | offset budget counted 20 devices | pd_offset_trimmed and the untrimmed sigma (mc_pd, 40 samples at ss_0v75_0c, sign-off) | met: trimmed offset -0.808 … +0.019 mV (limit +-2 mV); untrimmed sigma 2.19 mV (budget 3.5 mV) |
| F8 | trim step grows with temperature | adc bench prints trim step and range at each corner (a linear estimate at the converter input); `MIKASO_TRIM_SWEEP=1 signoff sim signoff/mikaso.toml mc_pd --corner ss_0v75_0c --samples 2` (every code's flip, extracted) | mean step 0.92 mV (tt), 0.75 (ss), 1.11 (ff) at the converter input, range 28.6, 23.1, 34.5 mV; the sweep: steps 0.48-0.92 mV at the line input (the log law; largest at code 0), range 20.0-20.3 mV, monotonic. The plan's 0.9-1.0 mV at ss holds only near code 0: listed in signoff/pending (trim_step_budget); <= 1.2 at ff is met |
| F9 | CI would not fit 30 minutes | `.ci/run` prints each configuration's wall time; see R8 | 3,115 s with the model, the logic's bench and flow and four faults: inside CI's 120 minutes, over the 30-minute aim |
| R1 | trim rounds one way | a finer trim step (trim_cap split over two nodes, R1 design notes); mc_pd 40 samples at ss (sign-off); adc codes at the three corners (sign-off); `MIKASO_ADC_CASES=tests/cases/dc_inputs_mid_code.txt MIKASO_ADC_HISTORY=0 signoff sim signoff/mikaso.toml adc --corner ss_0v75_0c --at temp=70` (eight inputs each half an LSB from its transitions, extracted) | the residual stays one-sided (a fixed skew on line N cannot move it: the search absorbs it, design notes) but within one step: worst trimmed offset -0.808 mV over 40 samples (mean -0.324), inside half of +-2 mV; at ss and 70 C all eight mid-code inputs convert to their ideal codes (100, 250, 400, 505, 520, 640, 780, 950); the locked inputs read 30, 194, 389, 511, 513, 696, 850, 993 at tt (one code high at 0.33, the first release had three) |
| R2 | trim aborts on a noisy comparator | `tests/test_trim.py` (pytest in CI): 2,000 seeded fake dies with a quarter step of Gaussian input noise, with 1 and 5 votes; a never-flipping comparator and a garbled answer stay errors | 0 failed trims in 2,000 dies with either vote count; code errors -1/0/+1: 183/1,619/198 with one vote, 110/1,775/115 with five; the other tests pass |
| R3 | mc_pd's trim condition is not the product's | mc_pd, core and drift benches trim at vdiff = -k.LSB/2 (the product's D = 512, shorted input) and report offsets from the ideal flip (benches/mc_pd.py, trim_and_flips) | pd_offset_trimmed -0.808 … +0.019 mV from the ideal flip (sign-off, 40 samples); core_offset_trimmed -0.096, +0.004, -0.353 mV at tt, ss, ff (mikaso_core sign-off) |
| R4 | k = 0.945 is the DAC bench's | adc bench measures k_top on the converter with the extracted core (sign-off, each corner); `mikaso/converter.py` holds it; mc_pd, band, drift and sar_pkg's comments convert with it | k = 0.8767 (tt), 0.8857 (ss), 0.8653 (ff); aux_band rows, doc/band.md and the README use it |
| R5 | the top-node droop figure comes from stand-ins | row dac_droop (`benches/dac.sp` with the real bias block and the extracted core as the tops' load; sign-off, each corner); `make dac-fs` (fs, 0.75 V, 70 C: benches/dac_fs.py writes its own header, because `signoff sim --at` cannot change the process; schematic core) | not met: -0.12 LSB (tt), -0.03 (ss), -1.23 (ff 70 C), -0.88 at fs 0.75 V 70 C (budget +-1/4 LSB); cause: the steering pair's gate tunnelling (93 pA at ff 70 C); the eight inputs still convert within 1 LSB at ff. Kept in signoff/pending (mikaso:spec:dac_droop) |
| R6 | the lowest DAC node counts the uic start | the adc bench starts each conversion from a settled tracking state and judges the frame that converts; the tracking dip is printed apart (dac_node_min_tracking_v); row dac_node_min (dac bench) | -0.054, -0.052, -0.071 V in the converting frame (tt, ss, ff), above -0.1 V; the tracking dip of -0.168 V at ss comes from the bottom plates' jump at a full-scale input step, not the uic start, and the previous-input case at ss reads the same code (31) as the settled start |
| R7 | VDDA fed from an ideal source | adc bench: VDDA through a wearable's supply path (LDO output resistance, 1 uF, 3 nH lead and bond wire, pad, 1 Ohm route; benches/adc_deck.py); 60 pF of cap_cmim on VDDA in mikaso_analog; the bench prints the droop's mean error over a race and its bound | mean error 0.007 (tt), 0.005 (ss), 0.012 (ff) LSB, bound if a whole race saw the peak 0.19, 0.13, 0.36 LSB (budget 1/4 LSB: the bound exceeds it at ff, the mean error does not); codes near full scale 30/993 at tt, 31/993 at ss, 30/992 at ff, within 1 LSB |
| R8 | CI took 3,920 s | profile: the adc bench prints CPU-minutes per phase; levers kept: settled start (one frame), the previous-input case at ss only, xtrtol, tmax 10 ns, secant flip search in mc_pd; KLU tried and dropped (design notes) | CI 3,115 s on 8 cores (limit 120 minutes, aim 30 missed): the converter's sign-off 2,929 s (rows 2,346 s, three faults 582 s), the core's 143 s; adc 44.2, 50.7, 44.4 CPU-minutes (tt, ss, ff) with the model's calibration (4-5 of them) beside the conversions; mc_pd 20-24 comparisons a sample; the model bench's eight samples about 300 s each on the loaded machine |
| R9 | tidy the house | one folder doc/; benches/corner.py (one Corner class); .ci/run installs pytest and numpy once; sar_pkg's comment rewritten from make band; `make plots` installs matplotlib; rows vcdl_* and dac_* in the sign-off; `make trim SAMPLE=17` runs the sign-off's mc_pd bench through `signoff sim signoff/mikaso.toml mc_pd --corner ss_0v75_0c --samples 17` and prints sample 17's log | done. Sample 17 of `make trim SAMPLE=17` gives the sign-off's sample 17: untrimmed -3.347 mV, trim code 18, trimmed -0.236 mV, auxiliary flips 18.426 and -20.567 mV (first through the former trim bench, which failed the 16 samples it skipped, design notes; then through mc_pd, the same figures in 23 comparisons) |
| R10 | the band at the extremes | `make band`: 8 samples a condition at tt, ss, ff, ss 0.75 V 70 C, ff 0.85 V 0 C, each at VDDD 1.08 and 1.32 V, all four taps, extracted; benches/band_fit.py writes doc/band.md | 80 runs, no failure; TAP = 10: 10.15 … 22.64 LSB (mean -/+ 4 sigma; lowest at ff 0.85 V 0 C, highest at ss 0.75 V 70 C): [A, A+B] = [10, 23] in sar_pkg, 9.34 comparisons on the sine at the band's middle; TAP 00 [41, 102], 01 [14, 34]; TAP 11 not usable (-0.44 LSB); sign-off aux_band rows met: 12.87 … 15.93 LSB at ss over 40 samples |
| R11 | trim at one temperature | `make band`'s drift run (benches/drift.py, tt, 8 samples, extracted): trimmed at 27 C, flips at 0 C and 70 C with the code kept | drift -0.25 … +0.39 mV at 0 C and -0.66 … +0.36 mV at 70 C (-0.11 mV per mV of untrimmed offset at 70 C, about -0.7 mV for a 3 sigma die); stated in the README |
