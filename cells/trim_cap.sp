* trim_cap: the 5-bit binary load-capacitance field of one line, split over two starved nodes
* Ports: NODE1, NODE2 (the line's starved nodes after stages 4 and 8), TRIM4..TRIM0 (static,
*        VDDD-level: 1 connects the bit's capacitors), VSS (every bottom plate).
* The field is 31 unit MIMs, 2^b for bit b, each a separate instance (independent mismatch, binary
* by construction): bits 4..1 put half of their units on each node, bit 0 its one unit on NODE1.
* One code so adds one unit to the line, and the tap after stage 6 (which holds NODE1, not NODE2)
* sees half of the trim, against 3/5 of the line: the lower auxiliary flip moves by about 1/8 of
* the offset the trim corrects (vcdl). Switched at the top plates: every bottom plate (MINUS,
* Metal5) at VSS, the top plates (PLUS, TopMetal1) of a bit's units on one node joined on their own
* net, an NMOS from the node to that net, gate from the pin. An open switch leaves the node only
* its node-side junction, the same at every code, and isolates the bit's plates and wiring.
* History (doc/design-notes.md): bottom-plate switches left an open bit's plate floating on its
* drawn wiring (1.6-3.6 fF a bit), and the drawn trim stepped 0.5-1.9 mV; top-plate switches with a
* full 5-bit field on each of the two nodes stepped smoothly but 2.1 mV at code 0 (two units, each
* about 3.7 fF with its drawn plate and via stack, a code).
* On, the node ramps from 0 to the next stage's threshold (about VDDA/2) with the gate at VDDD, so
* the switch stays well on; its resistance times its units is ~20 ps.
* vcdl puts one on line P (code from the pins) and one on line N (code 13 fixed), so the pair is
* symmetric at TRIM = 13.
* Budget (moved, review R1 and F8; see vcdl): step at most 1.0 mV at ss over the whole code range
* and at most 1.2 mV at ff, range >= +-4 sigma of the untrimmed offset, monotonic.
.subckt trim_cap NODE1 NODE2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
* bit 4 on NODE1: 8 unit(s)
XMS4a NODE1 TRIM4 tb4a VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ switch for 8 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC4a_0 tb4a VSS cap_cmim w=1.145u l=1.145u  $ unit: about the smallest MIM (1.145 um: 1.14 um squares fall under the kit's 1.3 um2 minimum area, MIM.f), ~2 fF
XC4a_1 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_2 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_3 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_4 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_5 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_6 tb4a VSS cap_cmim w=1.145u l=1.145u
XC4a_7 tb4a VSS cap_cmim w=1.145u l=1.145u
* bit 4 on NODE2: 8 unit(s)
XMS4b NODE2 TRIM4 tb4b VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ switch for 8 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC4b_0 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_1 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_2 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_3 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_4 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_5 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_6 tb4b VSS cap_cmim w=1.145u l=1.145u
XC4b_7 tb4b VSS cap_cmim w=1.145u l=1.145u
* bit 3 on NODE1: 4 unit(s)
XMS3a NODE1 TRIM3 tb3a VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ switch for 4 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC3a_0 tb3a VSS cap_cmim w=1.145u l=1.145u
XC3a_1 tb3a VSS cap_cmim w=1.145u l=1.145u
XC3a_2 tb3a VSS cap_cmim w=1.145u l=1.145u
XC3a_3 tb3a VSS cap_cmim w=1.145u l=1.145u
* bit 3 on NODE2: 4 unit(s)
XMS3b NODE2 TRIM3 tb3b VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ switch for 4 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC3b_0 tb3b VSS cap_cmim w=1.145u l=1.145u
XC3b_1 tb3b VSS cap_cmim w=1.145u l=1.145u
XC3b_2 tb3b VSS cap_cmim w=1.145u l=1.145u
XC3b_3 tb3b VSS cap_cmim w=1.145u l=1.145u
* bit 2 on NODE1: 2 unit(s)
XMS2a NODE1 TRIM2 tb2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ switch for 2 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC2a_0 tb2a VSS cap_cmim w=1.145u l=1.145u
XC2a_1 tb2a VSS cap_cmim w=1.145u l=1.145u
* bit 2 on NODE2: 2 unit(s)
XMS2b NODE2 TRIM2 tb2b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ switch for 2 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC2b_0 tb2b VSS cap_cmim w=1.145u l=1.145u
XC2b_1 tb2b VSS cap_cmim w=1.145u l=1.145u
* bit 1 on NODE1: 1 unit(s)
XMS1a NODE1 TRIM1 tb1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch for 1 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC1a_0 tb1a VSS cap_cmim w=1.145u l=1.145u
* bit 1 on NODE2: 1 unit(s)
XMS1b NODE2 TRIM1 tb1b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch for 1 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC1b_0 tb1b VSS cap_cmim w=1.145u l=1.145u
* bit 0 on NODE1: 1 unit(s)
XMS0a NODE1 TRIM0 tb0a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch for 1 unit(s): width scales with its units, so its on-resistance times them and its junction on their side stay binary
XC0a_0 tb0a VSS cap_cmim w=1.145u l=1.145u
.ends trim_cap
