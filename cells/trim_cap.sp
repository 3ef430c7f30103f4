* -----------------------------------------------------------------------------
* trim_cap.sp  5-bit load trim of one line, over two nodes
* -----------------------------------------------------------------------------
* Bits 4 to 1 put half of their units on each node and bit 0 its one unit on NODE1, so one code
* adds one unit to the line. Every unit is its own instance, for independent mismatch.
* The switches sit at the top plates (bottom plates at VSS). An open bit then leaves the node only
* its switch junction, the same at every code, and isolates the bit's plates and wiring. With
* bottom-plate switches an open bit's plate floated on its drawn wiring and the drawn trim stepped
* 0.5-1.9 mV.
.subckt trim_cap NODE1 NODE2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* bit 4, NODE1
XMS4a NODE1 TRIM4 tb4a VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ width scales with the units: RC and junction stay binary
XC4a_0 tb4a VSS cap_cmim w=1.145u l=1.145u  $ ~2 fF unit, 1.145 um: 1.14 um is under MIM.f
XC4a_1 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_2 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_3 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_4 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_5 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_6 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_7 tb4a VSS cap_cmim w=1.145u l=1.145u

* bit 4, NODE2
XMS4b NODE2 TRIM4 tb4b VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XC4b_0 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_1 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_2 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_3 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_4 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_5 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_6 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_7 tb4b VSS cap_cmim w=1.145u l=1.145u

* bit 3, NODE1
XMS3a NODE1 TRIM3 tb3a VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XC3a_0 tb3a VSS cap_cmim w=1.145u l=1.145u
XC3a_1 tb3a VSS cap_cmim w=1.145u l=1.145u
XC3a_2 tb3a VSS cap_cmim w=1.145u l=1.145u
XC3a_3 tb3a VSS cap_cmim w=1.145u l=1.145u

* bit 3, NODE2
XMS3b NODE2 TRIM3 tb3b VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XC3b_0 tb3b VSS cap_cmim w=1.145u l=1.145u
XC3b_1 tb3b VSS cap_cmim w=1.145u l=1.145u
XC3b_2 tb3b VSS cap_cmim w=1.145u l=1.145u
XC3b_3 tb3b VSS cap_cmim w=1.145u l=1.145u

* bit 2, NODE1
XMS2a NODE1 TRIM2 tb2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2a_0 tb2a VSS cap_cmim w=1.145u l=1.145u
XC2a_1 tb2a VSS cap_cmim w=1.145u l=1.145u

* bit 2, NODE2
XMS2b NODE2 TRIM2 tb2b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2b_0 tb2b VSS cap_cmim w=1.145u l=1.145u
XC2b_1 tb2b VSS cap_cmim w=1.145u l=1.145u

* bit 1, NODE1
XMS1a NODE1 TRIM1 tb1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1a_0 tb1a VSS cap_cmim w=1.145u l=1.145u

* bit 1, NODE2
XMS1b NODE2 TRIM1 tb1b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1b_0 tb1b VSS cap_cmim w=1.145u l=1.145u

* bit 0, NODE1
XMS0a NODE1 TRIM0 tb0a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC0a_0 tb0a VSS cap_cmim w=1.145u l=1.145u
.ends trim_cap
