* dac_sw: bottom-plate switch of one MSB-array capacitor group (or of the termination unit).
* Ports: BOT  bottom plate of the capacitor group this switch drives
*        VIN  analog input (sampled onto BOT while SAMP = 1)
*        D    code bit, VDDD logic (after SAMP falls: 1 puts BOT at VDDA, 0 at VSS)
*        SAMP sample command, VDDD logic
*        VDDA analog rail (DAC reference), VDDD switch-driver rail, VSS ground
* Parameter mult (1, 2, 4, 8, 16): the number of unit capacitors on BOT; the switch widths scale
* with it so that each bit settles with the same time constant.
* Decode on VDDD, 10 devices, break-before-make by the gates' own skew (no interlock loop):
*   SB = ~SAMP;  TG: NMOS gate SAMP, PMOS gate SB (on only while sampling)
*   GP = NAND2(D, SB): PMOS rail on (GP low) when D = 1 after sampling. Its parallel pull-ups turn
*        the PMOS rail off fast; its series pull-down turns it on after the NOR below has fallen.
*   NE = NOR2(D, SAMP): NMOS rail on when D = 0 after sampling. Its parallel pull-downs turn the
*        NMOS rail off at once; its series pull-up has L = 0.5 um, so the NMOS rail turns on a few
*        ns after the PMOS rails of the bits going up (the top and split nodes overshoot upwards,
*        toward VCMR + VDDA, and never undershoot below VSS: design-review F3).
* The first cut had a 40-device interlocked decode (each enable waiting on the others' gate
* nodes); the whole converter then took about an hour a bench run, so this cut keeps its rail
* switch sizes and the rail ordering and drops the interlocks (doc/design-notes.md).
* Budget: the bit settles a step to < 1/4 LSB within 300 ns at ss. No static current but leakage.
.subckt dac_sw BOT VIN D SAMP VDDA VDDD VSS mult=1
* --- switches (per unit capacitor: tau about 1 ns against 21 fF, far inside 300 ns)
XTN BOT SAMP VIN VSS sg13_lv_nmos w={mult*0.15u} l=0.13u ng=1 as={mult*0.15u*0.34u} ad={mult*0.15u*0.34u} ps={2*(mult*0.15u+0.34u)} pd={2*(mult*0.15u+0.34u)}
* TG NMOS: passes VIN from VSS to mid-rail with gate at VDDD
XTP BOT SB VIN VDDA sg13_lv_pmos w={mult*0.3u} l=0.13u ng=1 as={mult*0.3u*0.34u} ad={mult*0.3u*0.34u} ps={2*(mult*0.3u+0.34u)} pd={2*(mult*0.3u+0.34u)}
* TG PMOS: passes VIN near VDDA; body at VDDA (VIN <= VDDA)
XRP BOT GP VDDA VDDA sg13_lv_pmos w={mult*0.6u} l=0.13u ng=1 as={mult*0.6u*0.34u} ad={mult*0.6u*0.34u} ps={2*(mult*0.6u+0.34u)} pd={2*(mult*0.6u+0.34u)}
* rail PMOS 0.6/0.13 per unit: Vgs = -VDDA when on; gate high at VDDD > VDDA turns it hard off
XRN BOT NE VSS VSS sg13_lv_nmos w={mult*0.15u} l=0.5u ng=1 as={mult*0.15u*0.34u} ad={mult*0.15u*0.34u} ps={2*(mult*0.15u+0.34u)} pd={2*(mult*0.15u+0.34u)}
* rail NMOS 0.15/0.5 per unit: matched in strength to the 0.6/0.13 rail PMOS, so bottoms going down never outrun one held up
* --- decode on VDDD (small devices: ns against a 417 ns half cycle; small is low energy)
XP1 SB SAMP VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* SB = ~SAMP: 2x the NMOS width for the mobility ratio
XN1 SB SAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
* minimum
XP2 GP D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NAND pull-up: fast PMOS-rail turn-off
XP3 GP SB VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NAND pull-up
XN2 GP D n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NAND series pull-down: PMOS rail turn-on after the NOR's fall
XN3 n2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NAND series pull-down
XP4 n4 D VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NOR series pull-up, L = 0.5 um: the delayed NMOS-rail turn-on
XP5 NE SAMP n4 VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NOR series pull-up, same reason
XN4 NE D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NOR pull-down: immediate NMOS-rail turn-off
XN5 NE SAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NOR pull-down
.ends dac_sw
