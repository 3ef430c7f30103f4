Cases from the second review of the plan
========================================

The second review read the plan and the specification; it simulated nothing. Each case below
held for the plan as it stood, and each is kept as a row of the project's own configuration
(``signoff/mikaso.toml``). The figures are schematic runs of the first release (before the core was drawn).

1. A shared tail leaves no tap with a usable auxiliary band
----------------------------------------------------------

In the plan's first cut the two lines' input devices of a stage shared one mirror tail. The line
that leads takes the whole tail and the lagging one waits, so the lead grows until one line has
discharged and then stops near twice the single-node time. A full line can then beat the other
line's tap only by a large margin: every tap but the last one flips beyond 100 mV, and the last
one at about 1 mV, so no tap gives the 8 to 32 LSB band the comparison count rests on.

Fix, as the review suggested: a static differential pair (cell ``steer``) gated by the two top
nodes steers the bias current once, and its two outputs are mirrored to separate tails for line
P and line N; neither line can take the other's current, and the common-mode current is still
set by IBIAS. Measured at TRIM = 16 without mismatch, at tt and ss (binary searches on one
comparison of mikaso_core, development runs outside CI, schematic),
the auxiliary flips at the line input are about 10, 21-23, 37-41 and 68-72 mV for the taps after
stages 8, 6, 4 and 2; the tap after stage 6 (TAP = 10) sits at 15-16 LSB of the converter.
Rows: ``aux_band_pos`` and ``aux_band_neg`` (every one of 40 mismatch samples at the slow corner
inside the band [A, A+B] that ``rtl/sar_pkg.sv`` uses: [10, 22] LSB in the first release, [10, 23]
since ``make band``'s fit, ``doc/band.md``).

2. VALID had no up-shifter
--------------------------

Each detector gave a VALID at VDDA, the logic had one valid input at VDDD, and only PM, PAP and
PAN had up-shifters. A VDDA-level VALID into a 1.32 V gate may read low; every capture would
then count as invalid and the logic would take plain binary steps: ten comparisons a conversion,
right codes, and no locked row that notices.

Fix: ``valid3`` combines the three VALIDs at VDDA inside ``mikaso_core`` and a fourth ``ls_up``
carries the result (``cells/mikaso_analog.sp``). The adc bench reads the logic's count of invalid
captures after each conversion and prints ``invalid_total``; row ``valid_path`` holds it at 0. The
review's further check, the transistor run's comparison counts against the model's: the adc bench
runs the model, calibrated at the same corner, on the same eight inputs and prints
``comparisons_diff_K`` (transistors minus model) and their mean. In the CI run of commit 01a46de the
counts are equal on 22 of the 24 conversions; the transistors took one more at input 3 at tt (6
against 5) and at input 7 at ss_0v75_0c (10 against 9), with the same codes; the means differ by
0.125, 0.125 and 0 at tt, ss and ff. No run showed VALID missing (``invalid_total`` 0 at each corner).
