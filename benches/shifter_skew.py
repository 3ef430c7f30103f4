# -----------------------------------------------------------------------------
# shifter_skew.py  up-shifter at the sf and fs processes
# -----------------------------------------------------------------------------
# signoff sim cannot change the process, so this writes its own header in the sign-off's form
# and runs the mc_shift deck with 40 seeds of each process (design review F6).
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
MODELS = KIT / "libs.tech/ngspice/models"
LEAVES = ["pd", "ls_up"]
SEEDS = range(1, 41)


def run(process, seed, out):
    folder = out / f"{process}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".option seed={seed}", ".temp 0", ".param vdd=0.75", ".param vddd=1.32",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
        + [f".include {ROOT}/cells/{c}.sp" for c in LEAVES])
    body = (ROOT / "benches/mc_shift.sp").read_text().replace(".include cells/pd.sp", "")
    (folder / "run.sp").write_text(f"* shifter_skew {process} seed {seed}\n{header}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^delay_ns\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"{process} seed {seed}: no delay_ns (see {folder})")
    return float(found.group(1))


def main():
    out = ROOT / "build/shifter_skew"
    init = out / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (init / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {p}\n" for p in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        jobs = {(p, s): pool.submit(run, p, s, out) for p in ("sf", "fs") for s in SEEDS}
    for process in ("sf", "fs"):
        delays = [jobs[(process, s)].result() for s in SEEDS]
        worst = max(range(len(delays)), key=delays.__getitem__)
        print(f"{process}: worst delay_ns = {delays[worst]:.3f} (seed {SEEDS[worst]}), "
              f"mean {sum(delays) / len(delays):.3f} over {len(delays)} seeds, limit 60")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as err:
        sys.exit(f"shifter-skew: {err}")
