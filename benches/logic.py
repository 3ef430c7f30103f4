# ---------------------------------------------------------------------------
# logic.py  logic bench: Verilator testbench and Icarus reset test
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sar_pkg.sv", ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "mikaso_model.sv"]
PARAMS = ROOT / "tests" / "cases" / "model_ideal_tap2.params"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
MISSES = ROOT / "tests" / "cases" / "logic_known_misses.txt"
TAP = 2                 # TAP = 10, the pin setting in use (rtl/sar_pkg.sv)
SEED = 1                # the model's noise seed (the ideal parameters have no noise)
SHOWN = 40              # FAIL lines printed here; all of them are in the run's log


def step(name, command, folder):
    """Run one command in folder with its output in folder/name.log; the output, or None on failure."""
    start = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(map(str, command)) + "\n" + output)
    print(f"{name}: exit {result.returncode}, {time.time() - start:.1f} s")
    if result.returncode != 0:
        print(f"logic bench error: {name} exited {result.returncode}:\n{output[-2000:]}", file=sys.stderr)
        return None
    return output


def result_line(name, output, figure):
    """The one value of a line "figure = N" in output, or None (reported) if there is not exactly one."""
    values = re.findall(rf"^{figure} = (\d+)\s*$", output, re.M)
    if len(values) != 1:
        print(f"logic bench error: {name} printed {len(values)} lines '{figure} = N'", file=sys.stderr)
        return None
    return int(values[0])


def verilator_bench(folder):
    obj = folder / "logic_obj"
    built = step("logic_build", ["verilator", "--binary", "--timing", "-j", "1", "--threads", "1",
                                 "--timescale", "1ns/1ps", "--top-module", "logic_tb", "-Mdir", str(obj),
                                 *map(str, RTL), str(ROOT / "benches" / "logic_tb.sv")], folder)
    if built is None:
        return None
    output = step("logic_tb", [str(obj / "Vlogic_tb"), f"+params={PARAMS}", f"+seed={SEED}",
                               f"+tap={TAP}", f"+cases={CASES}"], folder)
    if output is None:
        return None
    failures = result_line("logic_tb", output, "failures")
    if failures is None:
        return None
    fails = [line for line in output.splitlines() if line.startswith("FAIL")]
    if len(fails) != failures:
        print(f"logic bench error: {len(fails)} FAIL lines for failures = {failures}", file=sys.stderr)
        return None
    known = {line.strip() for line in MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    for line in output.splitlines():
        if line.startswith(("logic_tb:", "case ")):
            print(line)
    for line in fails[:SHOWN]:
        print(("known miss: " if line in known else "") + line)
    if len(fails) > SHOWN:
        print(f"... {len(fails) - SHOWN} more FAIL lines in {folder / 'logic_tb.log'}")
    for line in sorted(known - set(fails)):
        print(f"known miss not seen in this run: {line}")
    return failures


def icarus_reset(folder):
    """(unknown output bits, reset releases, releases whose first frame failed), or None."""
    vvp = folder / "reset_tb.vvp"
    built = step("reset_build", ["iverilog", "-g2012", "-o", str(vvp), *map(str, RTL),
                                 str(ROOT / "benches" / "reset_tb.sv")], folder)
    if built is None:
        return None
    output = step("reset_tb", ["vvp", "-n", str(vvp), f"+params={PARAMS}", f"+seed={SEED}"], folder)
    if output is None:
        return None
    for line in output.splitlines():
        if line.startswith(("unknown:", "reset_tb:", "FAIL")):
            print(line)
    figures = [result_line("reset_tb", output, name)
               for name in ("unknown_outputs", "reset_releases", "reset_frame_failures")]
    if None in figures:
        return None
    fails = sum(line.startswith("FAIL") for line in output.splitlines())
    if fails != figures[2]:
        print(f"logic bench error: {fails} FAIL lines for reset_frame_failures = {figures[2]}", file=sys.stderr)
        return None
    return figures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("logic bench error: no SIGNOFF_DIR (run it through signoff sim)")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = verilator_bench(folder)
    reset = icarus_reset(folder)
    if failures is not None:
        print(f"failures = {failures}")
    if reset is not None:
        unknown, releases, frame_failures = reset
        print(f"unknown_outputs = {unknown}")
        print(f"reset_releases = {releases}")
        print(f"reset_frame_failures = {frame_failures}")
    sys.exit(0 if failures is not None and reset is not None else 1)


if __name__ == "__main__":
    main()
