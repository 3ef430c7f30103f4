* -----------------------------------------------------------------------------
* mikaso_analog.sp  analog top: DAC, core, up-shifters, decoupling
* -----------------------------------------------------------------------------
.subckt mikaso_analog VINP VINN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMP SAMPT FIRE
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP1 TAP0 IBIAS PMH PAPH PANH VALIDH VALIDMH VDDA VDDDAC VDDLS VDDD VSS

* DAC halves, half N on the complement of D
XDP TOPP SPLITP VINP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMP SAMPT VCMR VDDA VDDDAC VSS dac_half
XI9 DN9 D9 VDDDAC VSS sg13g2_inv_1
XI8 DN8 D8 VDDDAC VSS sg13g2_inv_1
XI7 DN7 D7 VDDDAC VSS sg13g2_inv_1
XI6 DN6 D6 VDDDAC VSS sg13g2_inv_1
XI5 DN5 D5 VDDDAC VSS sg13g2_inv_1
XI4 DN4 D4 VDDDAC VSS sg13g2_inv_1
XI3 DN3 D3 VDDDAC VSS sg13g2_inv_1
XI2 DN2 D2 VDDDAC VSS sg13g2_inv_1
XI1 DN1 D1 VDDDAC VSS sg13g2_inv_1
XI0 DN0 D0 VDDDAC VSS sg13g2_inv_1
XDN TOPN SPLITN VINN DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SAMP SAMPT VCMR VDDA VDDDAC VSS dac_half

* top-node short and bias
XEQ TOPP TOPN SAMPT VDDDAC VSS eqsw
XB IBIAS VCMR VDDA VSS bias

* drawn core
* Line P is driven from TOPN and line N from TOPP, so PM = 1 (line P first) means code >= D
* (design review F1).
XC FIRE TOPN TOPP TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS PM PAP PAN VALID VALIDM VDDA VDDD VSS mikaso_core

* up-shifters
XLM PM PMH PMHB VDDA VDDLS VSS ls_up
XLP PAP PAPH PAPHB VDDA VDDLS VSS ls_up
XLN PAN PANH PANHB VDDA VDDLS VSS ls_up
XLV VALID VALIDH VALIDHB VDDA VDDLS VSS ls_up
XLVM VALIDM VALIDMH VALIDMHB VDDA VDDLS VSS ls_up  $ main detector's own VALID, so the logic can repeat a missed race

* VDDA decoupling (review R7)
* VDDA is the DAC's reference, so a change dV during a race moves the comparison by
* dV*|2D - 1023|/(2 VDDA) LSB, 0.6 LSB per mV at D = 993 and 0.8 V. FIRE's edge kicks VDDA
* through the core's reset devices, and the kick rings against the bond wire at +-7 mV with no
* decoupling. 60 pF holds it to 0.16-0.63 mV, which costs at most 0.012 LSB averaged over a race.
XCD VDDA VSS cap_cmim w=40u l=40u m=25  $ 25 x 2.4 pF, about 200 um x 200 um over the macro's devices

* wire estimates
Cw_ctl_p TOPP VSS 5f  $ DAC array to the line pair's input, about 150 um of M3
Cw_ctl_n TOPN VSS 5f
.ends mikaso_analog
