* ---------------------------------------------------------------------------
* mikaso_core.sp  drawn core: line pair, trim, detectors, VALID
* ---------------------------------------------------------------------------
.subckt mikaso_core FIRE CTLP CTLN TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN PM PAP PAN VALID VALIDM VDDA VDDD VSS

* line pair
XL FIRE CTLP CTLN outp outn tapp tapn TAP1 TAP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VDDA VDDD VSS vcdl

* detectors: main, upper and lower auxiliary
* The main detector's own VALID is brought out, because a capture without it is a missed race.
XDM outp outn PM pmb VALIDM VDDA VSS pd
XDU outp tapn PAP papb vu VDDA VSS pd
XDL tapp outn PAN panb vl VDDA VSS pd

* combined VALID
XV VALIDM vu vl VALID VDDA VSS valid3
.ends mikaso_core
