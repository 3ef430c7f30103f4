# ---------------------------------------------------------------------------
# test_rtl.py  sar_ctrl's own bench in Icarus, and its lint
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sar_ctrl_bench(tmp_path):
    vvp = tmp_path / "tb.vvp"
    sources = [ROOT / "rtl/sar_pkg.sv", ROOT / "rtl/sar_ctrl.sv", ROOT / "tests/rtl/tb_sar_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "rtl_test.log").write_text(out)
    result = re.search(r"^rtl: (\d+) passed, (\d+) failed", out, re.M)
    assert result, "the bench printed no result line"
    passed, failed = map(int, result.groups())
    assert passed > 22000
    known = {line.strip() for line in (ROOT / "tests/cases/rtl_known_misses.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")}
    misses = [line.strip() for line in out.splitlines() if line.startswith("FAIL")]
    assert len(misses) == failed, "a failed check printed no FAIL line"
    for line in misses:
        if line in known:
            print(f"known miss: {line}")
    new = [line for line in misses if line not in known]
    assert not new, "\n".join(new)


def test_rtl_lints_clean_in_verilator():
    sources = [ROOT / "rtl/sar_pkg.sv", ROOT / "rtl/sar_ctrl.sv", ROOT / "rtl/sar_cosim.sv"]
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "sar_cosim", *map(str, sources)], check=True)
