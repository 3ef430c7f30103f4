# Mikaso datasheet

10-bit, 100 kS/s time-domain SAR ADC, hard macro on IHP SG13G2

## 1. Description

Mikaso converts a differential input at 100 kS/s for a wearable biopotential patch. The analog
core runs from VDDA (0.75 to 0.85 V) and the conversion logic and switch drivers from the 1.2 V
digital rail (1.08 to 1.32 V), over 0 to 70 °C. The input is sampled on the bottom plates of a
split-capacitor DAC, and the two top nodes steer the bias current of a pair of current-starved
delay lines. A phase detector decides which line arrives first. Two auxiliary detectors compare
each full line with a tap of the other, so a single comparison can raise the lower bound and
lower the upper bound of the search together (the accelerated SAR of "Analog to Digital Converter
Design", chapter 3). Most conversions end in fewer than ten comparisons. A 5-bit trim sets each
die's offset in production.

The reference is VDDA itself, so the converter is ratiometric to its analog rail. The ideal code
is

    code = clamp(floor(512 + 1024 (VINP − VINN) / (2 VDDA)), 0, 1023)

and one LSB is 2 VDDA / 1024 (1.465 mV at 0.75 V, 1.5625 mV at 0.80 V, 1.660 mV at 0.85 V).

In this release the analog top (`mikaso_analog`) and the conversion logic (`sar_ctrl`) are
separate blocks, which the benches join with the logic co-simulated.

## 2. Pins

The analog top has the pins below. "Logic level" means 0 V or the 1.2 V rail.

| pin | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | VDDA | differential input around VDDA/2; VINP − VINN from −VDDA to +VDDA spans the codes |
| D9 … D0 | in | logic | code D to the DAC; half P takes D, half N its complement |
| SAMP | in | logic | bottom-plate sampling switches, high while tracking |
| SAMPT | in | logic | top-plate reset; its falling edge is the sampling instant |
| FIRE | in | logic | starts both delay lines; low resets the lines and detectors |
| TRIM4 … TRIM0 | in, static | logic | production trim code |
| TAP1, TAP0 | in, static | logic | tap of the auxiliary detectors (00 after stage 2, 01 after 4, 10 after 6, 11 after 8) |
| IBIAS | in, current | VDDA | bias current into the pin, 100 nA; the pin is the bias diode's gate |
| PMH | out | VDDLS | main detector: 1 when line P arrives first, that is code ≥ D |
| PAPH | out | VDDLS | upper auxiliary detector: 1 means code ≥ D + A for sure |
| PANH | out | VDDLS | lower auxiliary detector: 0 means code < D − A for sure |
| VALIDH | out | VDDLS | all three detectors have resolved |
| VALIDMH | out | VDDLS | the main detector has resolved |
| VDDA | supply | 0.75 to 0.85 V | DAC reference, delay lines, detectors, bias; 60 pF of MIM inside |
| VDDDAC | supply | 1.08 to 1.32 V | DAC switch drivers, half-N inverters, top-node short |
| VDDLS | supply | 1.08 to 1.32 V | up-shifters |
| VDDD | supply | 1.08 to 1.32 V | static TRIM and TAP gates |
| VSS | ground | | |

The conversion logic runs on VDDD and has the ports below.

| port | direction | function |
|---|---|---|
| clk | in | 1.2 MHz conversion clock, 12 cycles a conversion |
| rst_n | in | reset, active low; asserts at once, released through two flip-flops on the rising edge |
| pm, pap, pan | in | the detectors' decisions, from PMH, PAPH and PANH |
| valid | in | all three detectors resolved, from VALIDH |
| validm | in | the main detector resolved, from VALIDMH |
| tap[1:0] | in, static | band select, the same pins as TAP1 and TAP0 |
| samp, sampt, fire | out | to SAMP, SAMPT and FIRE |
| dac[9:0] | out | code D to D9 … D0 |
| code[9:0] | out | result of the last conversion, held until the next |
| done | out | high for one cycle with a new code |
| flag | out | valid with done; set when the comparison slots ran out before the search closed |
| ncomp[3:0] | out | comparisons of the last conversion, 1 to 11, repeats included |
| ninv[3:0] | out | misses and invalid captures of the last conversion |
| inv_total[7:0] | out | misses and invalid captures since reset, saturating at 255 |

## 3. Operating conditions

The macro is specified over the ranges below.

| quantity | range | nominal |
|---|---|---|
| VDDA | 0.75 to 0.85 V | 0.80 V |
| VDDDAC, VDDLS, VDDD | 1.08 to 1.32 V | 1.20 V |
| temperature | 0 to 70 °C | 27 °C |
| IBIAS | | 100 nA into the pin |
| clock | | 1.2 MHz, 12 cycles a conversion (100 kS/s) |
| input | each pin 0 to VDDA | common mode VDDA/2 |

The sign-off corners are tt (VDDA 0.80 V, 1.20 V, 27 °C), ss_0v75_0c (slow MOS, worst-case
resistors and capacitors, 0.75 V, 1.08 V, 0 °C) and ff_0v85_70c (fast MOS, best-case passives,
0.85 V, 1.32 V, 70 °C). The benches feed VDDA through a regulator, board and bond-wire path
(1 µF, 3 nH, 1 pF pad, 1 Ω route), IBIAS from a 100 nA source with 100 MΩ and 1 pF, and each
input through 1 kΩ.

## 4. Conversion timing

A conversion is a frame of 12 clock cycles. Each comparison has 417 ns for the DAC to settle (D
set at a rising edge, FIRE at the next falling edge) and 417 ns for the race (FIRE to the
capturing rising edge). The frame runs as follows.

| cycle | rising edge that starts it | falling edge | during the cycle |
|---|---|---|---|
| 0 | SAMP and SAMPT rise, LB = 0, UB = 1023, D = 512 | SAMPT falls: the sampling instant | tracking |
| 1 | SAMP falls; the DAC takes D = 512 | FIRE rises | settling, then the race |
| 2 … 11 | capture of the previous comparison, FIRE falls, bounds updated, next D | FIRE rises | settling, then the race |
| after the last capture | DONE rises for one cycle with CODE, FLAG, NCOMP and NINV | no FIRE for the rest of the frame | idle |

A search that needs every slot captures its eleventh comparison at the first edge of the next
frame, and DONE then rises in that frame's cycle 0. FIRE and SAMPT are each the XOR of a
rising-edge and a falling-edge flip-flop, so neither glitches. After rst_n is released, the first
frame starts at the third rising edge, or at the second when the release falls exactly on an edge.

## 5. The search

Each capture updates the bounds by the four cases of "Analog to Digital Converter Design",
section 3.2 (Table 3.1, Figure 3.6), with A and B the band's edges in LSB for the selected tap.

| detectors (PAP, PM, PAN) | case | update |
|---|---|---|
| 1, 1, 1 | 1 | LB = D + A if that is ≤ UB, else LB = D |
| 0, 0, 0 | 2 | UB = D − A − 1 if that is ≥ LB, else UB = D − 1 |
| 0, 1, 1 | 3 | LB = D; UB = D + A + B − 1 if that is < UB |
| 0, 0, 1 | 4 | UB = D − 1; LB = D − A − B if that is > LB |

Sums and differences are 12 bits wide, so a negative D − A − B or an overflow of D + A + B cannot
pass the comparison (section 3.3). The next D keeps the common leading bits of LB and UB, sets the
first bit where they differ and clears the rest (section 3.4). The conversion ends when LB = UB.

Two special cases are handled apart from this table.

- A capture with VALIDM low is a miss. Each detector's latch still holds the previous race's
  answer, so nothing of the capture is used. The bounds and D are held, the comparison is repeated
  in the next cycle, and the miss is counted in NINV and INV_TOTAL.
- A capture with VALIDM high but VALID low, or with an invalid state (PAP = 1 with PM = 0, or
  PM = 1 with PAN = 0), takes the plain binary step from PM alone and is counted.

A frame holds eleven comparison slots, so one repeat still fits a conversion of ten comparisons.
When the slots run out before LB = UB, CODE is the last D and FLAG is set. A flagged code must be
treated as invalid.

## 6. Trim and tap

### 6.1 Trim procedure

TRIM[4:0] loads line P with binary-weighted capacitance (31 unit MIMs over two of its starved
nodes; line N carries an identical field tied to code 13). More trim slows line P, so the main
detector's answer falls from 1 to 0 as the code rises. The trim uses ordinary conversions, so no
test mode is needed.

1. Short VINP to VINN at VDDA/2, keep TAP = 10 and run the converter normally.
2. Read bit 9 of each code. It is the main detector's answer at D = 512, whatever the auxiliary
   detectors decide, and a missed first race is repeated before the search moves. It reads 1
   while the offset lies above the flip.
3. Search TRIM with `mikaso/trim.py`: five successive-approximation steps from TRIM = 16, then
   the code above the result. TRIM changes only between conversions.
4. Take each answer as the majority of an odd number of conversions (five at a quarter step of
   input noise). A neighbour that disagrees with the five steps is taken as noise at the flip.
5. Set TRIM to the highest code whose conversions read bit 9 = 1. No flip inside 0 … 31, or an
   answer that is not 0 or 1, is an error, and the die is not trimmed.

The route was run on transistors at tt with the logic co-simulated: five whole conversions of the
shorted input found TRIM = 12, the code of the direct search on the analog top (section 9).

The specification trims at each corner. A die trimmed once at 27 °C drifts by −0.66 … +0.39 mV
over 0 to 70 °C (`make band`'s drift run, tt, 8 samples, extracted core, doc/band.md).

### 6.2 Tap and band

TAP[1:0] = 10 (the taps after stage 6) is the pin setting in use. For it `rtl/sar_pkg.sv` holds
A = 10 and B = 15, so the auxiliary detectors must flip within [10, 25] LSB of the main detector's
flip. The trimmed flips of 8 mismatch samples, as mean ∓ 4σ, span 10.15 … 22.64 LSB at the three
corners and at the two supply and temperature extremes (`make band`, doc/band.md), and
10.19 … 24.17 LSB at the crossings of MOS and passive corners (`make crossings`,
doc/band_crossings.md). The highest flips are at fast MOS, 0.75 V, 70 °C and VDDD 1.32 V. The
entries of the other taps hold both fits: TAP = 00 [41, 115] LSB and TAP = 01 [14, 38] LSB.
TAP = 11 reaches below 0 LSB and is not usable.

## 7. Supply states

Every supply state is safe for the input pins. The PMOS gates of every DAC switch are driven from
VMAX, the larger of VDDA and VDDDAC, which each DAC half derives with two PMOS whose wells sit on
VMAX. With VDDDAC down the gates sit at VDDA, so the sampling PMOS and the rail PMOS can never
join VDDA to an input pin. The NMOS rail drivers run from VDDDAC and are off while it is down.

The supply bench (`benches/supply.sp`) holds each state for 4 µs and averages the currents over
its last 2 µs, with IBIAS at 0 and each input driven through 1 kΩ. Its worst figures per state
are below (nA, input pin / VDDA; transistors, extracted core, the DAC as its schematic; the CI run
named in the README).

| state | tt | ss_0v75_0c | ff_0v85_70c |
|---|---|---|---|
| VDDA up, every 1.2 V rail at 0 | 0.009 / 5.5 | 0.0008 / 0.25 | 0.15 / 185 |
| VDDA up, VDDDAC alone at 0, tracking | 0.44 / 5.3 | 0.017 / 0.25 | 7.9 / 176 |
| VDDA up, VDDDAC alone at 0, converting | 0.15 / 6.3 | 0.0017 / 0.28 | 8.9 / 211 |
| VDDA at 0, 1.2 V rails up, pins at 0 | 0.16 / 0.28 | 0.040 / 0.007 | 1.4 / 6.9 |
| VDDA at 0, 1.2 V rails up, pins at VDDA/2 of the corner | 0.89 / 0.54 | 0.019 / 0.008 | 34.6 / 22.7 |

The input pins stay within 100 nA in every state at every corner. VDDA draws up to 211 nA at
ff_0v85_70c, which is the macro's own leakage. In normal operation with IBIAS at 0 the core alone
leaks 110 to 114 nA there and each DAC half 25 to 57 nA, so the 100 nA budget at ff is not met
(section 10). With IBIAS flowing and the 1.2 V rails at 0, the bias copies draw 0.32 µA (ss) to
0.87 µA (ff) from VDDA until the analog top gets its enable.

## 8. Power

The analog macro (VDDA, the up-shifters' VDDLS and the DAC drivers' VDDDAC, logic excluded) draws
the power below at 100 kS/s, averaged over eight conversions of the adc bench (transistors,
extracted core, the CI run named in the README).

| corner | power |
|---|---|
| tt | 1.447 µW |
| ss_0v75_0c | 1.181 µW |
| ff_0v85_70c | 2.001 µW |

The power at tt is 0.023 µW above the previous release's 1.424 µW (its CI, commit 01a46de). This
release added the fifth up-shifter, which carries VALIDM, and the VMAX drivers of the DAC's switches.

## 9. Performance

The specification's rows and the project's own are summarised in the README, each with the run
that produced it. Every figure there says whether it comes from transistors (schematic or
extracted core), the model or the logic.

## 10. Known limitations

The following budgets of the plan are not met in this release.

| item | figure | budget |
|---|---|---|
| top-node droop of a held full-scale difference over 10 cycles | −0.644 LSB at ff_0v85_70c, −0.578 LSB at fs, 0.75 V, 70 °C | ±0.25 LSB |
| VDDA current in the supply states | 211 nA at ff_0v85_70c | 100 nA |
| largest trim step at the line input | 1.46 mV at ff_0v85_70c (0.92 mV at ss) | 1.2 mV at ff, 1.0 mV at ss |
| inputs half an LSB from their transitions at ss_0v75_0c | all eight read one code high | exact |

The droop does not move the eight DC inputs, which convert within 1 LSB at ff, because after the
first comparisons the steering pair is near balance and both gates leak alike. The trim step at
ff leaves a residue within one step, and the trimmed offset at ff is −0.25 mV.

The trim keeps the highest code whose main decision is 1, so its residue lies on one side, from 0
to one step. At ss_0v75_0c a step is 0.51 LSB at the converter input on average and larger at the
low codes, so a die can be left more than half an LSB high: in the recorded run at ss every input
at the middle of its code read one code high, while at tt all eight read exactly (README
section 3).

## 11. Figures

The plots of this datasheet, each with the run that made it, are listed below.

| file | content | run |
|---|---|---|
| `doc/dc_error.png` | code − ideal code of the eight DC inputs after trim at each corner (transistors, extracted core) | CI on cd9f77d, whose adc, mc_pd and model figures equal those of the CI in README section 1; `make plots PLOTS_RUN=<its build/signoff/mikaso>` |
| `doc/mc_pd_offset.png` | main detector offset before and after trim and both auxiliary flips, 40 samples at ss_0v75_0c (transistors, extracted core) | the same run |
| `doc/mc_pd_histogram.png` | histogram of the main detector's offset before and after trim, with the ±2 mV limit (transistors, extracted core) | the same run |
| `doc/model_spectrum.png` | spectrum of the −1 dBFS sine at bin 137, ss_0v75_0c, sample 1 (model) | the same run's model bench |
| `doc/model_comparisons.png` | comparisons per conversion of that sine (model) | the same run's model bench |
| `doc/model_transfer.png` | transfer error, DNL and INL by code density, ss_0v75_0c, sample 1 (model) | `make model-long CORNER=ss_0v75_0c` of the previous release |
| `doc/layout.png` | the drawn core in the kit's layer colours | `make layout`, `make plots` |
