# ---------------------------------------------------------------------------
# band_fit.py  band edges fitted from the band bench's logs
# ---------------------------------------------------------------------------
"""The band fit of `make band` (design review F5, R10; the trim drift of R11 recorded beside it)."""
import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAPS = (0, 1, 2, 3)
DETECTORS = ("pos", "neg")
SIGMAS = 4
CORNER_TEMP = {"tt": 27.0, "ss_0v75_0c": 0.0, "ff_0v85_70c": 70.0}
CORNER_VDDD = {"tt": 1.20, "ss_0v75_0c": 1.08, "ff_0v85_70c": 1.32}   # signoff/mikaso.limits.toml
# the MOS/passive crossings of benches/crossings.toml (make crossings), outside the sweep
CROSSING_TEMP = {"ss_bcs_0v75_0c": 0.0, "ff_wcs_0v85_70c": 70.0, "ff_0v75_70c": 70.0}
CROSSING_VDDD = {"ss_bcs_0v75_0c": 1.08, "ff_wcs_0v85_70c": 1.32, "ff_0v75_70c": 1.32}
TEMPS = {**CORNER_TEMP, **CROSSING_TEMP}
VDDDS = {**CORNER_VDDD, **CROSSING_VDDD}
VDDD = (1.08, 1.32)
CONDITIONS = ([(corner, temp, v) for corner, temp in CORNER_TEMP.items() for v in VDDD]
              + [("ss_0v75_0c", 70.0, v) for v in VDDD] + [("ff_0v85_70c", 0.0, v) for v in VDDD])
BAND_FIGURES = (["vdda_v", "vddd_v", "temp_c", "k", "lsb_mv", "netlist_extracted", "trim_code",
                 "offset_trimmed_mv", "comparisons", "retries"]
                + [f"tap{t}_{d}_{u}" for t in TAPS for d in DETECTORS for u in ("flip_mv", "lsb")]
                + [f"tap{t}_fraction" for t in TAPS])
DRIFT_FIGURES = ["netlist_extracted", "offset_untrimmed_mv", "trim_code", "offset_27c_mv", "offset_0c_mv", "offset_70c_mv",
                 "drift_0c_mv", "drift_70c_mv", "drift_0c_lsb", "drift_70c_lsb", "delay_0c_ns",
                 "delay_27c_ns", "delay_70c_ns", "repeat_27c_skew_ns", "retries"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
RUN_DIR = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)(?:_temp_(?P<temp>-?[0-9.]+))?"
                     r"(?:_vddd_(?P<vddd>[0-9.]+))?_sample_(?P<sample>[0-9]+)$")
TIMING = re.compile(r"^(band|drift): (\d+) comparisons in ([0-9.]+) s")
SINE_POINTS, SINE_BIN = 1024, 137


class FitError(RuntimeError):
    """The fit cannot be made from what it was given."""


# ---- reading the logs ----

def parse_figures(text):
    """{name: value} of every 'name = number' line. A value that is not finite, or a name printed
    twice, raises FitError."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        name, value = m.groups()
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"garbled figure line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FitError(f"garbled figure line: {line.strip()!r}")
        if name in figures:
            raise FitError(f"figure {name} printed twice")
        figures[name] = number
    return figures


@dataclass
class Run:
    folder: Path
    condition: tuple = None      # (corner, temp, vddd)
    sample: int = 0
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = float("nan")
    netlist: list = field(default_factory=list)


def condition_of(folder_name, bench):
    """(corner, temp, vddd, sample) of a signoff run folder, with the corner's own where --at left them."""
    m = RUN_DIR.match(folder_name)
    if not m:
        raise FitError(f"{bench}: run folder {folder_name!r} is not named as signoff names them")
    corner = m["corner"]
    if corner not in TEMPS:
        raise FitError(f"{bench}: run folder {folder_name!r}: unknown corner {corner}")
    temp = float(m["temp"]) if m["temp"] else TEMPS[corner]
    vddd = float(m["vddd"]) if m["vddd"] else VDDDS[corner]
    return corner, temp, vddd, int(m["sample"])


