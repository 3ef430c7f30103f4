# Mikaso: the project's review table

One row per finding: F1–F9 of the plan's review, and R1–R11 of the first release's review, each
with the test or run that shows it handled and that run's result in this release. "sign-off"
means `signoff run signoff/mikaso.toml` as CI runs it (`make test`, CI_RUN_TBD); its benches
simulate the drawn core extracted (Magic, from `make layout`) with the other cells as schematics,
unless a row says otherwise. Every figure is a transistor run in ngspice; none is from a model.

| # | finding | test or run | result in this release |
|---|---|---|---|
| F1 | decision path's sign inverted | adc bench, eight DC inputs on both sides of mid code (sign-off, each corner); the DAC's own bench prints the sign of TOPN - TOPP on both sides of mid code (`benches/dac.sp`, `sign_f1_ok`) | met at every corner: the eight codes come out within 1 LSB of ideal on both sides of mid code (511 and 513 for -0.0007 and +0.0013); the DAC bench's sign check passes at tt, ss and ff |
| F2 | line reset through the starved devices | `benches/vcdl.sp` (reset time, one control node at VCMR - 0.4 V, the other at VCMR + 0.4 V, both ways round; sign-off at each corner); adc inputs -0.12 and +0.18, whose searches change direction | reset 3.0 ns (tt), 5.5 ns (ss), 2.0 ns (ff), budget 20 ns (`signoff sim signoff/mikaso.toml vcdl --corner C`; the bench carries no row yet, see signoff/pending); the adc inputs -0.12 and +0.18 convert to 389 and 696 (ideal 389, 696) at every corner |
| F3 | split node driven below ground | adc bench prints the lowest and highest DAC node voltage (TOPP, TOPN, SPLITP, SPLITN) over both frames after the first sampling, each corner; `benches/dac.sp` at each corner | not met at the plan's -0.1 V: lowest node -0.114 V (tt), -0.210 V (ss), -0.160 V (ff), highest 1.031, 0.917, 1.204 V (within VDDA + 0.45 V); over both frames, the first of which starts from the bench's uic start (signoff/pending, dac_node_budget). No off reset device was seen to move a code: the errors stay within 1 LSB |
| F4 | stale, metastable and contradictory decisions | the RTL's own bench (`tests/rtl/tb_sar_ctrl.sv`, pytest): a capture without VALID and each contradictory state (13 cases in `tests/cases/rtl_invalid.txt`), each must end on the right code and be counted; the adc bench prints the capture margin (VALID at the logic to the capturing edge) at each corner | the RTL bench passes all 13 F4 cases (each on the right code, one invalid capture counted) and all 12,288 ideal conversions; capture margin 338 ns (tt), 281 ns (ss), 370 ns (ff); no capture without VALID in any adc run |
| F5 | band fitted only at the locked corners | `make band` | not run yet: the target is not built (signoff/pending, key `band`); TAP = 10 with [A, A+B] = [10, 22] LSB is set from the tt and ss flip points and the 40 ss mismatch samples (rows aux_band_pos, aux_band_neg) |
| F6 | up-shifter contention worst at sf | `make shifter-skew` (sf and fs, 0.75 V, 0 C, VDDD 1.32 V, 40 seeds each) | worst of 40 seeds 1.08 ns at sf and 1.24 ns at fs (limit 60 ns); a fixed -4 sigma pull-down at sf in a development copy of the cell gave 0.85 ns (not a sign-off figure) |
| F7 | offset budget counted 20 devices | pd_offset_trimmed and the untrimmed sigma (mc_pd, 40 samples at ss_0v75_0c, sign-off) | met: trimmed offset within -1.35 … -0.05 mV in all 40 samples (limit +-2 mV); untrimmed sigma 2.33 mV (budget 3.5 mV) |
| F8 | trim step grows with temperature | adc bench prints trim step and range at each corner (a linear estimate: the lines' skew at TRIM 0 and 31 over the gain at TRIM 16) | step not met: 1.26 mV at ss, 1.50 at tt, 1.67 at ff at the converter input (budget 0.9-1.0 at ss, at most 1.2 at ff); range 39, 46, 52 mV, which covers +-4 sigma of the untrimmed offset; the trimmed offset still meets +-2 mV (F7). Listed in signoff/pending (trim_step_budget) |
| F9 | CI would not fit 30 minutes | .ci/run prints each configuration's wall time; the searches run in one ngspice session per sample, the eight inputs as eight parallel runs | not met: CI took 3,920 s on 8 cores (`signoff run` 3,910 s) against the 30-minute aim; the 24 two-frame conversions dominate (about 10 CPU-minutes each) |
