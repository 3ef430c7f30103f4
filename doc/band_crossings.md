# Mikaso: auxiliary band at the crossings (`make crossings`)

Written by `benches/band_fit.py` from the logs of the runs below; design review F5, R10 (band) and R11 (drift). Every figure is from transistor simulation in ngspice (no model): the netlist of the runs is the extracted core; its header lines: `* The cells of bench band`, `* bias`, `* ls_up`, `* mikaso_core, extracted by Magic`.

Samples a condition: 8 (the crossings of MOS and passives: ss_bcs_0v75_0c@70:1.08,ss_bcs_0v75_0c@70:1.32,ff_wcs_0v85_70c@0:1.08,ff_wcs_0v85_70c@0:1.32,ff_0v75_70c:1.08,ff_0v75_70c:1.32). Band: mean -/+ 4 sigma (sample sigma, n - 1) of each flip in LSB of the converter (k.LSB, k of the run's corner from mikaso.converter; under --at the corner's name and k stay).

## Runs

- `signoff sim benches/crossings.toml band --corner ss_bcs_0v75_0c --at temp=70 --at vddd=1.08,1.32 --samples 8 -j 3 --out build/crossings/band_ss_bcs_0v75_70c`: exit status 0
- `signoff sim benches/crossings.toml band --corner ff_wcs_0v85_70c --at temp=0 --at vddd=1.08,1.32 --samples 8 -j 3 --out build/crossings/band_ff_wcs_0v85_0c`: exit status 0
- `signoff sim benches/crossings.toml band --corner ff_0v75_70c --at vddd=1.08,1.32 --samples 8 -j 3 --out build/crossings/band_ff_0v75_70c`: exit status 0

## Failures

None: every expected log was read and every sample finished.

Band bench: 48 good runs, 42-50 comparisons a sample (mean 45.1), 204-295 s a sample (mean 236 s); 0 comparison(s) run again after 'timestep too small'.

## Trim and main flip per condition

| condition | n | trim codes | trimmed offset, mV (min .. max) |
|---|---|---|---|
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 8 | 8 .. 15 | -0.750 .. 0.025 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 8 | 8 .. 15 | -0.796 .. -0.045 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 8 | 7 .. 15 | -0.785 .. -0.034 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 8 | 7 .. 15 | -0.778 .. -0.113 |
| ff_0v75_70c, VDDD 1.08 V | 8 | 7 .. 15 | -1.160 .. -0.110 |
| ff_0v75_70c, VDDD 1.32 V | 8 | 8 .. 15 | -0.785 .. -0.059 |

## Flips per condition and tap (LSB of the converter; mV mean in brackets)

pos: the upper detector (PAP), from the trimmed main flip; neg: the lower one (PAN), sign turned so that both are positive on their own side.

