* ---------------------------------------------------------------------------
* dac_swl.sp  bottom-plate switch of one LSB group
* ---------------------------------------------------------------------------
* The LSB bottoms sit at VSS while sampling, so there is no sampling switch. Every LSB switch is
* minimum size whatever the group (mult is accepted for symmetry with dac_sw and not used).
* GP and NE are both NAND(D, SB), skewed opposite ways: GP turns the PMOS rail off at once and on
* late, NE turns the NMOS rail off at once and on a few ns late, so the bits going up land first
* and SPLIT never undershoots below VSS (design-review F3).
* As in dac_sw, SB and GP are driven from VMAX (review R12) and NE from VDDD.
.subckt dac_swl BOT D SAMP VDDA VMAX VDDD VSS mult=1

* ---- rails
XRP BOT GP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum for every group: scaled LSB switches kicked SPLIT to -0.07 V at the first step
XRN BOT NE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum; SPLIT's charge is 1/32 of TOP's, so the LSB groups settle anyway

* ---- decode on VMAX: SB = ~SAMP, GP = NAND(D, SB)
XP1 SB SAMP VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN1 SB SAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
XP2 GP D VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* parallel pull-ups: fast PMOS-rail turn-off
XP3 GP SB VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN2 GP D n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN3 n2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}

* ---- decode on VDDD: NE = NAND(D, SB)
XP4 NE D VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
* parallel pull-ups, L = 0.5 um: delayed NMOS-rail turn-on
XP5 NE SB VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
XN4 NE D n4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
* series pull-down, twice as wide: fast NMOS-rail turn-off
XN5 n4 SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
.ends dac_swl
