# ---------------------------------------------------------------------------
# dac_fs.py  dac bench at a process no corner holds
# ---------------------------------------------------------------------------
# signoff sim --at changes supply and temperature only, so this writes its own header in the
# sign-off's form, no mismatch, and runs benches/dac.sp once. The docstring is the usage message.
"""Usage: python3 benches/dac_fs.py [PROCESS [VDDA [TEMP [VDDD]]]]   (default: fs 0.75 70 1.2)
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["dac_sw", "dac_swl", "eqsw", "bias", "mikaso_core"]     # the cells dac.sp instantiates
FIGURES = ["droop_diff_lsb", "droop_topp_lsb", "droop_topn_lsb", "k_transfer", "sign_f1_ok",
           "settle_err_300ns_lsb", "node_min_search_v"]


def cell_files():
    """Schematic files of LEAVES as signoff/mikaso.toml lists them."""
    config = tomllib.loads((ROOT / "signoff/mikaso.toml").read_text())
    pattern = config["library"]["schematic"]
    own = {c["name"]: c["schematic"] for c in config.get("cell", []) if "schematic" in c}
    files = []
    for name in LEAVES:
        if name not in config["library"]["cells"]:
            raise SystemExit(f"dac_fs: {name} is no cell of signoff/mikaso.toml")
        listed = own.get(name, pattern.format(cell=name))
        files += [listed] if isinstance(listed, str) else listed
    return [ROOT / f for f in files]


def main():
    # fs by default (design review R5): fast NMOS leak most at the top resets and eqsw, and slow
    # PMOS put the bias block's VCMR lowest, nearest VSS
    args = sys.argv[1:]
    process = args[0] if len(args) > 0 else "fs"
    vdd = float(args[1]) if len(args) > 1 else 0.75
    temp = float(args[2]) if len(args) > 2 else 70.0
    vddd = float(args[3]) if len(args) > 3 else 1.2
    if process not in ("tt", "ss", "ff", "sf", "fs") or len(args) > 4:
        raise SystemExit(__doc__.split("\n\n")[-1])

    folder = ROOT / "build" / f"dac_{process}_{vdd:g}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    files = cell_files()
    for f in files + [STDCELLS, ROOT / "benches/dac.sp", ROOT / "cells/dac_half.sp"]:
        if not f.is_file():
            raise SystemExit(f"dac_fs: missing {f}")

    # header and deck
    header = "\n".join([
        f"* dac bench at {process}, {vdd:g} V, {temp:g} C, VDDD {vddd:g} V (no locked corner: benches/dac_fs.py)",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerHBT.lib hbt_typ", f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1 method=gear reltol=1e-4",
        f".temp {temp:g}", f".param vdd={vdd:g}", f".param vddd={vddd:g}",
        f".include {STDCELLS}"] + [f".include {f}" for f in files])
    body = (ROOT / "benches/dac.sp").read_text().replace(".include cells/", f".include {ROOT}/cells/")
    (folder / "run.sp").write_text(header + "\n" + body)

    # run and figures
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit("dac_fs: no OSDI models in the kit")
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(init)}).returncode
    text = (folder / "run.log").read_text(errors="replace")
    bad = [l for l in text.splitlines() if re.search(r"error|timestep too small|aborted|fatal", l, re.I)]
    if status != 0 or bad:
        raise SystemExit(f"dac_fs: ngspice failed ({status}): {' | '.join(bad[:3])}; see {folder}/run.log")
    found = dict(re.findall(r"^(\w+) = (\S+)", text, re.M))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise SystemExit(f"dac_fs: figures missing {missing}; see {folder}/run.log")
    print(f"dac bench at {process}, {vdd:g} V, {temp:g} C, VDDD {vddd:g} V (schematic, recorded run):")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
