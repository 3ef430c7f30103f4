* dac_swl: bottom-plate switch of one LSB-array capacitor group (no sampling TG: the LSB
* bottoms sit at VSS while sampling).
* Ports: BOT, D (code bit, VDDD logic), SAMP (VDDD logic), VDDA, VDDD, VSS. Parameter mult is
* accepted for symmetry with dac_sw and not used: every LSB switch is minimum size.
* Decode on VDDD, 8 devices: SB = ~SAMP; PMOS rail on when D & SB, NMOS rail on otherwise.
*   GP = NAND2(D, SB) with fast parallel pull-ups (PMOS rail off at once), series pull-down.
*   NE = NAND2(D, SB) again, skewed the other way: series pull-down fast (NMOS rail off at once),
*        parallel pull-ups with L = 0.5 um (NMOS rail on a few ns late: the bits going up land
*        first, so SPLIT never undershoots below VSS; design-review F3).
* The first cut had a 34-device interlocked decode; see dac_sw and doc/design-notes.md.
.subckt dac_swl BOT D SAMP VDDA VDDD VSS mult=1
XRP BOT GP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* rail PMOS, minimum for every LSB group (mult is not used): scaled LSB switches kicked SPLIT to -0.07 V at the first step
XRN BOT NE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* rail NMOS, minimum, same reason; SPLIT's charge is 1/32 of TOP's, so the LSB groups settle anyway
XP1 SB SAMP VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* SB = ~SAMP
XN1 SB SAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
* minimum
XP2 GP D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* GP NAND pull-up: fast PMOS-rail turn-off
XP3 GP SB VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* GP NAND pull-up
XN2 GP D n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* GP NAND series pull-down
XN3 n2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* GP NAND series pull-down
XP4 NE D VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NE NAND pull-up, L = 0.5 um: delayed NMOS-rail turn-on
XP5 NE SB VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* NE NAND pull-up, same reason
XN4 NE D n4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
* NE NAND series pull-down, 2x wide: fast NMOS-rail turn-off
XN5 n4 SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
* NE NAND series pull-down
.ends dac_swl
