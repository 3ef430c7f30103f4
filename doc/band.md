# Mikaso: auxiliary band over the whole range (`make band`) and trim drift

Written by `benches/band_fit.py` from the logs of the runs below; design review F5, R10 (band) and R11 (drift). Every figure is from transistor simulation in ngspice (no model): the netlist of the runs is the extracted core; its header lines: `* The cells of bench band`, `* bias`, `* ls_up`, `* mikaso_core, extracted by Magic`.

Samples a condition: 8. Band: mean -/+ 4 sigma (sample sigma, n - 1) of each flip in LSB of the converter (k.LSB, k of the locked corner from mikaso.converter; under --at the corner's name and k stay).

## Runs

- `signoff sim signoff/mikaso.toml band --corner tt,ss_0v75_0c,ff_0v85_70c --at vddd=1.08,1.32 --samples 8 -j 8 --out build/band/corners`: exit status 0
- `signoff sim signoff/mikaso.toml band --corner ss_0v75_0c --at temp=70 --at vddd=1.08,1.32 --samples 8 -j 8 --out build/band/ss_0v75_70c`: exit status 0
- `signoff sim signoff/mikaso.toml band --corner ff_0v85_70c --at temp=0 --at vddd=1.08,1.32 --samples 8 -j 8 --out build/band/ff_0v85_0c`: exit status 0
- `signoff sim signoff/mikaso.toml drift --corner tt --samples 8 -j 8 --out build/band/drift`: exit status 0

## Failures

None: every expected log was read and every sample finished.

Band bench: 80 good runs, 42-49 comparisons a sample (mean 45.2), 271-632 s a sample (mean 368 s); 0 comparison(s) run again after 'timestep too small'.

## Trim and main flip per condition

| condition | n | trim codes | trimmed offset, mV (min .. max) |
|---|---|---|---|
| tt, VDDD 1.08 V | 8 | 7 .. 15 | -0.799 .. -0.025 |
| tt, VDDD 1.32 V | 8 | 7 .. 15 | -0.794 .. -0.136 |
| ss_0v75_0c, VDDD 1.08 V | 8 | 7 .. 15 | -0.631 .. -0.037 |
| ss_0v75_0c, VDDD 1.32 V | 8 | 7 .. 15 | -0.671 .. -0.103 |
| ff_0v85_70c, VDDD 1.08 V | 8 | 8 .. 15 | -0.784 .. -0.068 |
| ff_0v85_70c, VDDD 1.32 V | 8 | 8 .. 15 | -0.805 .. -0.038 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 8 | 8 .. 15 | -0.785 .. -0.142 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 8 | 8 .. 15 | -0.844 .. -0.157 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 8 | 7 .. 15 | -0.840 .. 0.036 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 8 | 7 .. 15 | -0.719 .. -0.012 |

## Flips per condition and tap (LSB of the converter; mV mean in brackets)

pos: the upper detector (PAP), from the trimmed main flip; neg: the lower one (PAN), sign turned so that both are positive on their own side.

| condition | TAP | detector | n | min | max | mean (mV) | sigma | mean - 4 sigma | mean + 4 sigma |
|---|---|---|---|---|---|---|---|---|---|
| tt, VDDD 1.08 V | 00 | pos | 8 | 60.88 | 68.80 | 65.72 (90.03) | 2.681 | 55.00 | 76.45 |
| tt, VDDD 1.08 V | 00 | neg | 8 | 59.97 | 73.17 | 65.28 (-89.42) | 3.942 | 49.51 | 81.04 |
| tt, VDDD 1.08 V | 01 | pos | 8 | 21.30 | 25.53 | 22.82 (31.27) | 1.337 | 17.48 | 28.17 |
| tt, VDDD 1.08 V | 01 | neg | 8 | 21.69 | 24.63 | 23.09 (-31.62) | 1.182 | 18.36 | 27.81 |
| tt, VDDD 1.08 V | 10 | pos | 8 | 14.32 | 16.84 | 15.30 (20.95) | 0.869 | 11.82 | 18.77 |
| tt, VDDD 1.08 V | 10 | neg | 8 | 15.14 | 17.13 | 15.80 (-21.65) | 0.584 | 13.47 | 18.14 |
| tt, VDDD 1.08 V | 11 | pos | 8 | 1.14 | 2.95 | 2.23 (3.06) | 0.596 | -0.15 | 4.62 |
| tt, VDDD 1.08 V | 11 | neg | 8 | 1.46 | 3.02 | 2.19 (-2.99) | 0.612 | -0.26 | 4.63 |
| tt, VDDD 1.32 V | 00 | pos | 8 | 62.80 | 71.82 | 68.12 (93.31) | 2.975 | 56.22 | 80.02 |
| tt, VDDD 1.32 V | 00 | neg | 8 | 62.10 | 76.64 | 67.80 (-92.88) | 4.308 | 50.57 | 85.03 |
| tt, VDDD 1.32 V | 01 | pos | 8 | 21.41 | 25.76 | 22.90 (31.37) | 1.407 | 17.27 | 28.53 |
| tt, VDDD 1.32 V | 01 | neg | 8 | 21.69 | 24.84 | 23.24 (-31.84) | 1.222 | 18.36 | 28.13 |
| tt, VDDD 1.32 V | 10 | pos | 8 | 14.40 | 16.87 | 15.34 (21.01) | 0.878 | 11.83 | 18.85 |
| tt, VDDD 1.32 V | 10 | neg | 8 | 15.24 | 17.25 | 15.90 (-21.78) | 0.591 | 13.54 | 18.26 |
| tt, VDDD 1.32 V | 11 | pos | 8 | 1.01 | 2.99 | 2.23 (3.06) | 0.668 | -0.44 | 4.91 |
| tt, VDDD 1.32 V | 11 | neg | 8 | 1.43 | 3.07 | 2.18 (-2.99) | 0.630 | -0.34 | 4.70 |
| ss_0v75_0c, VDDD 1.08 V | 00 | pos | 8 | 59.09 | 66.37 | 63.13 (81.90) | 2.394 | 53.55 | 72.71 |
| ss_0v75_0c, VDDD 1.08 V | 00 | neg | 8 | 58.14 | 68.90 | 62.71 (-81.37) | 3.389 | 49.16 | 76.27 |
| ss_0v75_0c, VDDD 1.08 V | 01 | pos | 8 | 20.26 | 23.51 | 21.49 (27.88) | 1.058 | 17.25 | 25.72 |
| ss_0v75_0c, VDDD 1.08 V | 01 | neg | 8 | 19.89 | 23.03 | 21.65 (-28.09) | 1.207 | 16.83 | 26.48 |
| ss_0v75_0c, VDDD 1.08 V | 10 | pos | 8 | 13.34 | 15.64 | 14.22 (18.45) | 0.755 | 11.21 | 17.24 |
| ss_0v75_0c, VDDD 1.08 V | 10 | neg | 8 | 13.91 | 15.36 | 14.55 (-18.87) | 0.492 | 12.58 | 16.51 |
| ss_0v75_0c, VDDD 1.08 V | 11 | pos | 8 | 1.41 | 2.70 | 2.26 (2.93) | 0.428 | 0.55 | 3.97 |
| ss_0v75_0c, VDDD 1.08 V | 11 | neg | 8 | 1.66 | 2.87 | 2.27 (-2.95) | 0.464 | 0.42 | 4.12 |
| ss_0v75_0c, VDDD 1.32 V | 00 | pos | 8 | 60.95 | 69.25 | 65.40 (84.85) | 2.710 | 54.56 | 76.24 |
| ss_0v75_0c, VDDD 1.32 V | 00 | neg | 8 | 60.12 | 72.10 | 65.10 (-84.46) | 3.699 | 50.30 | 79.90 |
| ss_0v75_0c, VDDD 1.32 V | 01 | pos | 8 | 20.36 | 23.68 | 21.57 (27.98) | 1.081 | 17.25 | 25.89 |
| ss_0v75_0c, VDDD 1.32 V | 01 | neg | 8 | 19.91 | 23.25 | 21.75 (-28.22) | 1.286 | 16.61 | 26.90 |
| ss_0v75_0c, VDDD 1.32 V | 10 | pos | 8 | 13.44 | 15.85 | 14.40 (18.69) | 0.780 | 11.28 | 17.53 |
| ss_0v75_0c, VDDD 1.32 V | 10 | neg | 8 | 14.11 | 15.56 | 14.75 (-19.14) | 0.501 | 12.75 | 16.75 |
| ss_0v75_0c, VDDD 1.32 V | 11 | pos | 8 | 1.25 | 2.69 | 2.16 (2.81) | 0.491 | 0.20 | 4.13 |
| ss_0v75_0c, VDDD 1.32 V | 11 | neg | 8 | 1.56 | 2.85 | 2.18 (-2.82) | 0.505 | 0.16 | 4.19 |
| ff_0v85_70c, VDDD 1.08 V | 00 | pos | 8 | 66.32 | 74.42 | 71.52 (102.75) | 2.729 | 60.61 | 82.44 |
| ff_0v85_70c, VDDD 1.08 V | 00 | neg | 8 | 66.15 | 80.12 | 71.01 (-102.01) | 4.208 | 54.18 | 87.84 |
| ff_0v85_70c, VDDD 1.08 V | 01 | pos | 8 | 23.62 | 28.77 | 25.42 (36.52) | 1.650 | 18.82 | 32.02 |
| ff_0v85_70c, VDDD 1.08 V | 01 | neg | 8 | 23.21 | 27.89 | 25.64 (-36.83) | 1.587 | 19.29 | 31.99 |
| ff_0v85_70c, VDDD 1.08 V | 10 | pos | 8 | 15.40 | 18.00 | 16.42 (23.58) | 0.969 | 12.54 | 20.30 |
| ff_0v85_70c, VDDD 1.08 V | 10 | neg | 8 | 16.17 | 18.47 | 17.03 (-24.46) | 0.695 | 14.25 | 19.81 |
| ff_0v85_70c, VDDD 1.08 V | 11 | pos | 8 | 1.40 | 3.56 | 2.73 (3.92) | 0.742 | -0.24 | 5.70 |
| ff_0v85_70c, VDDD 1.08 V | 11 | neg | 8 | 1.88 | 3.66 | 2.58 (-3.70) | 0.668 | -0.10 | 5.25 |
| ff_0v85_70c, VDDD 1.32 V | 00 | pos | 8 | 68.82 | 77.72 | 74.62 (107.19) | 3.074 | 62.32 | 86.91 |
| ff_0v85_70c, VDDD 1.32 V | 00 | neg | 8 | 68.73 | 84.61 | 74.24 (-106.65) | 4.730 | 55.32 | 93.16 |
| ff_0v85_70c, VDDD 1.32 V | 01 | pos | 8 | 23.73 | 29.18 | 25.61 (36.79) | 1.730 | 18.69 | 32.54 |
| ff_0v85_70c, VDDD 1.32 V | 01 | neg | 8 | 23.52 | 28.08 | 25.91 (-37.22) | 1.596 | 19.53 | 32.30 |
| ff_0v85_70c, VDDD 1.32 V | 10 | pos | 8 | 15.45 | 18.02 | 16.45 (23.63) | 0.932 | 12.72 | 20.17 |
| ff_0v85_70c, VDDD 1.32 V | 10 | neg | 8 | 16.28 | 18.57 | 17.11 (-24.58) | 0.682 | 14.38 | 19.84 |
| ff_0v85_70c, VDDD 1.32 V | 11 | pos | 8 | 1.39 | 3.44 | 2.74 (3.94) | 0.736 | -0.20 | 5.69 |
| ff_0v85_70c, VDDD 1.32 V | 11 | neg | 8 | 1.84 | 3.60 | 2.61 (-3.75) | 0.629 | 0.10 | 5.13 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 00 | pos | 8 | 74.62 | 83.40 | 79.80 (103.53) | 2.870 | 68.32 | 91.28 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 00 | neg | 8 | 74.02 | 87.97 | 79.38 (-102.99) | 4.165 | 62.72 | 96.04 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 01 | pos | 8 | 25.68 | 30.31 | 27.37 (35.50) | 1.460 | 21.52 | 33.21 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 01 | neg | 8 | 26.20 | 29.97 | 27.76 (-36.01) | 1.349 | 22.36 | 33.15 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 10 | pos | 8 | 17.32 | 20.27 | 18.49 (23.98) | 1.005 | 14.47 | 22.51 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 10 | neg | 8 | 18.51 | 20.58 | 19.13 (-24.82) | 0.620 | 16.65 | 21.61 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 11 | pos | 8 | 1.36 | 3.43 | 2.71 (3.51) | 0.670 | 0.03 | 5.38 |
| ss_0v75_0c at 70 C, VDDD 1.08 V | 11 | neg | 8 | 1.84 | 3.62 | 2.69 (-3.48) | 0.687 | -0.06 | 5.43 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 00 | pos | 8 | 77.47 | 87.66 | 83.28 (108.05) | 3.293 | 70.11 | 96.46 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 00 | neg | 8 | 77.19 | 93.00 | 83.02 (-107.71) | 4.685 | 64.28 | 101.76 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 01 | pos | 8 | 25.92 | 30.68 | 27.65 (35.88) | 1.504 | 21.64 | 33.67 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 01 | neg | 8 | 26.38 | 30.32 | 28.04 (-36.38) | 1.426 | 22.33 | 33.74 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 10 | pos | 8 | 17.53 | 20.44 | 18.66 (24.21) | 0.994 | 14.68 | 22.64 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 10 | neg | 8 | 18.75 | 20.77 | 19.32 (-25.06) | 0.613 | 16.86 | 21.77 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 11 | pos | 8 | 1.26 | 3.46 | 2.68 (3.48) | 0.702 | -0.13 | 5.49 |
| ss_0v75_0c at 70 C, VDDD 1.32 V | 11 | neg | 8 | 1.73 | 3.65 | 2.63 (-3.41) | 0.720 | -0.25 | 5.51 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 00 | pos | 8 | 52.34 | 59.08 | 56.59 (81.29) | 2.365 | 47.13 | 66.05 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 00 | neg | 8 | 51.55 | 63.10 | 56.05 (-80.52) | 3.603 | 41.64 | 70.46 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 01 | pos | 8 | 18.52 | 22.55 | 19.97 (28.69) | 1.285 | 14.84 | 25.11 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 01 | neg | 8 | 18.35 | 21.36 | 19.93 (-28.64) | 1.077 | 15.63 | 24.24 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 10 | pos | 8 | 12.39 | 14.44 | 13.16 (18.90) | 0.739 | 10.20 | 16.12 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 10 | neg | 8 | 12.78 | 14.44 | 13.43 (-19.29) | 0.526 | 11.33 | 15.53 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 11 | pos | 8 | 1.17 | 2.75 | 2.09 (3.00) | 0.571 | -0.20 | 4.37 |
| ff_0v85_70c at 0 C, VDDD 1.08 V | 11 | neg | 8 | 1.34 | 2.72 | 1.96 (-2.81) | 0.498 | -0.04 | 3.95 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 00 | pos | 8 | 53.80 | 61.19 | 58.27 (83.70) | 2.533 | 48.13 | 68.40 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 00 | neg | 8 | 53.06 | 65.86 | 57.90 (-83.18) | 3.914 | 42.25 | 73.56 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 01 | pos | 8 | 18.60 | 22.54 | 19.96 (28.67) | 1.286 | 14.82 | 25.10 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 01 | neg | 8 | 18.44 | 21.62 | 20.06 (-28.81) | 1.157 | 15.43 | 24.68 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 10 | pos | 8 | 12.36 | 14.52 | 13.14 (18.88) | 0.749 | 10.15 | 16.14 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 10 | neg | 8 | 12.75 | 14.43 | 13.43 (-19.29) | 0.520 | 11.35 | 15.51 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 11 | pos | 8 | 1.14 | 2.72 | 2.06 (2.95) | 0.516 | -0.01 | 4.12 |
| ff_0v85_70c at 0 C, VDDD 1.32 V | 11 | neg | 8 | 1.34 | 2.84 | 2.02 (-2.90) | 0.531 | -0.10 | 4.14 |

## The fit

For each tap: A = floor of the lowest mean - 4 sigma and A + B = ceil of the highest mean + 4 sigma over every condition and both detectors. Comparisons: the product's rtl/sar_ctrl.sv in Icarus (benches/band_count.sv) with a copy of sar_pkg holding these edges, on the 1024-point full-scale sine at bin 137, the ideal comparator's flips at the band's middle, its low edge and its high edge; every conversion gave its ideal code unless Failures says otherwise.

| TAP | lowest mean - 4 sigma (where) | highest mean + 4 sigma (where) | A | B | comparisons: middle / low / high | usable |
|---|---|---|---|---|---|---|
| 00 | 41.64 (ff_0v85_70c at 0 C, VDDD 1.08 V, neg) | 101.76 (ss_0v75_0c at 70 C, VDDD 1.32 V, neg) | 41 | 61 | 9.617 / 8.910 / 9.336 | yes |
| 01 | 14.82 (ff_0v85_70c at 0 C, VDDD 1.32 V, pos) | 33.74 (ss_0v75_0c at 70 C, VDDD 1.32 V, neg) | 14 | 20 | 9.619 / 8.971 / 9.389 | yes |
| 10 | 10.15 (ff_0v85_70c at 0 C, VDDD 1.32 V, pos) | 22.64 (ss_0v75_0c at 70 C, VDDD 1.32 V, pos) | 10 | 13 | 9.340 / 8.648 / 8.871 | yes |
| 11 | -0.44 (tt, VDDD 1.32 V, pos) | 5.70 (ff_0v85_70c, VDDD 1.08 V, pos) | -1 | 7 | 9.324 / 9.988 / 8.418 | no: A < 1 |

The band that rtl/sar_pkg.sv holds now, against these flips (the fewest sigmas by which a condition's mean lies inside it; 4 or more holds the +-4 sigma aim; negative: a mean outside):

| TAP | sar_pkg A | B | holds (sigma) | where | comparisons: middle / low / high |
|---|---|---|---|---|---|
| 00 | 36 | 24 | -7.1 | ss_0v75_0c at 70 C, VDDD 1.32 V, pos | 8.906 / 8.859 / 8.836 |
| 01 | 20 | 16 | -0.1 | ff_0v85_70c at 0 C, VDDD 1.08 V, neg | 9.287 / 8.744 / 9.279 |
| 10 | 10 | 12 | 3.4 | ss_0v75_0c at 70 C, VDDD 1.32 V, pos | 9.347 / 8.648 / 8.863 |
| 11 | 3 | 8 | -2.1 | ff_0v85_70c at 0 C, VDDD 1.08 V, neg | 9.346 / 8.756 / 8.756 |

Taps whose present sar_pkg band holds +-4 sigma at every condition: none.

## Result

Chosen TAP = 10: the usable tap with the fewest comparisons at the band's middle (9.340 on the sine). Proposed sar_pkg (from this run):

| TAP | band_a | band_b |
|---|---|---|
| 00 | 41 | 61 |
| 01 | 14 | 20 |
| 10 | 10 | 13 |
| 11 | -1 | 7 |

## Trim drift (design review R11)

benches/drift.py at tt (VDDA 0.80 V, VDDD 1.20 V): each sample trimmed once at 27 C (the product's trim condition), then its main flip searched at 0 C and 70 C with that trim code kept, in one ngspice session (`option temp` after each reset; the bench checks that the line delay follows the temperature and that the 27 C run comes back). Offsets from the ideal flip, mV at the line pair's input; LSB of the converter. Netlist: the extracted core.

| sample | untrimmed offset | trim code | offset 27 C | offset 0 C | offset 70 C | drift 0 C | drift 70 C | drift 0 C (LSB) | drift 70 C (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.493 | 8 | -0.766 | -0.391 | -1.425 | 0.375 | -0.659 | 0.273 | -0.481 |
| 2 | -1.429 | 14 | -0.622 | -0.783 | -0.623 | -0.161 | -0.001 | -0.118 | -0.001 |
| 3 | 4.243 | 7 | -0.789 | -0.397 | -1.332 | 0.392 | -0.542 | 0.287 | -0.396 |
| 4 | 1.045 | 11 | -0.596 | -0.455 | -0.772 | 0.141 | -0.176 | 0.103 | -0.128 |
| 5 | -1.743 | 15 | -0.135 | 0.018 | -0.247 | 0.153 | -0.112 | 0.112 | -0.082 |
| 6 | -1.185 | 14 | -0.370 | -0.618 | -0.012 | -0.248 | 0.358 | -0.181 | 0.261 |
| 7 | 4.075 | 8 | -0.276 | 0.025 | -0.530 | 0.301 | -0.254 | 0.220 | -0.185 |
| 8 | -0.616 | 13 | -0.620 | -0.396 | -0.997 | 0.224 | -0.377 | 0.163 | -0.275 |

- drift_0c_mv: mean 0.147, sigma 0.237, min -0.248, max 0.392 mV (8 samples)
- drift_70c_mv: mean -0.220, sigma 0.320, min -0.659, max 0.358 mV (8 samples)
- offset_0c_mv: mean -0.375, sigma 0.280, min -0.783, max 0.025 mV (8 samples)
- offset_70c_mv: mean -0.742, sigma 0.495, min -1.425, max -0.012 mV (8 samples)
- drift_0c_mv against the untrimmed offset (least squares through zero): 0.0816 mV per mV
- drift_70c_mv against the untrimmed offset (least squares through zero): -0.1062 mV per mV
