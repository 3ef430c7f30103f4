* ---------------------------------------------------------------------------
* dac_sw.sp  bottom-plate switch of one MSB group
* ---------------------------------------------------------------------------
* mult is the number of unit capacitors on BOT; the switch widths scale with it, so every bit
* settles with the same time constant (the bit's budget: < 1/4 LSB 300 ns after a step at ss).
* The decode relies on its gates' own skew for break-before-make: the rail PMOS turns off at once
* and on late, and the rail NMOS turns on a few ns after the PMOS rails of the bits going up, so the
* top and split nodes overshoot upwards and never undershoot below VSS (design-review F3).
*
* The two PMOS gates (sampling PMOS and rail PMOS) are driven from VMAX, the larger of VDDA and
* the drivers' rail VDDD (dac_half). With VDDD down they would otherwise sit at 0 V, and the
* sampling PMOS and the rail PMOS together joined VDDA to the input pin (review R12). From VMAX,
* SB and GP come from one inverter, so no static state turns both switches on. The NMOS rail's
* NOR stays on VDDD and is off while VDDD is down.
.subckt dac_sw BOT VIN D SAMP VDDA VMAX VDDD VSS mult=1

* ---- switches
XTN BOT SAMP VIN VSS sg13_lv_nmos w={mult*0.15u} l=0.13u ng=1 as={mult*0.15u*0.34u} ad={mult*0.15u*0.34u} ps={2*(mult*0.15u+0.34u)} pd={2*(mult*0.15u+0.34u)}
* sampling NMOS, gate at the logic's level
XTP BOT SB VIN VDDA sg13_lv_pmos w={mult*0.3u} l=0.13u ng=1 as={mult*0.3u*0.34u} ad={mult*0.3u*0.34u} ps={2*(mult*0.3u+0.34u)} pd={2*(mult*0.3u+0.34u)}
* sampling PMOS, body at VDDA (VIN <= VDDA)
XRP BOT GP VDDA VDDA sg13_lv_pmos w={mult*0.6u} l=0.13u ng=1 as={mult*0.6u*0.34u} ad={mult*0.6u*0.34u} ps={2*(mult*0.6u+0.34u)} pd={2*(mult*0.6u+0.34u)}
* rail PMOS 0.6/0.13 a unit: Vgs = -VDDA when on, gate at VMAX (above VDDA) when off
XRN BOT NE VSS VSS sg13_lv_nmos w={mult*0.15u} l=0.5u ng=1 as={mult*0.15u*0.34u} ad={mult*0.15u*0.34u} ps={2*(mult*0.15u+0.34u)} pd={2*(mult*0.15u+0.34u)}
* rail NMOS 0.15/0.5 a unit: matched to the rail PMOS, so a bottom going down never outruns one held up

* ---- decode on VMAX: SB = ~SAMP, GP = NAND(D, SB)
XP1 SB SAMP VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN1 SB SAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
XP2 GP D VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* parallel pull-ups: fast PMOS-rail turn-off
XP3 GP SB VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN2 GP D n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* series pull-down: PMOS-rail turn-on after the NOR's fall
XN3 n2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}

* ---- decode on VDDD: NE = NOR(D, SAMP)
XP4 n4 D VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* series pull-up, L = 0.5 um: the delayed NMOS-rail turn-on
XP5 NE SAMP n4 VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN4 NE D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* parallel pull-downs: immediate NMOS-rail turn-off
XN5 NE SAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
.ends dac_sw
