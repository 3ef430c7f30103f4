# -----------------------------------------------------------------------------
# corner.py  corner and sample of a signoff command bench
# -----------------------------------------------------------------------------
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class Corner:
    """SIGNOFF_CORNER, _VDD, _VDDD, _TEMP, _HEADER, _NETLIST, _DIR and _SEED of one run.
    A missing variable or file ends the bench: it was not run by signoff, or the run is broken."""

    def __init__(self, env=os.environ, needs=()):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vddd = float(env["SIGNOFF_VDDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
            self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in [self.header, self.netlist, STDCELLS, *needs]:
            if not Path(path).is_file():
                raise SystemExit(f"missing file {path}")
        self.dir.mkdir(parents=True, exist_ok=True)


def spiceinit(c):
    """ngspice's start-up file for the runs a bench starts itself: the kit's OSDI models, one thread."""
    folder = c.dir / "spiceinit"
    folder.mkdir(exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit("no OSDI models in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
