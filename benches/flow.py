# ---------------------------------------------------------------------------
# flow.py  sar_ctrl through the kit's OpenROAD flow, then STA
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ---- readers of the tools' reports ----

_VIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def route_violations(log_text, drc_report_text=None):
    """The detailed router's last violation count.

    The log must end with the routing complete, and a DRC report, when given, must list as many.
    """
    counts = [int(m.group(1)) for m in map(_VIOL.search, log_text.splitlines()) if m]
    if not counts:
        raise FlowError("detailed route log has no 'Number of violations' line")
    end = log_text.rfind("[INFO DRT-0198] Complete detail routing.")
    last = max(i for i, line in enumerate(log_text.splitlines()) if _VIOL.search(line))
    if end < 0 or log_text[:end].count("\n") < last:
        raise FlowError("detailed route log does not end with 'Complete detail routing'")
    n = counts[-1]
    if drc_report_text is not None:
        listed = sum(1 for line in drc_report_text.splitlines() if line.strip().startswith("violation type:"))
        if listed != n:
            raise FlowError(f"detailed route: the log ends at {n} violations, its DRC report lists {listed}")
    return n


_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def worst_slacks(report_text):
    """(setup, hold) worst slack in ns, each line present once with a finite number."""
    found = {}
    for line in report_text.splitlines():
        m = _SLACK.match(line.strip())
        if not m:
            continue
        kind = m.group(1)
        if kind in found:
            raise FlowError(f"report has two 'worst slack {kind}' lines")
        try:
            value = float(m.group(2))
        except ValueError:
            raise FlowError(f"unparsed slack line: {line.strip()!r}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"slack is not finite (nothing timed?): {line.strip()!r}")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"report has no 'worst slack {kind}' line")
    return found["max"], found["min"]


def setup_findings(report_text):
    """check_setup's findings, empty when every register is clocked and every port constrained."""
    lines = report_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("tns max"))
    except StopIteration:
        raise FlowError("report has no 'tns max' line (check_setup's section cannot be found)") from None
    out = []
    for line in lines[start + 1:]:
        if line.startswith("Startpoint:") or line.startswith("No paths found"):
            break
        if line.strip():
            out.append(line.strip())
    return out


_DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"}


def derate_pct(sdc_text):
    """Smallest on-chip derate in percent that the timer holds, from its write_sdc output.

    A delay not covered by a line without objects counts as 0 %, and an SDC with no
    set_timing_derate line raises FlowError.
    """
    cover = {}
    margins = []
    seen = False
    for raw in sdc_text.splitlines():
        line = raw.strip()
        if not line.startswith("set_timing_derate"):
            continue
        seen = True
        body = line[len("set_timing_derate"):]
        objects = "[" in body
        tokens = body.split("[")[0].split()
        flags = {t for t in tokens if t.startswith("-")}
        values = [t for t in tokens if not t.startswith("-")]
        if flags - _DERATE_FLAGS or len(values) != 1 or len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"unparsed derate line: {line!r}")
        try:
            d = float(values[0])
        except ValueError:
            raise FlowError(f"unparsed derate line: {line!r}") from None
        late = "-late" in flags
        margin = round((d - 1.0) * 100.0 if late else (1.0 - d) * 100.0, 9)
        margins.append(margin)
        if objects:
            continue
        types = [t for t in ("cell_delay", "net_delay", "cell_check") if "-" + t in flags] or ["cell_delay", "net_delay"]
        paths = [p for p in ("clock", "data") if "-" + p in flags] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if "-" + e in flags] or ["rise", "fall"]
        for t in types:
            for p in paths:
                for e in edges:
                    cover[("late" if late else "early", t, p, e)] = margin
    if not seen:
        raise FlowError("the timer's constraints hold no set_timing_derate line")
    need = [(el, t, p, e) for el in ("early", "late") for t in ("cell_delay", "net_delay")
            for p in ("clock", "data") for e in ("rise", "fall")]
    return min([cover.get(k, 0.0) for k in need] + margins)


_LIB = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$")


