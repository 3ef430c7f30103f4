# Mikaso: the project's review table

One row per finding F1–F9 of the plan's review, with the test or run that shows it handled and
that run's result in this release. "sign-off" means `signoff run signoff/mikaso.toml` as CI runs
it (`make test`); its figures are schematic-level transistor runs unless a row says otherwise.
Nothing here is extracted: the core is not drawn yet.

| # | finding | test or run | result in this release |
|---|---|---|---|
| F1 | decision path's sign inverted | adc bench, eight DC inputs on both sides of mid code (sign-off, each corner); the DAC's own bench prints the sign of TOPN - TOPP on both sides of mid code (`benches/dac.sp`, `sign_f1_ok`) | @F1@ |
| F2 | line reset through the starved devices | `benches/vcdl.sp` (reset time, one control node at VCMR - 0.4 V, the other at VCMR + 0.4 V, both ways round; sign-off at each corner); adc inputs -0.12 and +0.18, whose searches change direction | @F2@ |
| F3 | split node driven below ground | adc bench prints the lowest and highest DAC node voltage (TOPP, TOPN, SPLITP, SPLITN) over both frames after the first sampling, each corner; `benches/dac.sp` at each corner | @F3@ |
| F4 | stale, metastable and contradictory decisions | the RTL's own bench (`tests/rtl/tb_sar_ctrl.sv`, pytest): a capture without VALID and each contradictory state (13 cases in `tests/cases/rtl_invalid.txt`), each must end on the right code and be counted; the adc bench prints the capture margin (VALID at the logic to the capturing edge) at each corner | @F4@ |
| F5 | band fitted only at the locked corners | `make band` | not run yet: the target is not built (signoff/pending, key `band`); TAP = 10 with [A, A+B] = [10, 22] LSB is set from the tt and ss flip points and the 40 ss mismatch samples (rows aux_band_pos, aux_band_neg) |
| F6 | up-shifter contention worst at sf | `make shifter-skew` (sf and fs, 0.75 V, 0 C, VDDD 1.32 V, 40 seeds each) | @F6@ |
| F7 | offset budget counted 20 devices | pd_offset_trimmed and the untrimmed sigma (mc_pd, 40 samples at ss_0v75_0c, sign-off) | @F7@ |
| F8 | trim step grows with temperature | adc bench prints trim step and range at each corner (a linear estimate: the lines' skew at TRIM 0 and 31 over the gain at TRIM 16) | @F8@ |
| F9 | CI would not fit 30 minutes | .ci/run prints each configuration's wall time; the searches run in one ngspice session per sample, the eight inputs as eight parallel runs | @F9@ |
