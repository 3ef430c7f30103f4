* -----------------------------------------------------------------------------
* steer.sp  steering pair that splits the bias between the lines
* -----------------------------------------------------------------------------
* Each drain feeds a PMOS diode mirrored about 6:1 into its line's five starving sources, so
* neither line can take the other's current while it runs. A rising CTLP puts more current into
* VBPP and makes line P faster. The pair and its loads set the race offset, so they are large.
* Each diode also has a small floor sink from VBN. Without it a 300 mV step turned the losing
* diode off, its gate drifted 0.26 V and took 360 ns to return (a 6 mV error at ss).
.subckt steer CTLP CTLN VBN VBPP VBPN VDDA VSS

* tail and pair
XMT tl VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  $ 5 fingers exactly the IBIAS diode: narrow-width VT shift
XMP VBPP CTLP tl VSS sg13_lv_nmos w=9u l=2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ 18 um2, sigma VT 0.9 mV; wide for gm/I
XMN VBPN CTLN tl VSS sg13_lv_nmos w=9u l=2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ same as MP

* diode loads
XMLP VBPP VBPP VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ 6 um2, sigma 0.9 mV; L 1 against the sources' L 0.5
XMLN VBPN VBPN VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ same as MLP
XCP VBPP VDDA cap_cmim w=8u l=8u  $ ~100 fF holds VBPP against the sources' drain kick
XCN VBPN VDDA cap_cmim w=8u l=8u

* floor sinks
XMFP VBPP VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ ~35 nA, about 10 % of the gain
XMFN VBPN VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends steer