def corner_liberty(log_text):
    """{corner: Liberty path} from the flow's read_liberty lines, exactly one file a corner."""
    libs = {}
    for line in log_text.splitlines():
        m = _LIB.match(line.strip())
        if m:
            libs.setdefault(m.group(1), set()).add(m.group(2))
    out = {}
    for corner in CORNERS:
        files = libs.get(corner, set())
        if len(files) != 1:
            raise FlowError(f"the flow read {len(files)} Liberty files at the {corner} corner, expected 1")
        out[corner] = files.pop()
    return out


# ---- running the tools ----

def tail(path, n=20):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return f"(no log at {path})"


def run_flow(work, flow_home):
    """ORFS's Makefile to the finished design, its output in flow_make.log."""
    if work.exists():
        shutil.rmtree(work)        # never judge a previous run's results
    work.mkdir(parents=True)
    log = work.parent / "flow_make.log"
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"),
           f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "finish"]
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=work, stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        steps = sorted(logs.glob("*.log"), key=lambda p: p.stat().st_mtime) if logs.is_dir() else []
        last = steps[-1] if steps else log
        print(f"flow: make finish failed (exit {rc}); last step log {last}:", flush=True)
        print(tail(last), flush=True)
        raise FlowError(f"ORFS flow failed, see {log}")


def run_sta(corner, lib, results, out):
    report, sdc_out, log = out / f"sta_{corner}.rpt", out / f"sta_{corner}.sdc", out / f"sta_{corner}.log"
    for p in (report, sdc_out):
        if p.exists():
            p.unlink()
    env = dict(os.environ,
               MIKASO_LIB=str(lib), MIKASO_ODB=str(results / "6_final.odb"),
               MIKASO_SPEF=str(results / "6_final.spef"), MIKASO_SDC=str(FLOW / "constraint.sdc"),
               MIKASO_REPORT=str(report), MIKASO_SDC_OUT=str(sdc_out))
    with open(log, "w") as fh:
        rc = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")],
                            cwd=out, env=env, stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        print(f"flow: STA at {corner} failed (exit {rc}); {log}:", flush=True)
        print(tail(log), flush=True)
        raise FlowError(f"STA at {corner} failed")
    for p in (report, sdc_out):
        if not p.is_file():
            raise FlowError(f"STA at {corner} wrote no {p.name}")
    return report.read_text(), sdc_out.read_text()


def main():
    start = time.monotonic()
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set (run through signoff)")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold ORFS's Makefile")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = out / "orfs"
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    print(f"flow: ORFS logs in {logs}", flush=True)
    run_flow(work, flow_home)

    # route
    errors, figures = [], {}
    try:
        drc = reports / "5_route_drc.rpt"
        figures["route_violations"] = route_violations(
            (logs / "5_2_route.log").read_text(), drc.read_text() if drc.is_file() else None)
    except (FlowError, OSError) as err:
        errors.append(f"route_violations: {err}")

    # timing, one Liberty a session
    libs = corner_liberty((logs / "6_report.log").read_text())
    derates = {}
    for corner in CORNERS:
        report, sdc = run_sta(corner, libs[corner], results, out)
        try:
            derates[corner] = derate_pct(sdc)
        except FlowError as err:
            errors.append(f"derate_pct ({corner}): {err}")
        try:
            findings = setup_findings(report)
            if findings:
                raise FlowError(f"check_setup at {corner}: " + "; ".join(findings[:3]))
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(report)
        except FlowError as err:
            errors.append(f"slacks ({corner}): {err}")
    if len(derates) == len(CORNERS):
        figures["derate_pct"] = min(derates.values())

    # figures
    order = ["route_violations", "derate_pct"] + [f"{k}_slack_{c}_ns" for c in CORNERS for k in ("setup", "hold")]
    for name in order:
        if name in figures:
            v = figures[name]
            print(f"{name} = {v}" if isinstance(v, int) else
                  f"{name} = {v:.4g}" if name == "derate_pct" else f"{name} = {v:.4f}", flush=True)
    print(f"flow: {time.monotonic() - start:.0f} s; STA reports in {out}", flush=True)
    if errors:
        for e in errors:
            print(f"flow error: {e}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as err:
        print(f"flow error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
