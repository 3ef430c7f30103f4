* trim_cap: 5-bit binary load capacitance on one starved node
* Ports: NODE (starved node; MIM top plate), TRIM4..TRIM0 (static, VDDD-level: 1 connects the
*        bit's caps' bottom plates to VSS), VDDD (not used inside: the switches take the pins
*        directly), VSS.
* Each bit is 2^b separate unit MIMs (independent mismatch, binary by construction). An open
* switch leaves the bit's bottom plate floating on the switch's junction, a residue of a few
* percent of the bit. vcdl puts one on each of line P's five starved nodes (code from the pins)
* and one on each of line N's (code 16 fixed), so the pair is symmetric at TRIM = 16.
* Budget: step 0.9-1.0 mV at ss, <= 1.2 mV at ff, range >= +-14 mV, monotonic.
.subckt trim_cap NODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDD VSS
* bit 0: 1 unit(s)
XMS0 bt0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch for 1 unit(s): width scales with the cap so the off residue stays binary
XC0_0 NODE bt0 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
* bit 1: 2 unit(s)
XMS1 bt1 TRIM1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ switch for 2 unit(s): width scales with the cap so the off residue stays binary
XC1_0 NODE bt1 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC1_1 NODE bt1 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
* bit 2: 4 unit(s)
XMS2 bt2 TRIM2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ switch for 4 unit(s): width scales with the cap so the off residue stays binary
XC2_0 NODE bt2 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC2_1 NODE bt2 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC2_2 NODE bt2 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC2_3 NODE bt2 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
* bit 3: 8 unit(s)
XMS3 bt3 TRIM3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ switch for 8 unit(s): width scales with the cap so the off residue stays binary
XC3_0 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_1 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_2 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_3 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_4 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_5 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_6 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC3_7 NODE bt3 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
* bit 4: 16 unit(s)
XMS4 bt4 TRIM4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u  $ switch for 16 unit(s): width scales with the cap so the off residue stays binary
XC4_0 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_1 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_2 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_3 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_4 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_5 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_6 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_7 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_8 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_9 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_10 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_11 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_12 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_13 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_14 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
XC4_15 NODE bt4 cap_cmim w=1.14u l=1.14u  $ unit: smallest MIM allowed (1.14 um), ~2 fF
.ends trim_cap
