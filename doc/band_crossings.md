# Mikaso: auxiliary band at the crossings (`make crossings`)

Written by `benches/band_fit.py` from the logs of the runs below; design review F5, R10 (band) and R11 (drift). Every figure is from transistor simulation in ngspice (no model): the netlist of the runs is the extracted core; its header lines: `* The cells of bench band`, `* bias`, `* ls_up`, `* mikaso_core, extracted by Magic`.

Samples a condition: 8 (the crossings of MOS and passives: ss_bcs_0v75_0c@70:1.08,ss_bcs_0v75_0c@70:1.32,ff_wcs_0v85_70c@0:1.08,ff_wcs_0v85_70c@0:1.32,ff_0v75_70c:1.08,ff_0v75_70c:1.32). Band: mean -/+ 4 sigma (sample sigma, n - 1) of each flip in LSB of the converter (k.LSB, k of the run's corner from mikaso.converter; under --at the corner's name and k stay).

## Runs

- `signoff sim benches/crossings.toml band --corner ss_bcs_0v75_0c --at temp=70 --at vddd=1.08,1.32 --samples 8 -j 8 --out build/crossings/band_ss_bcs_0v75_70c`: exit status 0
- `signoff sim benches/crossings.toml band --corner ff_wcs_0v85_70c --at temp=0 --at vddd=1.08,1.32 --samples 8 -j 8 --out build/crossings/band_ff_wcs_0v85_0c`: exit status 0
- `signoff sim benches/crossings.toml band --corner ff_0v75_70c --at vddd=1.08,1.32 --samples 8 -j 8 --out build/crossings/band_ff_0v75_70c`: exit status 0

## Failures

None: every expected log was read and every sample finished.

Band bench: 48 good runs, 42-49 comparisons a sample (mean 45.3), 227-307 s a sample (mean 255 s); 2 comparison(s) run again after 'timestep too small'.

## Trim and main flip per condition

| condition | n | trim codes | trimmed offset, mV (min .. max) |
|---|---|---|---|
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 8 | 8 .. 15 | -0.859 .. 0.031 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 8 | 8 .. 15 | -0.798 .. -0.052 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 8 | 7 .. 15 | -0.774 .. -0.075 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 8 | 7 .. 15 | -0.830 .. -0.117 |
| ff_0v75_70c, VDDD 1.08 V | 8 | 8 .. 15 | -0.786 .. -0.050 |
| ff_0v75_70c, VDDD 1.32 V | 8 | 8 .. 15 | -0.785 .. -0.120 |

## Flips per condition and tap (LSB of the converter; mV mean in brackets)

pos: the upper detector (PAP), from the trimmed main flip; neg: the lower one (PAN), sign turned so that both are positive on their own side.

