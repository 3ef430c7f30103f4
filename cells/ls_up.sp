* ls_up: up-shifter, VDDA logic level (0.75..0.85 V) to VDDD logic level (1.08..1.32 V).
* Ports: IN   input at VDDA level (a detector's PM, PAP, PAN or VALID)
*        OUT  output at VDDD level, same polarity as IN
*        OUTB output at VDDD level, complement of IN
*        VDDA analog rail (feeds only the input inverter), VDDD logic rail, VSS ground
* Cross-coupled PMOS pair on VDDD with NMOS pull-downs driven by IN and by INB, INB made by an
* inverter on VDDA. In either state one pull-down is on and its PMOS is off, so no static
* current flows beyond leakage.
* Budget: the slower edge <= 60 ns (IN at VDDA/2 to OUT at VDDD/2) at ss 0.75 V 0 C for VDDD
* 1.08 and 1.32 V over mismatch; four shifters <= 0.3 uW at 100 kS/s with about 10 toggles each
* a conversion (about 75 fJ a toggle).
* Contention is worst at the sf process (slow NMOS at 0.75 V gate drive against a fast PMOS
* with 1.32 V gate drive): the pull-downs are sized so that at sf, 0 C, 1.32 V and a -4 sigma
* pull-down they still sink several times the pull-up current (49 uA against 7.7 uA at
* sf 0 C, Vds 0.66 V, no mismatch), while the pull-ups stay strong enough for a few-ns rising
* edge. At sf a pull-down Vt raised by 200 mV (18 sigma) still switches in 12.5 ns; 250 mV sticks.
.subckt ls_up IN OUT OUTB VDDA VDDD VSS
* --- input inverter on VDDA: INB = not IN, drives the gate of MN2 (about 2 fF)
XMIP INB IN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 2x the NMOS width for the weaker PMOS mobility; a few-ns edge into 2 fF is ample
XMIN INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* small: the INB fall only has to turn MN2 off
* --- pull-downs, gate swing only VDDA (0.75 V at ss): wide and short so they win against
* the cross-coupled PMOS with 1.32 V gate drive even at sf and -4 sigma (sigma_Vt 10.8 mV)
XMN1 OUTB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
* pulls OUTB low when IN is high; 2 fingers of 0.5 um
XMN2 OUT INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
* pulls OUT low when IN is low; matches MN1 so both edges see the same contention
* --- cross-coupled pull-ups on VDDD: narrow and long to limit the current the pull-downs must
* overcome (7.7 uA at sf 0 C 1.32 V), still about 1 ns to charge OUT and the inverter load
XMP1 OUTB OUT VDDD VDDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* restores OUTB high once OUT has fallen
XMP2 OUT OUTB VDDD VDDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* restores OUT high once OUTB has fallen
Cw_inb INB VSS 0.3f
* wire estimate
Cw_out OUT VSS 0.5f
* wire estimate (inside the cell; the route to the logic is the user's load)
Cw_outb OUTB VSS 0.5f
* wire estimate
.ends ls_up