| condition | TAP | detector | n | min | max | mean (mV) | sigma | mean - 4 sigma | mean + 4 sigma |
|---|---|---|---|---|---|---|---|---|---|
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 00 | pos | 8 | 75.21 | 84.04 | 80.54 (102.57) | 2.912 | 68.89 | 92.18 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 00 | neg | 8 | 74.89 | 88.75 | 80.16 (-102.09) | 4.127 | 63.66 | 96.67 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 01 | pos | 8 | 26.27 | 30.91 | 27.92 (35.55) | 1.476 | 22.01 | 33.82 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 01 | neg | 8 | 26.70 | 30.45 | 28.29 (-36.03) | 1.377 | 22.78 | 33.80 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 10 | pos | 8 | 17.48 | 20.56 | 18.70 (23.81) | 1.038 | 14.55 | 22.85 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 10 | neg | 8 | 18.81 | 20.81 | 19.36 (-24.66) | 0.617 | 16.90 | 21.83 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 11 | pos | 8 | 1.41 | 3.46 | 2.71 (3.46) | 0.683 | -0.02 | 5.44 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 11 | neg | 8 | 1.84 | 3.62 | 2.71 (-3.44) | 0.686 | -0.04 | 5.45 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 00 | pos | 8 | 78.33 | 88.46 | 84.09 (107.09) | 3.292 | 70.92 | 97.26 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 00 | neg | 8 | 77.94 | 93.68 | 83.75 (-106.66) | 4.651 | 65.15 | 102.36 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 01 | pos | 8 | 26.42 | 31.25 | 28.17 (35.88) | 1.533 | 22.04 | 34.31 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 01 | neg | 8 | 26.90 | 30.87 | 28.55 (-36.36) | 1.447 | 22.77 | 34.34 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 10 | pos | 8 | 17.62 | 20.72 | 18.87 (24.03) | 1.036 | 14.72 | 23.01 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 10 | neg | 8 | 18.98 | 21.02 | 19.54 (-24.89) | 0.624 | 17.05 | 22.04 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 11 | pos | 8 | 1.41 | 3.49 | 2.70 (3.44) | 0.696 | -0.08 | 5.48 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 11 | neg | 8 | 1.81 | 3.64 | 2.64 (-3.37) | 0.685 | -0.10 | 5.39 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 00 | pos | 8 | 51.77 | 58.40 | 55.96 (81.95) | 2.300 | 46.76 | 65.16 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 00 | neg | 8 | 50.84 | 62.00 | 55.41 (-81.15) | 3.411 | 41.77 | 69.05 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 01 | pos | 8 | 18.12 | 21.85 | 19.51 (28.58) | 1.190 | 14.75 | 24.27 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 01 | neg | 8 | 17.80 | 20.94 | 19.66 (-28.80) | 1.190 | 14.91 | 24.42 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 10 | pos | 8 | 12.24 | 14.28 | 12.99 (19.02) | 0.722 | 10.10 | 15.88 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 10 | neg | 8 | 12.62 | 14.09 | 13.31 (-19.49) | 0.435 | 11.57 | 15.05 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 11 | pos | 8 | 1.17 | 2.69 | 2.07 (3.04) | 0.517 | 0.01 | 4.14 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 11 | neg | 8 | 1.32 | 2.70 | 1.97 (-2.88) | 0.516 | -0.10 | 4.03 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 00 | pos | 8 | 53.09 | 60.38 | 57.63 (84.41) | 2.506 | 47.61 | 67.66 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 00 | neg | 8 | 52.26 | 64.61 | 57.22 (-83.81) | 3.736 | 42.28 | 72.17 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 01 | pos | 8 | 18.16 | 22.05 | 19.57 (28.66) | 1.250 | 14.57 | 24.57 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 01 | neg | 8 | 17.89 | 21.19 | 19.78 (-28.97) | 1.216 | 14.92 | 24.65 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 10 | pos | 8 | 12.20 | 14.15 | 12.97 (18.99) | 0.700 | 10.17 | 15.77 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 10 | neg | 8 | 12.58 | 14.01 | 13.32 (-19.50) | 0.428 | 11.61 | 15.03 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 11 | pos | 8 | 1.06 | 2.61 | 2.07 (3.03) | 0.547 | -0.12 | 4.26 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 11 | neg | 8 | 1.31 | 2.80 | 1.96 (-2.87) | 0.542 | -0.21 | 4.13 |
| ff_0v75_70c, VDDD 1.08 V | 00 | pos | 8 | 77.54 | 88.00 | 84.22 (106.72) | 3.558 | 69.99 | 98.45 |
| ff_0v75_70c, VDDD 1.08 V | 00 | neg | 8 | 77.61 | 95.88 | 83.75 (-106.13) | 5.510 | 61.71 | 105.79 |
| ff_0v75_70c, VDDD 1.08 V | 01 | pos | 8 | 27.22 | 33.56 | 29.39 (37.24) | 2.013 | 21.34 | 37.44 |
| ff_0v75_70c, VDDD 1.08 V | 01 | neg | 8 | 26.76 | 32.35 | 29.53 (-37.42) | 1.782 | 22.40 | 36.65 |
| ff_0v75_70c, VDDD 1.08 V | 10 | pos | 8 | 17.73 | 21.06 | 19.04 (24.13) | 1.204 | 14.23 | 23.86 |
| ff_0v75_70c, VDDD 1.08 V | 10 | neg | 8 | 18.74 | 21.64 | 19.75 (-25.03) | 0.955 | 15.93 | 23.57 |
| ff_0v75_70c, VDDD 1.08 V | 11 | pos | 8 | 1.57 | 4.33 | 3.23 (4.09) | 0.911 | -0.41 | 6.88 |
| ff_0v75_70c, VDDD 1.08 V | 11 | neg | 8 | 2.06 | 4.37 | 3.04 (-3.85) | 0.852 | -0.37 | 6.45 |
| ff_0v75_70c, VDDD 1.32 V | 00 | pos | 8 | 81.18 | 93.73 | 88.97 (112.74) | 4.175 | 72.27 | 105.66 |
| ff_0v75_70c, VDDD 1.32 V | 00 | neg | 8 | 81.65 | 103.48 | 88.89 (-112.65) | 6.455 | 63.07 | 114.71 |
| ff_0v75_70c, VDDD 1.32 V | 01 | pos | 8 | 27.54 | 33.90 | 29.73 (37.67) | 2.030 | 21.61 | 37.85 |
| ff_0v75_70c, VDDD 1.32 V | 01 | neg | 8 | 27.21 | 32.87 | 30.07 (-38.11) | 1.951 | 22.27 | 37.87 |
| ff_0v75_70c, VDDD 1.32 V | 10 | pos | 8 | 17.93 | 21.30 | 19.21 (24.34) | 1.188 | 14.45 | 23.96 |
| ff_0v75_70c, VDDD 1.32 V | 10 | neg | 8 | 18.98 | 21.77 | 20.08 (-25.44) | 0.834 | 16.74 | 23.41 |
| ff_0v75_70c, VDDD 1.32 V | 11 | pos | 8 | 1.57 | 4.23 | 3.20 (4.06) | 0.906 | -0.42 | 6.83 |
| ff_0v75_70c, VDDD 1.32 V | 11 | neg | 8 | 2.18 | 4.38 | 3.09 (-3.92) | 0.835 | -0.25 | 6.43 |

