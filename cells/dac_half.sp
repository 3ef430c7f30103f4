* ---------------------------------------------------------------------------
* dac_half.sp  one half of the split-capacitor DAC
* ---------------------------------------------------------------------------
* The five MSB groups and one termination unit sample VIN (input weight 32 Cu). The bridge Cb = Cu
* joins TOP to SPLIT, whose LSB array sits at VSS while sampling, so the LSB weight is exactly 1/32
* of an MSB unit. A parasitic Cp on SPLIT shrinks the LSB field by Cp/(32 Cu), 0.21 LSB over the
* field for the 4 fF wire estimate. Every unit is its own instance, so each mismatches
* alone. Cu is one cap_cmim of 3.7 um x 3.7 um, 21.1 fF (sigma 1 %/sqrt(13.7 um2) = 0.27 %).
*
* Codes 0 and 1023 on the wrong side of a full-scale input take TOP to about -0.3 V, but no search
* visits them. The droop of the held difference at ff 70 C is nearly all the steering pair's gate
* current from the high top (design notes, review R18).
.subckt dac_half TOP SPLIT VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMP SAMPT VCMR VDDA VDDD VSS

* ---- MSB array: top plate (PLUS, the low-parasitic plate) on TOP, bottom plate on the switch
* D9: 16 unit(s), weight 16/32 of the input weight
XC9_01 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_02 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_03 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_04 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_05 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_06 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_07 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_08 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_09 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_10 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_11 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_12 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_13 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_14 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_15 TOP B9 cap_cmim w=3.7u l=3.7u
XC9_16 TOP B9 cap_cmim w=3.7u l=3.7u
* D8: 8 unit(s), weight 8/32 of the input weight
XC8_01 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_02 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_03 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_04 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_05 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_06 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_07 TOP B8 cap_cmim w=3.7u l=3.7u
XC8_08 TOP B8 cap_cmim w=3.7u l=3.7u
* D7: 4 unit(s), weight 4/32 of the input weight
XC7_01 TOP B7 cap_cmim w=3.7u l=3.7u
XC7_02 TOP B7 cap_cmim w=3.7u l=3.7u
XC7_03 TOP B7 cap_cmim w=3.7u l=3.7u
XC7_04 TOP B7 cap_cmim w=3.7u l=3.7u
* D6: 2 unit(s), weight 2/32 of the input weight
XC6_01 TOP B6 cap_cmim w=3.7u l=3.7u
XC6_02 TOP B6 cap_cmim w=3.7u l=3.7u
* D5: 1 unit(s), weight 1/32 of the input weight
XC5_01 TOP B5 cap_cmim w=3.7u l=3.7u
* termination unit: samples VIN, then sits at VSS (input weight 32 Cu, exactly binary)
XCT TOP BT cap_cmim w=3.7u l=3.7u

* ---- bridge: top plate on SPLIT, whose parasitic sets the LSB field's gain
XCB SPLIT TOP cap_cmim w=3.7u l=3.7u

* ---- LSB array on SPLIT
* D4: 16 unit(s), weight 16/1024 of the input weight
XC4_01 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_02 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_03 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_04 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_05 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_06 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_07 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_08 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_09 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_10 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_11 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_12 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_13 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_14 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_15 SPLIT B4 cap_cmim w=3.7u l=3.7u
XC4_16 SPLIT B4 cap_cmim w=3.7u l=3.7u
* D3: 8 unit(s), weight 8/1024 of the input weight
XC3_01 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_02 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_03 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_04 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_05 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_06 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_07 SPLIT B3 cap_cmim w=3.7u l=3.7u
XC3_08 SPLIT B3 cap_cmim w=3.7u l=3.7u
* D2: 4 unit(s), weight 4/1024 of the input weight
XC2_01 SPLIT B2 cap_cmim w=3.7u l=3.7u
XC2_02 SPLIT B2 cap_cmim w=3.7u l=3.7u
XC2_03 SPLIT B2 cap_cmim w=3.7u l=3.7u
XC2_04 SPLIT B2 cap_cmim w=3.7u l=3.7u
* D1: 2 unit(s), weight 2/1024 of the input weight
XC1_01 SPLIT B1 cap_cmim w=3.7u l=3.7u
XC1_02 SPLIT B1 cap_cmim w=3.7u l=3.7u
* D0: 1 unit(s), weight 1/1024 of the input weight
XC0_01 SPLIT B0 cap_cmim w=3.7u l=3.7u

* ---- bottom-plate switches (mult: units driven)
XS9 B9 VIN D9 SAMP VDDA vmax VDDD VSS dac_sw mult=16
XS8 B8 VIN D8 SAMP VDDA vmax VDDD VSS dac_sw mult=8
XS7 B7 VIN D7 SAMP VDDA vmax VDDD VSS dac_sw mult=4
XS6 B6 VIN D6 SAMP VDDA vmax VDDD VSS dac_sw mult=2
XS5 B5 VIN D5 SAMP VDDA vmax VDDD VSS dac_sw mult=1
* termination unit's switch: D at VSS, so it goes to VSS after sampling
XST BT VIN VSS SAMP VDDA vmax VDDD VSS dac_sw mult=1
XS4 B4 D4 SAMP VDDA vmax VDDD VSS dac_swl mult=16
XS3 B3 D3 SAMP VDDA vmax VDDD VSS dac_swl mult=8
XS2 B2 D2 SAMP VDDA vmax VDDD VSS dac_swl mult=4
XS1 B1 D1 SAMP VDDA vmax VDDD VSS dac_swl mult=2
XS0 B0 D0 SAMP VDDA vmax VDDD VSS dac_swl mult=1

* ---- VMAX, the larger of VDDA and VDDD: supply of the switches' PMOS gates (review R12)
XVA vmax VDDD VDDA vmax sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* from VDDA while VDDD is down
XVD vmax vsel VDDD vmax sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* from VDDD while it is up; its gate comes from VDDD's complement, not from VDDA, because
* VDDD - VDDA is only 0.23-0.57 V over the supply range, too little to turn it on. 4 um: with
* 1 um VMAX sagged 170 mV as SAMP fell, SB and GP came late, and TOP dipped to -0.093 V (ss)
XVIP vsel VDDD vmax vmax sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVIN vsel VDDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCV vmax VSS cap_cmim w=8u l=8u
* 100 fF: carries the gate charge of a code step

* ---- top reset to VCMR while SAMPT is high
XRT1 TOP SAMPT nrt1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* three in series, L = 1 um: about 47 kOhm at ss, tau 33 ns on the 0.7 pF top, 12 tau in the
* half cycle before SAMPT falls
XRT2 nrt1 SAMPT nrt2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRT3 nrt2 SAMPT VCMR VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- split reset to VSS while SAMPT is high
XRS1 SPLIT SAMPT nrs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two minimum-L devices in series: the kit's lv NMOS leaks least at minimum L, and the first cut
* (one 0.3/0.5) let a high SPLIT fall 36 mV in 10 cycles at ff 70 C, 0.6 LSB on TOP through Cb
XRS2 nrs SAMPT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- wire estimates
Cw_top TOP VSS 10f
* top-plate route over the 33-unit MSB side and out to the delay-line input
Cw_split SPLIT VSS 4f
* top-plate route over the 32-unit LSB side
Cw_b9 B9 VSS 4f
Cw_b8 B8 VSS 2f
Cw_b7 B7 VSS 1f
Cw_b4 B4 VSS 4f
Cw_b3 B3 VSS 2f
Cw_b2 B2 VSS 1f
* bottom-plate routes of the 16-, 8- and 4-unit groups
.ends dac_half