| condition | TAP | detector | n | min | max | mean (mV) | sigma | mean - 4 sigma | mean + 4 sigma |
|---|---|---|---|---|---|---|---|---|---|
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 00 | pos | 8 | 75.27 | 84.14 | 80.51 (102.53) | 2.930 | 68.79 | 92.22 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 00 | neg | 8 | 74.85 | 88.74 | 80.08 (-101.98) | 4.211 | 63.24 | 96.92 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 01 | pos | 8 | 26.29 | 30.91 | 27.93 (35.57) | 1.475 | 22.03 | 33.83 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 01 | neg | 8 | 26.71 | 30.40 | 28.42 (-36.20) | 1.484 | 22.49 | 34.36 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 10 | pos | 8 | 17.49 | 20.55 | 18.69 (23.81) | 1.028 | 14.58 | 22.81 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 10 | neg | 8 | 18.93 | 20.80 | 19.42 (-24.73) | 0.577 | 17.11 | 21.73 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 11 | pos | 8 | 1.41 | 3.45 | 2.71 (3.45) | 0.666 | 0.05 | 5.37 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | 11 | neg | 8 | 1.85 | 3.67 | 2.71 (-3.45) | 0.692 | -0.06 | 5.48 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 00 | pos | 8 | 78.18 | 88.46 | 84.03 (107.02) | 3.324 | 70.74 | 97.33 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 00 | neg | 8 | 77.95 | 93.80 | 83.75 (-106.66) | 4.694 | 64.97 | 102.52 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 01 | pos | 8 | 26.49 | 31.27 | 28.20 (35.91) | 1.528 | 22.09 | 34.31 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 01 | neg | 8 | 26.87 | 30.85 | 28.54 (-36.35) | 1.437 | 22.79 | 34.29 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 10 | pos | 8 | 17.62 | 20.73 | 18.87 (24.03) | 1.039 | 14.71 | 23.03 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 10 | neg | 8 | 18.97 | 21.01 | 19.53 (-24.87) | 0.626 | 17.02 | 22.03 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 11 | pos | 8 | 1.42 | 3.48 | 2.72 (3.46) | 0.703 | -0.09 | 5.53 |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | 11 | neg | 8 | 1.80 | 3.65 | 2.66 (-3.38) | 0.707 | -0.17 | 5.48 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 00 | pos | 8 | 51.70 | 58.34 | 55.94 (81.93) | 2.317 | 46.68 | 65.21 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 00 | neg | 8 | 50.80 | 62.10 | 55.40 (-81.14) | 3.453 | 41.59 | 69.21 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 01 | pos | 8 | 18.24 | 21.93 | 19.53 (28.60) | 1.194 | 14.75 | 24.31 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 01 | neg | 8 | 17.83 | 20.95 | 19.64 (-28.77) | 1.193 | 14.87 | 24.42 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 10 | pos | 8 | 12.27 | 14.27 | 13.02 (19.06) | 0.706 | 10.19 | 15.84 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 10 | neg | 8 | 12.67 | 14.05 | 13.30 (-19.48) | 0.414 | 11.65 | 14.96 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 11 | pos | 8 | 1.18 | 2.73 | 2.08 (3.05) | 0.508 | 0.05 | 4.12 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | 11 | neg | 8 | 1.31 | 2.69 | 1.92 (-2.81) | 0.524 | -0.18 | 4.02 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 00 | pos | 8 | 53.20 | 60.55 | 57.69 (84.49) | 2.502 | 47.68 | 67.70 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 00 | neg | 8 | 52.20 | 64.67 | 57.18 (-83.74) | 3.779 | 42.06 | 72.29 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 01 | pos | 8 | 18.22 | 22.07 | 19.61 (28.72) | 1.242 | 14.64 | 24.58 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 01 | neg | 8 | 17.91 | 21.20 | 19.75 (-28.92) | 1.227 | 14.84 | 24.65 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 10 | pos | 8 | 12.25 | 14.26 | 13.04 (19.10) | 0.711 | 10.19 | 15.89 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 10 | neg | 8 | 12.48 | 13.98 | 13.27 (-19.44) | 0.449 | 11.48 | 15.07 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 11 | pos | 8 | 1.14 | 2.70 | 2.09 (3.06) | 0.531 | -0.03 | 4.22 |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | 11 | neg | 8 | 1.32 | 2.71 | 1.93 (-2.83) | 0.530 | -0.19 | 4.05 |
| ff_0v75_70c, VDDD 1.08 V | 00 | pos | 8 | 77.56 | 88.08 | 84.28 (106.81) | 3.491 | 70.32 | 98.25 |
| ff_0v75_70c, VDDD 1.08 V | 00 | neg | 8 | 77.46 | 95.46 | 83.84 (-106.25) | 5.300 | 62.64 | 105.04 |
| ff_0v75_70c, VDDD 1.08 V | 01 | pos | 8 | 27.20 | 33.41 | 29.38 (37.23) | 1.978 | 21.46 | 37.29 |
| ff_0v75_70c, VDDD 1.08 V | 01 | neg | 8 | 26.85 | 32.25 | 29.67 (-37.60) | 1.862 | 22.22 | 37.12 |
| ff_0v75_70c, VDDD 1.08 V | 10 | pos | 8 | 17.70 | 20.93 | 19.03 (24.11) | 1.170 | 14.35 | 23.70 |
| ff_0v75_70c, VDDD 1.08 V | 10 | neg | 8 | 18.82 | 21.63 | 19.86 (-25.17) | 0.841 | 16.50 | 23.23 |
| ff_0v75_70c, VDDD 1.08 V | 11 | pos | 8 | 1.52 | 4.22 | 3.21 (4.07) | 0.899 | -0.39 | 6.80 |
| ff_0v75_70c, VDDD 1.08 V | 11 | neg | 8 | 1.99 | 4.37 | 3.01 (-3.82) | 0.859 | -0.42 | 6.45 |
| ff_0v75_70c, VDDD 1.32 V | 00 | pos | 8 | 81.03 | 93.63 | 88.98 (112.76) | 4.157 | 72.35 | 105.61 |
| ff_0v75_70c, VDDD 1.32 V | 00 | neg | 8 | 81.55 | 103.14 | 88.90 (-112.66) | 6.331 | 63.58 | 114.23 |
| ff_0v75_70c, VDDD 1.32 V | 01 | pos | 8 | 27.58 | 33.89 | 29.74 (37.69) | 2.031 | 21.61 | 37.86 |
| ff_0v75_70c, VDDD 1.32 V | 01 | neg | 8 | 27.07 | 32.84 | 30.05 (-38.09) | 1.950 | 22.26 | 37.85 |
| ff_0v75_70c, VDDD 1.32 V | 10 | pos | 8 | 17.88 | 21.37 | 19.21 (24.35) | 1.240 | 14.25 | 24.17 |
| ff_0v75_70c, VDDD 1.32 V | 10 | neg | 8 | 18.89 | 21.92 | 20.08 (-25.44) | 0.899 | 16.48 | 23.67 |
| ff_0v75_70c, VDDD 1.32 V | 11 | pos | 8 | 1.60 | 4.33 | 3.23 (4.10) | 0.921 | -0.45 | 6.92 |
| ff_0v75_70c, VDDD 1.32 V | 11 | neg | 8 | 2.11 | 4.38 | 3.07 (-3.89) | 0.865 | -0.39 | 6.53 |

