* mikaso_core: the drawn core: delay-line pair with trim, three detectors, VALID combiner
* Ports: FIRE CTLP CTLN TAP1 TAP0 TRIM4..TRIM0 VBN VDDA VDDD VSS as vcdl; PM (main detector,
*        1 when line P first, i.e. code >= D), PAP (upper auxiliary: 1 when line P wins by more
*        than the band), PAN (lower auxiliary: 0 when line N wins by more than the band), VALID
*        (all three detectors resolved). Outputs at VDDA level, to the up-shifters.
.subckt mikaso_core FIRE CTLP CTLN TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN PM PAP PAN VALID VDDA VDDD VSS
XL FIRE CTLP CTLN outp outn tapp tapn TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VDDA VDDD VSS vcdl
XDM outp outn PM pmb vm VDDA VSS pd
XDU outp tapn PAP papb vu VDDA VSS pd
XDL tapp outn PAN panb vl VDDA VSS pd
XV vm vu vl VALID VDDA VSS valid3
.ends mikaso_core
