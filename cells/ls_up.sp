* -----------------------------------------------------------------------------
* ls_up.sp  up-shifter, VDDA logic to the 1.2 V rail
* -----------------------------------------------------------------------------
* The pull-downs see only VDDA on their gates (0.75 V at ss) while the cross-coupled pull-ups see
* up to 1.32 V, so contention is worst at sf, 0 C and a -4 sigma pull-down (design review F6).
* The pull-downs are sized to sink several times the pull-up current there (49 uA against 7.7 uA
* at sf 0 C, Vds 0.66 V); a pull-down VT raised by 200 mV still switches in 12.5 ns at sf.
.subckt ls_up IN OUT OUTB VDDA VDDD VSS

* input inverter on VDDA
XMIP INB IN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x the NMOS for mobility
XMIN INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ only turns MN2 off

* pull-downs
XMN1 OUTB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u  $ wide, short: wins at sf, -4 sigma
XMN2 OUT INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u  $ matches MN1, both edges alike

* cross-coupled pull-ups on VDDD
XMP1 OUTB OUT VDDD VDDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ narrow, long: limits contention
XMP2 OUT OUTB VDDD VDDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ same as MP1

* wire estimates
Cw_inb INB VSS 0.3f
Cw_out OUT VSS 0.5f
Cw_outb OUTB VSS 0.5f
.ends ls_up