def read_run(folder, bench, required):
    """One run folder of `bench`: its figures, or the reason it failed (never raises for a run)."""
    run = Run(folder)
    try:
        corner, temp, vddd, run.sample = condition_of(folder.name, bench)
        run.condition = (corner, temp, vddd)
        log = folder / "command.log"
        if not log.is_file():
            raise FitError("no command.log")
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.startswith(f"{bench} error") or "Traceback" in line]
        for line in text.splitlines():
            if line.startswith("netlist: "):
                run.netlist.append(line[len("netlist: "):])
            m = TIMING.match(line)
            if m:
                run.seconds = float(m[3])
        run.figures = parse_figures(text)
        if errors:
            raise FitError(errors[0])
        missing = [name for name in required if name not in run.figures]
        if missing:
            raise FitError("unfinished or unparsed log: no " + ", ".join(missing[:4])
                           + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
        if bench == "band":
            f = run.figures
            if abs(f["temp_c"] - temp) > 0.05 or abs(f["vddd_v"] - vddd) > 1e-3:
                raise FitError(f"the log's condition ({f['temp_c']} C, VDDD {f['vddd_v']} V) is not its folder's")
    except FitError as err:
        run.error = str(err)
    return run


def read_status(folder):
    """The command and the exit status that `make band` left beside an out folder."""
    cmd, status = folder.with_name(folder.name + ".cmd"), folder.with_name(folder.name + ".status")
    command = cmd.read_text().strip() if cmd.is_file() else ""
    try:
        code = int(status.read_text().strip())
    except (OSError, ValueError):
        code = None
    return command, code


def collect(folders, bench, required, expected, samples):
    """(runs, failures, commands) of `bench` in the out folders, checked against conditions x samples."""
    runs, failures, commands = {}, [], []
    for folder in map(Path, folders):
        command, status = read_status(folder)
        commands.append((folder, command, status))
        if not command:
            failures.append(f"{folder}: no {folder.name}.cmd (the command is not recorded)")
        if status is None:
            failures.append(f"{folder}: no readable {folder.name}.status")
        elif status != 0:
            failures.append(f"{folder}: `signoff sim` exited {status}")
        spec = folder / "spec" / bench
        if not spec.is_dir():
            failures.append(f"{folder}: no runs of bench {bench} ({spec} is missing)")
            continue
        for run_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            run = read_run(run_dir, bench, required)
            key = (run.condition, run.sample)
            if key in runs:
                failures.append(f"{run_dir}: a second run of {key}")
                continue
            runs[key] = run
    for cond in expected:
        for s in range(1, samples + 1):
            run = runs.get((cond, s))
            if run is None:
                failures.append(f"{label(cond)}, sample {s}: no log")
            elif run.error:
                failures.append(f"{label(cond)}, sample {s}: failed: {run.error} ({run.folder})")
    for (cond, s), run in runs.items():
        if cond not in expected or not 1 <= s <= samples:
            failures.append(f"{run.folder}: a run that the sweep does not hold"
                            + (f" ({run.error})" if run.error else ""))
    return runs, failures, commands


def label(cond):
    corner, temp, vddd = cond
    at = "" if temp == TEMPS.get(corner) else f" at {temp:g} C"
    return f"{corner}{at}, VDDD {vddd:g} V"


# ---- the arithmetic ----

@dataclass
class Stat:
    n: int
    mean: float
    sigma: float
    lo_value: float
    hi_value: float

    @property
    def lo(self):
        return self.mean - SIGMAS * self.sigma

    @property
    def hi(self):
        return self.mean + SIGMAS * self.sigma


def stat(values):
    """Mean, sample sigma (n - 1), min and max. Fewer than two values raise FitError."""
    values = list(values)
    if len(values) < 2:
        raise FitError(f"{len(values)} value(s): a sigma needs at least two samples")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return Stat(n, mean, sigma, min(values), max(values))


def fit_band(stats):
    """(A, B, lowest mean - 4 sigma, highest mean + 4 sigma) over one tap's Stats."""
    stats = list(stats)
    if not stats:
        raise FitError("no flips to fit")
    lo = min(s.lo for s in stats)
    hi = max(s.hi for s in stats)
    a = math.floor(lo)
    return a, math.ceil(hi) - a, lo, hi


def margin_sigma(stats, a, b):
    """The fewest sigmas by which any condition's mean lies inside [a, a + b] (negative: outside)."""
    return min(min(s.mean - a, a + b - s.mean) / s.sigma if s.sigma > 0 else
               (math.inf if a <= s.mean <= a + b else -math.inf) for s in stats)


def choose_tap(counts, usable):
    """The usable tap with the fewest mean comparisons (ties: the lower tap)."""
    candidates = [t for t in counts if usable.get(t)]
    if not candidates:
        raise FitError("no tap is usable")
    return min(candidates, key=lambda t: (counts[t], t))


def sar_pkg_bands(text):
    """{tap: (A, B)} from the band_a and band_b functions of a sar_pkg.sv text."""
    out = {}
    for name in ("band_a", "band_b"):
        body = re.search(rf"function automatic[^;]*\b{name}\b.*?endfunction", text, re.S)
        if not body:
            raise FitError(f"sar_pkg: no function {name}")
        values = {}
        for sel, v in re.findall(r"(2'b[01]{2}|default)\s*:\s*return\s+10'd(\d+)\s*;", body.group(0)):
            values[3 if sel == "default" else int(sel[3:], 2)] = int(v)
        if sorted(values) != list(TAPS):
            raise FitError(f"sar_pkg: {name} does not give all four taps")
        out[name] = values
    return {t: (out["band_a"][t], out["band_b"][t]) for t in TAPS}


def sar_pkg_with(text, bands):
    """The sar_pkg.sv text with band_a and band_b set to {tap: (A, B)}; everything else unchanged."""
    for index, name in enumerate(("band_a", "band_b")):
        m = re.search(rf"function automatic[^;]*\b{name}\b.*?endfunction", text, re.S)
        if not m:
            raise FitError(f"sar_pkg: no function {name}")

        def put(match):
            tap = 3 if match[1] == "default" else int(match[1][3:], 2)
            return f"{match[1]}:{match[2]}return 10'd{bands[tap][index]};"
        body = re.sub(r"(2'b[01]{2}|default)\s*:(\s*)return\s+10'd\d+\s*;", put, m.group(0))
        text = text[:m.start()] + body + text[m.end():]
    if sar_pkg_bands(text) != {t: tuple(bands[t]) for t in TAPS}:
        raise FitError("sar_pkg: the band edges could not be written")
    return text


def sine_inputs():
    """The full-scale 1024-point sine at bin 137: [(x in LSB, ideal code)]."""
    out = []
    for n in range(SINE_POINTS):
        x = float(f"{512 + 512 * math.sin(2 * math.pi * SINE_BIN * n / SINE_POINTS):.9f}")
        out.append((x, min(1023, max(0, math.floor(x)))))
    return out


def count(bands, cases, work, inputs=None):
    """Comparison counts of the product's sar_ctrl in Icarus, with a copy of sar_pkg holding `bands`."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pkg = work / "sar_pkg.sv"
    pkg.write_text(sar_pkg_with((ROOT / "rtl/sar_pkg.sv").read_text(), bands))
    inputs = sine_inputs() if inputs is None else inputs
    (work / "inputs.txt").write_text("".join(f"{x:.9f} {c}\n" for x, c in inputs))
    (work / "cases.txt").write_text("".join(f"{t} {fp:.6f} {fn:.6f}\n" for t, fp, fn in cases))
    vvp = work / "count.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(pkg), str(ROOT / "rtl/sar_ctrl.sv"),
                    str(ROOT / "benches/band_count.sv")], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, check=True, capture_output=True, text=True).stdout
    (work / "count.log").write_text(out)
    if "count: FAIL" in out or "count: done" not in out:
        raise FitError(f"the count bench failed: {out.strip().splitlines()[-1] if out.strip() else 'no output'}")
    rows = []
    for line in out.splitlines():
        m = re.match(r"case (\d+) tap=(\d) fpos=(\S+) fneg=(\S+) conversions=(\d+) mean=(\S+) max=(\d+) "
                     r"errors=(\d+) invalid=(\d+)$", line)
        if m:
            rows.append(dict(tap=int(m[2]), fpos=float(m[3]), fneg=float(m[4]), conversions=int(m[5]),
                             mean=float(m[6]), max=int(m[7]), errors=int(m[8]), invalid=int(m[9])))
    if len(rows) != len(cases) or any(r["conversions"] != len(inputs) for r in rows):
        raise FitError(f"the count bench gave {len(rows)} cases for {len(cases)}")
    return rows


PLACES = ("middle", "low edge", "high edge")


def placements(a, b):
    """Ideal flips (fpos, fneg) at the band's middle and 0.01 LSB inside each edge."""
    return {"middle": (a + b / 2, a + b / 2), "low edge": (a + 0.01, a + 0.01),
            "high edge": (a + b - 0.01, a + b - 0.01)}


# ---- the fit and the record ----

def band_fit(runs, samples, conditions=CONDITIONS):
    """{(cond, tap, det): Stat} over the good runs of the conditions."""
    stats = {}
    for cond in conditions:
        good = [runs[(cond, s)] for s in range(1, samples + 1)
                if (cond, s) in runs and not runs[(cond, s)].error]
        if len(good) < 2:
            continue
        for t in TAPS:
            for d in DETECTORS:
                stats[(cond, t, d)] = stat(r.figures[f"tap{t}_{d}_lsb"] for r in good)
    return stats


def fmt(v, digits=2):
    return f"{v:.{digits}f}"


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("folders", nargs="+", help="signoff sim --out folders of the band bench")
    p.add_argument("--samples", type=int, required=True)
    p.add_argument("--doc", default=str(ROOT / "doc/band.md"))
    p.add_argument("--work", default=str(ROOT / "build/band/count"))
    p.add_argument("--drift")
    p.add_argument("--drift-samples", type=int, default=0)
    p.add_argument("--note", default="", help="a paragraph for the record: how this run was made")
    p.add_argument("--title", default="auxiliary band over the whole range (`make band`) and trim drift")
    p.add_argument("--conditions", default="all",
                   help="'all' (the sweep), or CORNER[@TEMP]:VDDD,... for a trial on fewer")
    args = p.parse_args(argv)
    expected = CONDITIONS if args.conditions == "all" else [parse_condition(s) for s in args.conditions.split(",")]

    # runs of the sweep
    runs, failures, commands = collect(args.folders, "band", BAND_FIGURES, expected, args.samples)
    stats = band_fit(runs, args.samples, expected)
    for cond in expected:
        if (cond, 0, "pos") not in stats:
            failures.append(f"{label(cond)}: fewer than two good samples, no sigma")
    current = sar_pkg_bands((ROOT / "rtl/sar_pkg.sv").read_text())

    # fit and comparison counts
    fits, counts, rows_fit, rows_now = {}, {}, [], []
    if stats:
        for t in TAPS:
            fits[t] = fit_band(s for (c, t_, d), s in stats.items() if t_ == t)
        bands = {t: (max(fits[t][0], 0), fits[t][1]) for t in TAPS}
        cases = [(t, *placements(*bands[t])[place]) for t in TAPS for place in PLACES]
        try:
            rows_fit = count(bands, cases, Path(args.work) / "fit")
            cases_now = [(t, *placements(*current[t])[place]) for t in TAPS for place in PLACES]
            rows_now = count(current, cases_now, Path(args.work) / "sar_pkg")
        except (subprocess.CalledProcessError, OSError, FitError) as err:
            failures.append(f"the comparison count did not run: {err}")
        for r in rows_fit + rows_now:
            if r["errors"] or r["invalid"]:
                failures.append(f"the count gave {r['errors']} wrong codes, {r['invalid']} invalid captures "
                                f"at tap {r['tap']}, flips {r['fpos']}/{r['fneg']}")
        for i, r in enumerate(rows_fit):
            if PLACES[i % 3] == "middle":
                counts[r["tap"]] = r["mean"]

    # A < 1 puts the auxiliary flips across the main flip
    usable = {t: fits[t][0] >= 1 for t in fits}
    chosen = None
    if counts:
        try:
            chosen = choose_tap(counts, usable)
        except FitError as err:
            failures.append(str(err))

    # trim drift
    drift_runs, drift_failures, drift_commands = {}, [], []
    if args.drift:
        drift_runs, drift_failures, drift_commands = collect(
            [args.drift], "drift", DRIFT_FIGURES, [("tt", 27.0, 1.20)], args.drift_samples)
        failures += drift_failures

    # the record, written even when the fit fails
    text = record(args, expected, runs, stats, fits, usable, counts, chosen, rows_fit, rows_now, current,
                  failures, commands, drift_runs, drift_commands)
    Path(args.doc).write_text(text)
    print_table(fits, usable, counts, chosen, current, stats)
    if failures:
        print(f"band_fit: {len(failures)} failure(s), recorded in {args.doc}:", file=sys.stderr)
        for f in failures:
            print(f"  {f}", file=sys.stderr)
        return 1
    print(f"band_fit: recorded in {args.doc}")
    return 0


def parse_condition(text):
    """CORNER[@TEMP]:VDDD -> (corner, temp, vddd)."""
    head, _, vddd = text.partition(":")
    corner, _, temp = head.partition("@")
    if corner not in TEMPS or not vddd:
        raise SystemExit(f"band_fit: bad condition {text!r}")
    return corner, float(temp) if temp else TEMPS[corner], float(vddd)


def print_table(fits, usable, counts, chosen, current, stats):
    print("sar_pkg band edges from the fit (A = floor of the lowest mean - 4 sigma, "
          "A + B = ceil of the highest mean + 4 sigma):")
    for t in TAPS:
        if t not in fits:
            print(f"  TAP {t:02b}: no fit")
            continue
        a, b, lo, hi = fits[t]
        now = current[t]
        m = margin_sigma([s for (c, t_, d), s in stats.items() if t_ == t], *now)
        print(f"  TAP {t:02b}: A = {a}, B = {b} (flips {lo:.2f} .. {hi:.2f} LSB); "
              f"comparisons {counts.get(t, float('nan')):.3f}{'' if usable[t] else ', not usable (A < 1)'}; "
              f"sar_pkg now A = {now[0]}, B = {now[1]}, holds {m:.1f} sigma")
    print(f"chosen TAP = {chosen:02b}" if chosen is not None else "no tap chosen")


def record(args, expected, runs, stats, fits, usable, counts, chosen, rows_fit, rows_now, current,
           failures, commands, drift_runs, drift_commands):
    good = [r for r in runs.values() if not r.error]
    kinds = sorted({int(r.figures["netlist_extracted"]) for r in good})
    kind = {(): "unknown (no good run)", (0,): "the hand-written schematic (wire loads estimated, "
            "no layout extracted)", (1,): "the extracted core"}.get(tuple(kinds), "MIXED: schematic and extracted runs")
    netlist = sorted({line for r in good for line in r.netlist})
    crossings = args.conditions != "all" and all(c[0] in CROSSING_TEMP for c in expected)
    scope = ("" if args.conditions == "all" else
             f" (the crossings of MOS and passives: {args.conditions})" if crossings else
             f" (a trial on fewer conditions than the sweep: {args.conditions})")
    L = [f"# Mikaso: {args.title}",
         "",
         "Written by `benches/band_fit.py` from the logs of the runs below; design review F5, R10 "
         "(band) and R11 (drift). Every figure is from transistor simulation in ngspice (no model): "
         f"the netlist of the runs is {kind}; its header lines: "
         + ", ".join(f"`{n}`" for n in netlist) + ".",
         "",
         f"Samples a condition: {args.samples}"
         + scope
         + f". Band: mean -/+ {SIGMAS} sigma (sample sigma, n - 1) of each flip in LSB of the converter "
         "(k.LSB, k of the run's corner from mikaso.converter; under --at the corner's name and k stay).",
         ""] + ([args.note, ""] if args.note else []) + [
         "## Runs", ""]
    for folder, command, status in commands + drift_commands:
        L.append(f"- `{command or '(no command recorded)'}`: exit status {status}")
    L += ["", "## Failures", ""]
    L += [f"- {f}" for f in failures] or ["None: every expected log was read and every sample finished."]
    times = [r.seconds for r in good if math.isfinite(r.seconds)]
    if times:
        comps = [r.figures["comparisons"] for r in good]
        retries = sum(r.figures["retries"] for r in good)
        L += ["", f"Band bench: {len(good)} good runs, {min(comps):.0f}-{max(comps):.0f} comparisons a sample "
              f"(mean {sum(comps) / len(comps):.1f}), {min(times):.0f}-{max(times):.0f} s a sample "
              f"(mean {sum(times) / len(times):.0f} s); {retries:.0f} comparison(s) run again after "
              "'timestep too small'."]
    L += ["", "## Trim and main flip per condition", "",
          "| condition | n | trim codes | trimmed offset, mV (min .. max) |",
          "|---|---|---|---|"]
    for cond in expected:
        rs = [runs[(cond, s)] for s in range(1, args.samples + 1) if (cond, s) in runs and not runs[(cond, s)].error]
        if not rs:
            L.append(f"| {label(cond)} | 0 | | |")
            continue
        codes = [int(r.figures["trim_code"]) for r in rs]
        offs = [r.figures["offset_trimmed_mv"] for r in rs]
        L.append(f"| {label(cond)} | {len(rs)} | {min(codes)} .. {max(codes)} | {fmt(min(offs), 3)} .. "
                 f"{fmt(max(offs), 3)} |")
    L += ["", "## Flips per condition and tap (LSB of the converter; mV mean in brackets)", "",
          "pos: the upper detector (PAP), from the trimmed main flip; neg: the lower one (PAN), sign turned "
          "so that both are positive on their own side.", "",
          "| condition | TAP | detector | n | min | max | mean (mV) | sigma | mean - 4 sigma | mean + 4 sigma |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for cond in expected:
        rs = [runs[(cond, s)] for s in range(1, args.samples + 1) if (cond, s) in runs and not runs[(cond, s)].error]
        for t in TAPS:
            for d in DETECTORS:
                s = stats.get((cond, t, d))
                if s is None:
                    continue
                mv = sum(r.figures[f"tap{t}_{d}_flip_mv"] for r in rs) / len(rs)
                L.append(f"| {label(cond)} | {t:02b} | {d} | {s.n} | {fmt(s.lo_value)} | {fmt(s.hi_value)} | "
                         f"{fmt(s.mean)} ({fmt(mv)}) | {fmt(s.sigma, 3)} | {fmt(s.lo)} | {fmt(s.hi)} |")
    L += ["", "## The fit", "",
          "For each tap: A = floor of the lowest mean - 4 sigma and A + B = ceil of the highest mean + 4 sigma "
          "over every condition and both detectors. Comparisons: the product's rtl/sar_ctrl.sv in Icarus "
          "(benches/band_count.sv) with a copy of sar_pkg holding these edges, on the 1024-point full-scale "
          f"sine at bin {SINE_BIN}, the ideal comparator's flips at the band's middle, its low edge and its "
          "high edge; every conversion gave its ideal code unless Failures says otherwise.", "",
          "| TAP | lowest mean - 4 sigma (where) | highest mean + 4 sigma (where) | A | B | comparisons: middle / low / high | usable |",
          "|---|---|---|---|---|---|---|"]
    by = {}
    for r in rows_fit:
        by.setdefault(r["tap"], []).append(r["mean"])
    for t in TAPS:
        if t not in fits:
            continue
        a, b, lo, hi = fits[t]
        where_lo = min(((c, d) for (c, t_, d) in stats if t_ == t), key=lambda k: stats[(k[0], t, k[1])].lo)
        where_hi = max(((c, d) for (c, t_, d) in stats if t_ == t), key=lambda k: stats[(k[0], t, k[1])].hi)
        cnt = " / ".join(f"{m:.3f}" for m in by.get(t, [])) or "not run"
        L.append(f"| {t:02b} | {fmt(lo)} ({label(where_lo[0])}, {where_lo[1]}) | {fmt(hi)} ({label(where_hi[0])}, "
                 f"{where_hi[1]}) | {a} | {b} | {cnt} | {'yes' if usable[t] else 'no: A < 1'} |")
    L += ["", "The band that rtl/sar_pkg.sv holds now, against these flips (the fewest sigmas by which a "
          "condition's mean lies inside it; 4 or more holds the +-4 sigma aim; negative: a mean outside):", "",
          "| TAP | sar_pkg A | B | holds (sigma) | where | comparisons: middle / low / high |", "|---|---|---|---|---|---|"]
    by_now = {}
    for r in rows_now:
        by_now.setdefault(r["tap"], []).append(r["mean"])
    for t in TAPS:
        ss = {(c, d): s for (c, t_, d), s in stats.items() if t_ == t}
        if not ss:
            continue
        a, b = current[t]
        worst = min(ss, key=lambda k: margin_sigma([ss[k]], a, b))
        L.append(f"| {t:02b} | {a} | {b} | {margin_sigma(ss.values(), a, b):.1f} | {label(worst[0])}, {worst[1]} | "
                 + (" / ".join(f"{m:.3f}" for m in by_now.get(t, [])) or "not run") + " |")
    holds = [t for t in TAPS if t in fits and margin_sigma([s for (c, t_, d), s in stats.items() if t_ == t],
                                                            *current[t]) >= SIGMAS]
    L += ["", "Taps whose present sar_pkg band holds +-4 sigma at every condition: "
          + (", ".join(f"{t:02b}" for t in holds) or "none") + "."]
    L += ["", "## Result", ""]
    if chosen is not None:
        a, b = fits[chosen][:2]
        L += [f"Chosen TAP = {chosen:02b}: the usable tap with the fewest comparisons at the band's middle "
              f"({counts[chosen]:.3f} on the sine). Proposed sar_pkg (from this run"
              + (", these conditions only" if crossings else
                 ", a trial" if args.conditions != "all" or args.samples < 8 else "") + "):", "",
              "| TAP | band_a | band_b |", "|---|---|---|"]
        L += [f"| {t:02b} | {fits[t][0]} | {fits[t][1]} |" for t in TAPS if t in fits]
    else:
        L.append("No tap chosen (see Failures).")
    if drift_runs or drift_commands:
        L += drift_record(drift_runs, args.drift_samples)
    return "\n".join(L) + "\n"


def drift_record(runs, samples):
    good = [runs[k] for k in sorted(runs, key=lambda k: k[1]) if not runs[k].error]
    kinds = sorted({int(r.figures["netlist_extracted"]) for r in good})
    kind = {(0,): "the hand-written schematic", (1,): "the extracted core"}.get(tuple(kinds), "unknown or mixed")
    L = ["", "## Trim drift (design review R11)", "",
         "benches/drift.py at tt (VDDA 0.80 V, VDDD 1.20 V): each sample trimmed once at 27 C (the product's "
         "trim condition), then its main flip searched at 0 C and 70 C with that trim code kept, in one "
         "ngspice session (`option temp` after each reset; the bench checks that the line delay follows "
         "the temperature and that the 27 C run comes back). Offsets from the ideal flip, mV at the line "
         f"pair's input; LSB of the converter. Netlist: {kind}.", "",
         "| sample | untrimmed offset | trim code | offset 27 C | offset 0 C | offset 70 C | drift 0 C | drift 70 C | drift 0 C (LSB) | drift 70 C (LSB) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in good:
        f = r.figures
        L.append(f"| {r.sample} | {fmt(f['offset_untrimmed_mv'], 3)} | {f['trim_code']:.0f} | {fmt(f['offset_27c_mv'], 3)} | "
                 f"{fmt(f['offset_0c_mv'], 3)} | {fmt(f['offset_70c_mv'], 3)} | {fmt(f['drift_0c_mv'], 3)} | "
                 f"{fmt(f['drift_70c_mv'], 3)} | {fmt(f['drift_0c_lsb'], 3)} | {fmt(f['drift_70c_lsb'], 3)} |")
    for k, r in sorted(runs.items(), key=lambda kv: kv[0][1]):
        if r.error:
            L.append(f"| {r.sample} | failed: {r.error} | | | | | | | | |")
    if len(good) >= 2:
        L += [""]
        for name in ("drift_0c_mv", "drift_70c_mv", "offset_0c_mv", "offset_70c_mv"):
            s = stat(r.figures[name] for r in good)
            L.append(f"- {name}: mean {s.mean:.3f}, sigma {s.sigma:.3f}, min {s.lo_value:.3f}, max {s.hi_value:.3f} "
                     f"mV ({s.n} samples)")
        x = [r.figures["offset_untrimmed_mv"] for r in good]
        for name in ("drift_0c_mv", "drift_70c_mv"):
            y = [r.figures[name] for r in good]
            sxx = sum(v * v for v in x)
            if sxx > 0:
                L.append(f"- {name} against the untrimmed offset (least squares through zero): "
                         f"{sum(a * b for a, b in zip(x, y)) / sxx:.4f} mV per mV")
    return L


if __name__ == "__main__":
    sys.exit(main())
