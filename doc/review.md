# Mikaso review record

## 1. Scope and runs

This record gives each finding of the reviews with the test or run that answers it and that run's
result in this release: F1–F9 of the plan's review, R1–R11 of the first release's review and
R12–R18 of the second's. "Sign-off" means `signoff run signoff/mikaso.toml` as CI ran it on a
clean clone of commit d1d1ddd (`bash .ci/run`, empty HOME, 2,533 s; the README gives its verdicts;
CI on cd9f77d and b5f9b61 gave the same figures but dac_weights'), with `signoff/mikaso_core.toml` in the same run. Its transistor benches simulate the
drawn core extracted by Magic, with the DAC, bias and up-shifters as schematics, unless a row says
otherwise. A figure is a transistor run in ngspice unless the row says "model"
(model/mikaso_model.sv, calibrated by transistor runs of the same corner and sample) or "logic"
(the RTL in Verilator, Icarus or the kit's OpenROAD flow). A run outside the sign-off is named by
its command. CI on a clean clone of b5f9b61 passed in 2,517 s with the same verdicts. In that
clone, `signoff run signoff/mikaso_core.toml --release` ended SIGNOFF PASS and `signoff run
signoff/mikaso.toml --release` SIGNOFF FAIL, with dac_droop and supply_states_vdda its only
failing items (R5, R12, R18).

## 2. The plan's review

The findings of the plan's review, F1–F9, are answered as follows.

| # | finding | test or run | result in this release |
|---|---|---|---|
| F1 | decision path's sign inverted | adc bench, eight DC inputs on both sides of mid code (sign-off, each corner); row dac_sign_f1 (the dac bench, sign of TOPN − TOPP on both sides of mid code, each corner); logic: the logic bench converts one input for each of the four cases of Table 3.1 with its known case, bounds and next code (tests/cases/logic_cases.txt) | met: the eight codes lie within 1 LSB of ideal at every corner (30, 194, 389, 511, 513, 696, 850, 993 at tt; 31, 195, 389, 511, 513, 696, 850, 993 at ss; 31, 194, 389, 511, 513, 696, 850, 993 at ff; ideal 30, 194, 389, 511, 513, 696, 849, 993), 511 and 513 for −0.0007 and +0.0013; dac_sign_f1 met at tt, ss and ff; the four logic-bench cases pass (row logic_bench: 0 failures) |
| F2 | line reset through the starved devices | row vcdl_reset (`benches/vcdl.sp`, one control node at VCMR − 0.4 V and the other at VCMR + 0.4 V, both ways round; sign-off, each corner); adc inputs −0.12 and +0.18, whose searches change direction | met: reset 6.0, 11.8 and 3.6 ns at tt, ss and ff (budget 20 ns); −0.12 and +0.18 convert to 389 and 696 at tt, ss and ff (ideal 389 and 696) |
| F3 | split node driven below ground | rows dac_node_min and dac_node_max (dac bench, over the codes a search visits; sign-off, each corner); adc bench: lowest DAC node in the frame that converts, the tracking dip apart | met: dac bench −0.046, −0.047 and −0.046 V at tt, ss and ff (budget −0.1 V), highest 0.216, 0.063 and 0.350 V above VDDA (budget 0.45 V); adc bench, converting frame: −0.047, −0.049 and −0.047 V |
| F4 | stale, metastable and contradictory decisions | the RTL's own bench (`tests/rtl/tb_sar_ctrl.sv`, pytest): a capture without VALID, each contradictory state and the missed races of R13 (`tests/cases/rtl_invalid.txt`); logic: the logic bench forces VALID or VALIDM low with a stale PM, and each contradictory state, on the model's outputs (fourteen cases); the adc bench prints the capture margin; row valid_path | met: the RTL bench passes in pytest; each logic-bench F4 case ends at its exact code or within 1 LSB with its repeat counted (row logic_bench: 0 failures); capture margin 329.4, 275.2 and 361.5 (VALID) and 330.1, 276.6 and 361.8 (VALIDM) ns at tt, ss and ff; no capture without VALID in any adc run (valid_path 0). What the first release's benches could not show: they forced VALID low but left PM at the answer of the race in hand, so a capture without VALID read a right PM. The latch holds the last race's PM through the precharge, so a detector that misses its edge hands the logic the previous comparison's answer. Neither bench drove that case, and the logic stepped the wrong way on it (R13) |
| F5 | band fitted only at the locked corners | `make band` (8 samples a condition, extracted; doc/band.md), see R10; `make crossings`, see R15; model: `make model-long CORNER=ss_0v75_0c` with both flips moved to the band's edges, and `make model-band` at 0.75 V / 70 °C (ss) and 0.85 V / 0 °C (ff), 4 samples each, both of the previous release (band [10, 23]) | done: TAP = 10 holds [A, A + B] = [10, 25] LSB, which contains mean ∓ 4σ of every condition of both fits (10.10 … 24.17 LSB). Model, previous release: SNDR 58.90 / 58.91 and 59.12 / 59.15 dB with the flips at the lower / upper edge (samples 1 and 2 at ss); make model-band 57.50 … 58.91 dB (row 55 dB). Neither model run was repeated with the band of this release |
| F6 | up-shifter contention worst at sf | `make shifter-skew` (sf and fs, 0.75 V, 0 °C, VDDD 1.32 V, 40 samples each, schematic); row shifter_delay (sign-off, ss, 40 samples at each VDDD end); `make crossings` (mc_shift at the three crossings) | worst 1.08 ns at sf and 1.24 ns at fs (limit 60 ns); sign-off 1.60 … 1.82 ns at VDDD 1.08 V and 1.27 … 1.47 ns at 1.32 V ns; crossings at most 1.82 ns |
| F7 | offset budget counted 20 devices | rows pd_offset_trimmed and pd_offset_untrimmed_sigma (mc_pd, 40 samples at ss_0v75_0c, sign-off) | met: trimmed offset −0.805 … −0.076 mV (limit ±2 mV); untrimmed sigma 2.20 mV (budget 3.5 mV) |
| F8 | trim step grows with temperature | `MIKASO_TRIM_SWEEP=1 signoff sim signoff/mikaso.toml mc_pd --corner C --samples 2` at ss_0v75_0c and ff_0v85_70c (every code's flip, extracted); the adc bench prints a linear estimate of step and range at each corner | the sweep: largest step at the line input 0.920 and 0.866 mV at ss (the plan's 1.0 mV, met), 1.464 and 1.412 mV at ff (the plan's 1.2 mV, missed; listed as trim_step_budget in signoff/pending); monotonic, range 20.0–20.3 mV at ss and 28.4–28.5 mV at ff. At ff one unit on the node after stage 8 weighs about 1.6 times one on the node after stage 4, so the steps alternate (doc/design-notes.md) |
| F9 | CI would not fit 30 minutes | `.ci/run` prints each configuration's wall time; see R8 | CI on a clean clone of d1d1ddd, the machine to itself: 2,533 s, inside the issue's 45 minutes and over the 30-minute aim (the converter's sign-off 2,460 s: rows 2,306 s, three faults 153 s; the core's 204 s beside it); on b5f9b61 2,517 s. The rows' first 30 minutes are the adc bench at three corners and mc_pd's 40 samples; the model bench's eight samples take 4–5 minutes after them. CI on cd9f77d took 2,840 s with a development adc run beside it for 16 minutes, and CI on b2b990e 2,844 s before the changes of R8 |

## 3. The first release's review

The findings of the first release's review, R1–R11, are answered as follows.

| # | finding | test or run | result in this release |
|---|---|---|---|
| R1 | trim rounds one way | a finer trim step (trim_cap split over two nodes); mc_pd, 40 samples at ss (sign-off); `MIKASO_ADC_CASES=tests/cases/dc_inputs_mid_code.txt MIKASO_ADC_HISTORY=0 signoff sim signoff/mikaso.toml adc --corner C` (eight inputs each half an LSB from its transitions, extracted) | the residue stays one-sided but within one step: worst trimmed offset −0.805 mV over 40 samples. The eight mid-code inputs (commit 27522e0): at tt all eight exact (100, 250, 400, 505, 520, 640, 780, 950, TRIM 12); at ss_0v75_0c all eight one code high (101, 251, 401, 506, 521, 641, 781, 951, TRIM 11), because the residue passed half an LSB where the steps are 0.51 LSB on average. Not met at ss: listed in signoff/pending (midcode_exact_ss) |
| R2 | trim aborts on a noisy comparator | `tests/test_trim.py` (pytest in CI): 2,000 seeded fake dies with a quarter step of Gaussian input noise, with 1 and 5 votes; a never-flipping comparator and a garbled answer stay errors | 0 failed trims in 2,000 dies with either vote count; code errors −1/0/+1: 183/1,619/198 with one vote, 110/1,775/115 with five |
| R3 | mc_pd's trim condition is not the product's | mc_pd, core and drift benches trim at vdiff = −k·LSB/2 (the product's D = 512, shorted input) and report offsets from the ideal flip | pd_offset_trimmed −0.805 … −0.076 mV (sign-off, 40 samples); core_offset_trimmed −0.094, +0.004 and −0.253 mV at tt, ss and ff (mikaso_core sign-off) |
| R4 | k = 0.945 is the DAC bench's | adc bench measures k_top on the converter with the extracted core (sign-off, each corner); `mikaso/converter.py` holds it | k_top 0.8767, 0.8857 and 0.8653 at tt, ss and ff, as mikaso/converter.py holds; at the crossings 0.8694, 0.8822 and 0.8651 (doc/crossings.md) |
| R5 | the top-node droop figure comes from stand-ins | row dac_droop (`benches/dac.sp` with the real bias block and the extracted core as the tops' load; sign-off, each corner); `make dac-fs` (fs, 0.75 V, 70 °C) | not met: −0.104, −0.034 and −0.647 LSB at tt, ss and ff, −0.578 LSB at fs 0.75 V 70 °C (budget ±1/4 LSB), from −1.23 LSB at ff before R18's split reset. Listed in signoff/pending after three recorded attempts (R18) |
| R6 | the lowest DAC node counts the uic start | the adc bench starts each conversion from a settled tracking state and judges the frame that converts; the tracking dip is printed apart; row dac_node_min | −0.047, −0.049 and −0.047 V in the converting frame at tt, ss and ff, above −0.1 V |
| R7 | VDDA fed from an ideal source | adc bench: VDDA through a wearable's supply path (LDO output resistance, 1 µF, lead and bond-wire inductance, pad, route); 60 pF of cap_cmim on VDDA in mikaso_analog; the bench prints the droop's mean error over a race | mean error 0.007, 0.005 and 0.012 (the bound, if a whole race saw the peak, 0.19, 0.13 and 0.37) LSB at tt, ss and ff (budget 1/4 LSB); codes near full scale within 1 LSB |
| R8 | CI took 3,920 s | the adc bench prints CPU-minutes per phase; this release: the dac bench's largest step back at 5 ns, the dac_weights bench on a short code sequence, the two configurations side by side in `make test`; conversion frames at reltol 1e-3 tried and dropped (doc/design-notes.md) | see F9 |
| R9 | tidy the house | one folder doc/; one Corner class (benches/corner.py); `make trim SAMPLE=17` through the sign-off's mc_pd bench | done; the style of this release is R18's part 7 below |
| R10 | the band at the extremes | `make band`: 8 samples a condition at tt, ss, ff, ss 0.75 V 70 °C and ff 0.85 V 0 °C, each at VDDD 1.08 and 1.32 V, all four taps, extracted; benches/band_fit.py writes doc/band.md | 80 runs, no failure; TAP = 10: 10.15 … 22.64 LSB (mean ∓ 4σ). The crossings widened the band to [10, 25] (R15). Sign-off aux_band rows: 12.87 … 15.87 LSB at ss over 40 samples, inside [10, 25] |
| R11 | trim at one temperature | `make band`'s drift run (benches/drift.py, tt, 8 samples, extracted): trimmed at 27 °C, flips at 0 °C and 70 °C with the code kept | drift −0.25 … +0.39 mV at 0 °C and −0.66 … +0.36 mV at 70 °C; stated in the datasheet |

## 4. The second release's review

The findings of the second release's review, R12–R18, are answered as follows.

| # | finding | test or run | result in this release |
|---|---|---|---|
| R12 | a supply state joins VDDA to both input pins | the supply bench (`benches/supply.sp`, sign-off, each corner): `mikaso_analog` with VDDA up and every 1.2 V rail at 0, with VDDDAC alone at 0 (tracking and converting), and with VDDA at 0 and the 1.2 V rails up (pins at 0 and at the corner's VDDA/2), each held 4 µs, currents averaged over the last 2 µs, IBIAS at 0; rows supply_states_pins and supply_states_vdda | before the change 189–213 µA a pin at tt, 36–87 µA at ss and 281–296 µA at ff (the same deck on the previous switches). After it (PMOS gates driven from VMAX, the larger of VDDA and VDDDAC): input pins at most 0.889, 0.042 and 34.6 nA at tt, ss and ff, met; VDDA at most 6.34, 0.285 and 211 nA, missed at ff, where the core alone leaks 110–114 nA and each DAC half 25–57 nA in normal operation. Two attempts, both dropped (`signoff sim signoff/mikaso.toml supply --corner ff_0v85_70c` on copies of b5f9b61): the DAC's rail NMOS stacked, 198 nA; that and every VBN-gated NMOS of the bias and steering pair at twice its L, 186 nA on the schematic core (215 nA on the schematic baseline). Listed in signoff/pending. With IBIAS flowing and the 1.2 V rails at 0, VDDA draws 0.52 (tt), 0.32 (ss) and 0.87 (ff) µA, printed for the next issue's enable |
| R13 | a capture without VALID steps on a stale PM | the main detector's VALID out of the drawn core (VALIDM) on a fifth up-shifter; `sar_ctrl` holds the bounds on a miss and repeats the comparison; the RTL bench, the logic bench and the model hold PM, PAP and PAN through the precharge, as the latch does; RTL bench: one miss at each of comparisons 1–10 for every code at TAP = 10, and kinds 4 and 5 of `tests/cases/rtl_invalid.txt`; logic bench: seven cases with VALID and VALIDM low and a stale PM; adc at ss_0v75_0c with IBIAS at 30, 27, 22 and 18 nA (`MIKASO_ADC_IBIAS=I MIKASO_ADC_WORKERS=3 signoff sim signoff/mikaso.toml adc --corner ss_0v75_0c`, extracted, band [10, 24]) | the previous release's RTL with a detector that holds its last answer reads 389 as 255 and 696 as 768 (Icarus); this release reads 389 and 696. RTL bench 22,547 checks passed; logic bench 0 failures. At 30 and 27 nA every code within 1 LSB (one miss at 27 nA, repeated and resolved); at 22 nA seven misses, all recovered, codes within 1 LSB; at 18 nA every input missed 5–11 times and all eight conversions were flagged (codes off by up to 8 LSB, each flagged). No code was off by more than 1 LSB unflagged |
| R14 | rst_n's release is assumed synchronous | a two-flop reset synchroniser in `sar_ctrl` (asserts at once, releases on a rising edge); the reset test (`benches/reset_tb.sv`, Icarus) releases rst_n at 52 phases (48 over one period, and on each edge and 1 ps either side of it) and checks the first frame's start, SAMPT and SAMP edges, DONE's cycle, code and FLAG; rows logic_reset_phases and logic_reset_releases; the flow bench | 52 releases, 0 frame failures, 0 unknown outputs (rows met); a copy without the second flop failed all 52 (development run). Flow: 0 route violations, setup slack +115.06 / +115.86 ns and hold slack +0.342 / +0.090 ns at slow / fast with the 5 % derate |
| R15 | the band at the crossings of MOS and passives | `make crossings` (benches/crossings.toml and crossings_core.toml): vcdl, dac, core, mc_shift (40 samples at each VDDD end) and the adc bench's k on one input at slow MOS with best-case passives (0.75 V, 0 °C), fast MOS with worst-case passives (0.85 V, 70 °C) and fast MOS at 0.75 V, 70 °C; the band bench (8 samples at each VDDD end) at the two crossings of the band's extremes and at fast MOS, 0.75 V, 70 °C; records doc/crossings.md and doc/band_crossings.md, regenerated from the same runs after the band was widened | every vcdl, core and mc_shift row met at every crossing; the dac rows met except dac_droop at the two fast crossings (−0.623 and −0.572 LSB, −0.584 at VDDD 1.08 V), the same miss as at ff (R5); k within 0.002 of mikaso/converter.py. The band: TAP 10's upper flip at fast MOS, 0.75 V, 70 °C, VDDD 1.32 V had mean + 4σ = 24.17 LSB, outside [10, 24], so sar_pkg's B became 15 ([10, 25], 4.3σ there) and TAP 00 and 01 took the crossings' fit (doc/design-notes.md) |
| R16 | the VDDA decoupling exists only in the schematic | not built in this release: the analog top is not drawn yet | open (signoff/pending, vdda_decoupling_placement): the 60 pF is placed when the analog top is drawn |
| R17 | the kit's two rules are not measured by the project | `layout/rules.py` (klayout.db) on every drawn cell of the core: the largest distance from N+ active outside an n-well to a substrate tie (LU.b) and the smallest space beside a wide line on Metal1 to Metal5 and TopMetal2; `make rules` in `make test` (CI); `tests/test_rules.py` draws a case of each rule at test time and checks that the script fails on it and passes a clean variant | LU.b 17.60 µm worst (tapmux, bar 20 µm); M5.f 0.990 µm on mikaso_core (bar 0.6 µm); no wide-line neighbour within twice the bar on Metal1 to Metal4 and no line wider than 10 µm there; no TopMetal2. In pytest the drawn cases fail (N+ active 25 µm from its tie, Metal1 at 0.2 µm, Metal3 at 0.5 µm between 11 µm lines over 12 µm, TopMetal2 at 4 µm between 6 µm lines over 60 µm) and their clean variants pass |
| R18 | signoff/pending holds what a release cannot carry | dac_droop: three recorded attempts (doc/design-notes.md): a split reset of two minimum-L NMOS in series (kept), three times the top capacitance (dropped), a smaller steering pair (dropped); trim_step_budget: the sweep of F8; trim_test_mode: `MIKASO_ADC_TRIM=conversions MIKASO_ADC_WORKERS=1 signoff sim signoff/mikaso.toml adc --corner tt` (extracted, logic co-simulated); style: every source file and document brought to the specification's Style paragraph | dac_droop: −1.23 → −0.644 LSB at ff (−0.337 with three times the capacitance, which broke dac_node_min at ss and cost 0.25 µW; −0.572 with a 1.48 times smaller pair); the rest is the conducting pair device's gate current in triode, which doubles for every 50 mV of the high top; it stays in signoff/pending for the review. Trim step: met at ss, missed at ff (F8); it stays pending. Trim route: five conversions found TRIM = 12, the direct search's code; the datasheet gives the procedure, and trim_test_mode left the list. Style: each source file carries one ruled banner, and the documents have numbered sections |
