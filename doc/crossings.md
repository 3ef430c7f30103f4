# Mikaso: the crossings of MOS and passive corners

Written by `benches/crossings.py` from the runs of `make crossings` (design review R15). The locked corners pair slow MOS with worst-case passives and fast MOS with best-case ones. Each block's shortest bench is run here once more at the crossings that the specification's ranges allow, outside CI, through benches/crossings.toml and benches/crossings_core.toml, which add these corners to the sign-off configurations. Every figure is from ngspice on transistors, with the drawn core extracted, and none is a sign-off.

## 1. Crossings

The three crossings are listed below (passives: the kit's res, cap and hbt corners).

| crossing | MOS | passives | VDDA (V) | temperature (C) | VDDD (V) |
|---|---|---|---|---|---|
| ss_bcs_0v75_0c | ss | bcs | 0.75 | 0 | 1.08 |
| ff_wcs_0v85_70c | ff | wcs | 0.85 | 70 | 1.32 |
| ff_0v75_70c | ff | bcs | 0.75 | 70 | 1.32 |

## 2. Runs

Each run's command and exit status follow, with its wall time.

| command | exit status | wall time (s) |
|---|---|---|
| `signoff sim benches/crossings.toml vcdl --corner ss_bcs_0v75_0c,ff_wcs_0v85_70c,ff_0v75_70c -j 8 --out build/crossings/vcdl` | 0 | 32 |
| `signoff sim benches/crossings.toml vcdl --corner ff_0v75_70c --at vddd=1.08 -j 8 --out build/crossings/vcdl_vddd` | 0 | 34 |
| `signoff sim benches/crossings.toml dac --corner ss_bcs_0v75_0c,ff_wcs_0v85_70c,ff_0v75_70c -j 8 --out build/crossings/dac` | 1 | 656 |
| `signoff sim benches/crossings.toml dac --corner ff_0v75_70c --at vddd=1.08 -j 8 --out build/crossings/dac_vddd` | 1 | 628 |
| `signoff sim benches/crossings_core.toml core --corner ss_bcs_0v75_0c,ff_wcs_0v85_70c,ff_0v75_70c -j 8 --out build/crossings/core` | 0 | 154 |
| `signoff sim benches/crossings_core.toml core --corner ff_0v75_70c --at vddd=1.08 -j 8 --out build/crossings/core_vddd` | 0 | 127 |
| `env MIKASO_ADC_INPUTS=0 MIKASO_ADC_WORKERS=1 signoff sim benches/crossings.toml adc --corner ss_bcs_0v75_0c,ff_wcs_0v85_70c,ff_0v75_70c -j 8 --out build/crossings/k` | 1 | 541 |
| `signoff sim benches/crossings.toml mc_shift --corner ss_bcs_0v75_0c,ff_wcs_0v85_70c,ff_0v75_70c --samples 40 -j 8 --out build/crossings/mc_shift` | 0 | 94 |
| `signoff sim benches/crossings.toml band --corner ss_bcs_0v75_0c --at temp=70 --at vddd=1.08,1.32 --samples 8 -j 8 --out build/crossings/band_ss_bcs_0v75_70c` | 0 | 503 |
| `signoff sim benches/crossings.toml band --corner ff_wcs_0v85_70c --at temp=0 --at vddd=1.08,1.32 --samples 8 -j 8 --out build/crossings/band_ff_wcs_0v85_0c` | 0 | 579 |
| `signoff sim benches/crossings.toml band --corner ff_0v75_70c --at vddd=1.08,1.32 --samples 8 -j 8 --out build/crossings/band_ff_0v75_70c` | 0 | 503 |

## 3. Top-node gain

The band and the trimmed offset are converted to LSB with the top-node gain k of each crossing from mikaso.converter. The adc bench measures k_top at each crossing on one input (a development run), and an entry more than 0.002 from it counts as a failure. `signoff sim` exits 1 on that run because its figures carry the prefix dev_, which no row takes.

| crossing | k_top (adc) | k in mikaso.converter | k_transfer (dac) |
|---|---|---|---|
| ss_bcs_0v75_0c | 0.8694 | 0.8694 | 0.8833 |
| ff_wcs_0v85_70c | 0.8822 | 0.8822 | 0.8893 |
| ff_0v75_70c | 0.8651 | 0.8651 | 0.8742 |

## 4. Blocks

Each row's figure at each crossing follows, against the row's bar. Rows that the sign-off holds at one corner only are shown at every crossing all the same. A figure outside its bar is marked MISSED, and a run that failed gives its reason.

### vcdl: vcdl, the three crossings

| row | figure | bar | ss_bcs_0v75_0c | ff_wcs_0v85_70c | ff_0v75_70c |
|---|---|---|---|---|---|
| vcdl_reset | reset_ns | <= 20 | 11.83 | 3.669 | 4.922 |
| vcdl_delay | delay_cm_ns | >= 40 and <= 150 | 127.6 | 53.92 | 55.13 |
| vcdl_gain | gain_ns_per_mv | >= 1 (held at ss_0v75_0c) | 3.165 | 1.116 | 1.071 |

### vcdl_vddd: vcdl, ff_0v75_70c at VDDD 1.08 V

| row | figure | bar | ff_0v75_70c, vddd 1.08 |
|---|---|---|---|
| vcdl_reset | reset_ns | <= 20 | 4.963 |
| vcdl_delay | delay_cm_ns | >= 40 and <= 150 | 55.45 |
| vcdl_gain | gain_ns_per_mv | >= 1 (held at ss_0v75_0c) | 1.077 |

### dac: dac, the three crossings

| row | figure | bar | ss_bcs_0v75_0c | ff_wcs_0v85_70c | ff_0v75_70c |
|---|---|---|---|---|---|
| dac_sign_f1 | sign_f1_ok | >= 1 | 1 | 1 | 1 |
| dac_settle | settle_err_300ns_lsb | <= 0.25 | 0.05748 | 0.09933 | 0.1143 |
| dac_node_min | node_min_search_v | >= -0.1 | -0.04946 | -0.04724 | -0.04982 |
| dac_node_max | node_max_search_minus_vdda_v | <= 0.45 | 0.0615 | 0.3706 | 0.2534 |
| dac_droop | droop_diff_lsb | >= -0.25 and <= 0.25 | -0.03761 | -0.6227 MISSED | -0.5719 MISSED |
|  | k_transfer |  | 0.8833 | 0.8893 | 0.8742 |

### dac_vddd: dac, ff_0v75_70c at VDDD 1.08 V

| row | figure | bar | ff_0v75_70c, vddd 1.08 |
|---|---|---|---|
| dac_sign_f1 | sign_f1_ok | >= 1 | 1 |
| dac_settle | settle_err_300ns_lsb | <= 0.25 | 0.1159 |
| dac_node_min | node_min_search_v | >= -0.1 | -0.03839 |
| dac_node_max | node_max_search_minus_vdda_v | <= 0.45 | 0.2773 |
| dac_droop | droop_diff_lsb | >= -0.25 and <= 0.25 | -0.5841 MISSED |
|  | k_transfer |  | 0.8732 |

### core: core, the three crossings

| row | figure | bar | ss_bcs_0v75_0c | ff_wcs_0v85_70c | ff_0v75_70c |
|---|---|---|---|---|---|
| core_offset_trimmed | offset_trimmed_mv | >= -2 and <= 2 | -0.06 | -0.257 | -0.314 |
|  | trim_code |  | 12 | 12 | 12 |
|  | offset_untrimmed_mv |  | 0.646 | 0.714 | 0.613 |
|  | aux_pos_band_lsb |  | 14.55 | 16.33 | 19.4 |
|  | aux_neg_band_lsb |  | 14.81 | 16.91 | 19.99 |

### core_vddd: core, ff_0v75_70c at VDDD 1.08 V

| row | figure | bar | ff_0v75_70c, vddd 1.08 |
|---|---|---|---|
| core_offset_trimmed | offset_trimmed_mv | >= -2 and <= 2 | -0.272 |
|  | trim_code |  | 12 |
|  | offset_untrimmed_mv |  | 0.623 |
|  | aux_pos_band_lsb |  | 19.21 |
|  | aux_neg_band_lsb |  | 19.85 |

### k: adc, k at the three crossings, one input

| row | figure | bar | ss_bcs_0v75_0c | ff_wcs_0v85_70c | ff_0v75_70c |
|---|---|---|---|---|---|
|  | dev_k_top |  | 0.8694 | 0.8822 | 0.8651 |
|  | dev_trim_code |  | 11 | 12 | 12 |
|  | dev_trim_step_mv |  | 0.724 | 1.139 | 1.071 |
|  | dev_max_error_lsb |  | 1 | 1 | 1 |

### mc_shift: mc_shift, the three crossings, mismatch samples

| row | figure | bar | ss_bcs_0v75_0c, vddd 1.08 | ss_bcs_0v75_0c, vddd 1.32 | ff_wcs_0v85_70c, vddd 1.08 | ff_wcs_0v85_70c, vddd 1.32 | ff_0v75_70c, vddd 1.08 | ff_0v75_70c, vddd 1.32 |
|---|---|---|---|---|---|---|---|---|
| shifter_delay | delay_ns | <= 60 (held at ss_0v75_0c) | 1.598 .. 1.818 (40 samples) | 1.274 .. 1.471 (40 samples) | 1.124 .. 1.285 (40 samples) | 0.9172 .. 1.039 (40 samples) | 1.169 .. 1.331 (40 samples) | 0.9693 .. 1.094 (40 samples) |
|  | rise_ns |  | 1.598 .. 1.818 (40 samples) | 1.274 .. 1.471 (40 samples) | 1.124 .. 1.285 (40 samples) | 0.9172 .. 1.039 (40 samples) | 1.169 .. 1.331 (40 samples) | 0.9693 .. 1.094 (40 samples) |
|  | fall_ns |  | 0.5596 .. 0.7182 (40 samples) | 0.5917 .. 0.7578 (40 samples) | 0.1241 .. 0.1432 (40 samples) | 0.1301 .. 0.1495 (40 samples) | 0.1864 .. 0.2178 (40 samples) | 0.1962 .. 0.2284 (40 samples) |

## 5. Band

The band bench ran at the band's two extremes (slow MOS with best-case passives at 0.75 V and 70 C, fast MOS with worst-case ones at 0.85 V and 0 C) and at ff_0v75_70c, with 8 mismatch samples at each VDDD end. The flips of TAP 10 in LSB of the converter are compared below with the band [A, A + B] = [10, 25] that rtl/sar_pkg.sv holds. doc/band_crossings.md holds every tap, written by benches/band_fit.py from the same runs.

| condition | detector | n | mean | sigma | mean - 4 sigma | mean + 4 sigma | inside |
|---|---|---|---|---|---|---|---|
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | pos | 8 | 18.69 | 1.028 | 14.58 | 22.81 | yes |
| ss_bcs_0v75_0c at 70 C, VDDD 1.08 V | neg | 8 | 19.42 | 0.577 | 17.11 | 21.73 | yes |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | pos | 8 | 18.87 | 1.039 | 14.71 | 23.03 | yes |
| ss_bcs_0v75_0c at 70 C, VDDD 1.32 V | neg | 8 | 19.53 | 0.626 | 17.02 | 22.03 | yes |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | pos | 8 | 13.02 | 0.706 | 10.19 | 15.84 | yes |
| ff_wcs_0v85_70c at 0 C, VDDD 1.08 V | neg | 8 | 13.30 | 0.414 | 11.65 | 14.96 | yes |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | pos | 8 | 13.04 | 0.711 | 10.19 | 15.89 | yes |
| ff_wcs_0v85_70c at 0 C, VDDD 1.32 V | neg | 8 | 13.27 | 0.449 | 11.48 | 15.07 | yes |
| ff_0v75_70c, VDDD 1.08 V | pos | 8 | 19.03 | 1.170 | 14.35 | 23.70 | yes |
| ff_0v75_70c, VDDD 1.08 V | neg | 8 | 19.86 | 0.841 | 16.50 | 23.23 | yes |
| ff_0v75_70c, VDDD 1.32 V | pos | 8 | 19.21 | 1.240 | 14.25 | 24.17 | yes |
| ff_0v75_70c, VDDD 1.32 V | neg | 8 | 20.08 | 0.899 | 16.48 | 23.67 | yes |

## 6. Failures

- dac: `signoff sim` exited 1 (a row missed or not measured)
- dac_vddd: `signoff sim` exited 1 (a row missed or not measured)
- row dac_droop at ff_wcs_0v85_70c: -0.6227 against >= -0.25 and <= 0.25
- row dac_droop at ff_0v75_70c: -0.5719 against >= -0.25 and <= 0.25
- row dac_droop at ff_0v75_70c, vddd 1.08: -0.5841 against >= -0.25 and <= 0.25
