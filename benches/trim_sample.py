"""make trim SAMPLE=N: the mc_pd bench on one mismatch sample at ss_0v75_0c, outside signoff.

Usage: python3 benches/trim_sample.py SAMPLE
Writes the header signoff would write for that corner and seed, and a netlist of the leaf cells
from cells/, into build/trim_sample_SAMPLE/, and runs mc_pd there (each trim step is printed).
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mc_pd  # noqa: E402

LEAVES = ["dac_sw", "dac_swl", "eqsw", "bias", "steer", "vcdl_stage", "tapmux", "trim_cap", "pd",
          "valid3", "ls_up"]


def header(seed):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    libs = [("cornerMOSlv.lib", "mos_ss_mismatch"), ("cornerMOShv.lib", "mos_ss_mismatch"),
            ("cornerRES.lib", "res_wcs_mismatch"), ("cornerCAP.lib", "cap_wcs_mismatch"),
            ("cornerHBT.lib", "hbt_wcs_mismatch"), ("cornerDIO.lib", "dio_ss")]
    lines = ["* ss_0v75_0c with mismatch"] + [f".lib {models / f} {s}" for f, s in libs]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option seed={seed} method=gear reltol=1e-4",
              ".temp 0", ".param vdd=0.75", ".param vddd=1.08"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2 or not sys.argv[1].isdigit():
        raise SystemExit("usage: python3 benches/trim_sample.py SAMPLE")
    seed = int(sys.argv[1])
    folder = mc_pd.ROOT / "build" / f"trim_sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed))
    cells = [(mc_pd.ROOT / "cells" / f"{name}.sp").read_text() for name in LEAVES]
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / "mc_pd.log").unlink(missing_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss_0v75_0c", SIGNOFF_VDD="0.75",
                      SIGNOFF_VDDD="1.08", SIGNOFF_TEMP="0", SIGNOFF_SEED=str(seed))
    mc_pd.run()


if __name__ == "__main__":
    main()