## The fit

For each tap: A = floor of the lowest mean - 4 sigma and A + B = ceil of the highest mean + 4 sigma over every condition and both detectors. Comparisons: the product's rtl/sar_ctrl.sv in Icarus (benches/band_count.sv) with a copy of sar_pkg holding these edges, on the 1024-point full-scale sine at bin 137, the ideal comparator's flips at the band's middle, its low edge and its high edge; every conversion gave its ideal code unless Failures says otherwise.

| TAP | lowest mean - 4 sigma (where) | highest mean + 4 sigma (where) | A | B | comparisons: middle / low / high | usable |
|---|---|---|---|---|---|---|
| 00 | 41.59 (ff_wcs_0v85_70c at 0 C, VDDD 1.08 V, neg) | 114.23 (ff_0v75_70c, VDDD 1.32 V, neg) | 41 | 74 | 9.582 / 8.910 / 9.301 | yes |
| 01 | 14.64 (ff_wcs_0v85_70c at 0 C, VDDD 1.32 V, pos) | 37.86 (ff_0v75_70c, VDDD 1.32 V, pos) | 14 | 24 | 9.580 / 8.971 / 9.197 | yes |
| 10 | 10.19 (ff_wcs_0v85_70c at 0 C, VDDD 1.08 V, pos) | 24.17 (ff_0v75_70c, VDDD 1.32 V, pos) | 10 | 15 | 9.309 / 8.648 / 8.965 | yes |
| 11 | -0.45 (ff_0v75_70c, VDDD 1.32 V, pos) | 6.92 (ff_0v75_70c, VDDD 1.32 V, pos) | -1 | 8 | 9.180 / 9.988 / 8.367 | no: A < 1 |

The band that rtl/sar_pkg.sv holds now, against these flips (the fewest sigmas by which a condition's mean lies inside it; 4 or more holds the +-4 sigma aim; negative: a mean outside):

| TAP | sar_pkg A | B | holds (sigma) | where | comparisons: middle / low / high |
|---|---|---|---|---|---|
| 00 | 41 | 74 | 4.1 | ff_0v75_70c, VDDD 1.32 V, neg | 9.582 / 8.910 / 9.301 |
| 01 | 14 | 24 | 4.1 | ff_0v75_70c, VDDD 1.32 V, pos | 9.580 / 8.971 / 9.197 |
| 10 | 10 | 15 | 4.3 | ff_wcs_0v85_70c at 0 C, VDDD 1.08 V, pos | 9.309 / 8.648 / 8.965 |
| 11 | 1 | 5 | 1.8 | ff_wcs_0v85_70c at 0 C, VDDD 1.32 V, neg | 9.324 / 8.812 / 8.570 |

Taps whose present sar_pkg band holds +-4 sigma at every condition: 00, 01, 10.

## Result

Chosen TAP = 10: the usable tap with the fewest comparisons at the band's middle (9.309 on the sine). Proposed sar_pkg (from this run, these conditions only):

| TAP | band_a | band_b |
|---|---|---|
| 00 | 41 | 74 |
| 01 | 14 | 24 |
| 10 | 10 | 15 |
| 11 | -1 | 8 |
