* mikaso_analog: the whole analog top of Mikaso (no devices of its own but the half-N code inverters
* and the VDDA decoupling).
*
* Ports:
*   VINP VINN        differential input (common mode VDDA/2)
*   D9..D0           code D from the logic (VDDD level, from sg13g2 buffers)
*   SAMP SAMPT FIRE  sampling, top reset (its fall is the sampling instant), line start (VDDD level)
*   TRIM4..TRIM0     production trim (static pins, VDDD level); TAP1 TAP0: band select (static pins)
*   IBIAS            bias current in (100 nA nominal)
*   PMH PAPH PANH VALIDH   the detectors' decisions and their combined VALID, shifted to VDDLS
*   VALIDMH          the main detector's own VALID, shifted to VDDLS
*   VDDA             analog rail (0.75..0.85 V): DAC reference, lines, detectors, bias
*   VDDDAC           the DAC drivers' 1.2 V rail (switch decode, half-N inverters, eqsw)
*   VDDLS            the up-shifters' 1.2 V rail
*   VDDD             the logic's 1.2 V rail, here only for static trim and tap gates
*   VSS
* Signal path (architecture section 1, design-review F1): half P samples VINP and takes D, half N
* samples VINN and takes ~D; line P of the delay pair is driven from TOPN and line N from TOPP, so
* that PM = 1 (line P first) means code >= D.
* The three VALIDs are combined at VDDA (valid3, in mikaso_core) and carried by a fourth up-shifter:
* the second review of the plan found that VALID had no up-shifter.
* VDDA decoupling (design review R7): VDDA is the DAC's reference; a change dV of it during a race
* moves the comparison by dV*|2D - 1023|/(2 VDDA) LSB, 0.6 LSB per mV at D = 993 (0.8 V). FIRE's
* edge kicks VDDA through the core's reset devices, and the kick rings against the bond wire (adc
* bench: LDO, 1 uF, 3 nH, 1 pF pad, 1 Ohm route): +-7 mV peak with no decoupling (4.4 LSB if a race
* saw it throughout) and +-0.67 mV with 19 pF (tt, before the route was in the bench), 0.36 mV
* (tt), 0.16 mV (ss) and 0.63 mV (ff) with 60 pF: held through a whole race that would be 0.19,
* 0.13 and 0.36 LSB over the eight inputs (a bound); the mean over a race, which is what the lines
* see through the steering pair's diode nodes, costs at most 0.012 LSB, and the codes near full
* scale are those of an ideal source at the pin (tt, ff). 60 pF of cap_cmim is about
* 200 um x 200 um of MIM, drawn over the macro's devices.
.subckt mikaso_analog VINP VINN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMP SAMPT FIRE
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP1 TAP0 IBIAS PMH PAPH PANH VALIDH VALIDMH VDDA VDDDAC VDDLS VDDD VSS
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
XEQ TOPP TOPN SAMPT VDDDAC VSS eqsw
XB IBIAS VCMR VDDA VSS bias
XC FIRE TOPN TOPP TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS PM PAP PAN VALID VALIDM VDDA VDDD VSS mikaso_core
XLM PM PMH PMHB VDDA VDDLS VSS ls_up
XLP PAP PAPH PAPHB VDDA VDDLS VSS ls_up
XLN PAN PANH PANHB VDDA VDDLS VSS ls_up
XLV VALID VALIDH VALIDHB VDDA VDDLS VSS ls_up
XLVM VALIDM VALIDMH VALIDMHB VDDA VDDLS VSS ls_up  $ the main detector's own VALID: the logic repeats a race it missed
XCD VDDA VSS cap_cmim w=40u l=40u m=25  $ VDDA decoupling, 25 x 2.4 pF = 60 pF: the reference's cost in a race about 0.01 LSB at D near 1000 (see above)
Cw_ctl_p TOPP VSS 5f  $ wire estimate: DAC array to the line pair input, about 150 um of M3
Cw_ctl_n TOPN VSS 5f  $ wire estimate, the same run on the other side
.ends mikaso_analog