## The fit

For each tap: A = floor of the lowest mean - 4 sigma and A + B = ceil of the highest mean + 4 sigma over every condition and both detectors. Comparisons: the product's rtl/sar_ctrl.sv in Icarus (benches/band_count.sv) with a copy of sar_pkg holding these edges, on the 1024-point full-scale sine at bin 137, the ideal comparator's flips at the band's middle, its low edge and its high edge; every conversion gave its ideal code unless Failures says otherwise.

| TAP | lowest mean - 4 sigma (where) | highest mean + 4 sigma (where) | A | B | comparisons: middle / low / high | usable |
|---|---|---|---|---|---|---|
| 00 | 41.77 (ff_wcs_0v85_70c at 0 C, VDDD 1.08 V, neg) | 114.71 (ff_0v75_70c, VDDD 1.32 V, neg) | 41 | 74 | 9.582 / 8.910 / 9.301 | yes |
| 01 | 14.57 (ff_wcs_0v85_70c at 0 C, VDDD 1.32 V, pos) | 37.87 (ff_0v75_70c, VDDD 1.32 V, neg) | 14 | 24 | 9.580 / 8.971 / 9.197 | yes |
| 10 | 10.10 (ff_wcs_0v85_70c at 0 C, VDDD 1.08 V, pos) | 23.96 (ff_0v75_70c, VDDD 1.32 V, pos) | 10 | 14 | 9.312 / 8.648 / 8.801 | yes |
| 11 | -0.42 (ff_0v75_70c, VDDD 1.32 V, pos) | 6.88 (ff_0v75_70c, VDDD 1.08 V, pos) | -1 | 8 | 9.180 / 9.988 / 8.367 | no: A < 1 |

The band that rtl/sar_pkg.sv holds now, against these flips (the fewest sigmas by which a condition's mean lies inside it; 4 or more holds the +-4 sigma aim; negative: a mean outside):

| TAP | sar_pkg A | B | holds (sigma) | where | comparisons: middle / low / high |
|---|---|---|---|---|---|
| 00 | 41 | 61 | 2.0 | ff_0v75_70c, VDDD 1.32 V, neg | 9.617 / 8.910 / 9.336 |
| 01 | 14 | 20 | 2.0 | ff_0v75_70c, VDDD 1.32 V, neg | 9.619 / 8.971 / 9.389 |
| 10 | 10 | 13 | 3.2 | ff_0v75_70c, VDDD 1.32 V, pos | 9.340 / 8.648 / 8.871 |
| 11 | 1 | 5 | 1.8 | ff_wcs_0v85_70c at 0 C, VDDD 1.32 V, neg | 9.324 / 8.812 / 8.570 |

Taps whose present sar_pkg band holds +-4 sigma at every condition: none.

## Result

Chosen TAP = 10: the usable tap with the fewest comparisons at the band's middle (9.312 on the sine). Proposed sar_pkg (from this run, these conditions only):

| TAP | band_a | band_b |
|---|---|---|
| 00 | 41 | 74 |
| 01 | 14 | 24 |
| 10 | 10 | 14 |
| 11 | -1 | 8 |
