# ---------------------------------------------------------------------------
# crossings.py  record of the MOS/passive crossing runs
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import band_fit as F  # noqa: E402
from mikaso import converter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"crossings": ROOT / "benches" / "crossings.toml", "core": ROOT / "benches" / "crossings_core.toml"}

# ---- The runs of make crossings ---------------------------------------------

#         folder       bench       config       what it holds
RUNS = [("vcdl",      "vcdl",     "crossings", "the three crossings"),
        ("vcdl_vddd", "vcdl",     "crossings", "ff_0v75_70c at VDDD 1.08 V"),
        ("dac",       "dac",      "crossings", "the three crossings"),
        ("dac_vddd",  "dac",      "crossings", "ff_0v75_70c at VDDD 1.08 V"),
        ("core",      "core",     "core",      "the three crossings"),
        ("core_vddd", "core",     "core",      "ff_0v75_70c at VDDD 1.08 V"),
        ("k",         "adc",      "crossings", "k at the three crossings, one input"),
        ("mc_shift",  "mc_shift", "crossings", "the three crossings, mismatch samples")]
BAND_RUNS = ["band_ss_bcs_0v75_70c", "band_ff_wcs_0v85_0c", "band_ff_0v75_70c"]
BAND_CONDITIONS = [("ss_bcs_0v75_0c", 70.0, 1.08), ("ss_bcs_0v75_0c", 70.0, 1.32),
                   ("ff_wcs_0v85_70c", 0.0, 1.08), ("ff_wcs_0v85_70c", 0.0, 1.32),
                   ("ff_0v75_70c", 70.0, 1.08), ("ff_0v75_70c", 70.0, 1.32)]
BAND_TAP = 2

# Figures printed beside the rows' own
EXTRA = {"dac": ["k_transfer"],
         "core": ["trim_code", "offset_untrimmed_mv", "aux_pos_band_lsb", "aux_neg_band_lsb"],
         "adc": ["dev_k_top", "dev_trim_code", "dev_trim_step_mv", "dev_max_error_lsb"],
         "mc_shift": ["rise_ns", "fall_ns"]}
K_TOLERANCE = 0.002
RUN_LINE = re.compile(r"^(\w+) ([\w.= ]+?): (.*)$")
FIGURE_LINE = r"^\s*{}\s*=\s*([-+0-9.eE]+|nan|inf)\b"


class RecordError(RuntimeError):
    pass


# ---- Configuration --------------------------------------------------------

def load(path):
    """One configuration with its includes: (corners by name, rows)."""
    data = tomllib.loads(Path(path).read_text())
    corners, rows = {}, []
    if "include" in data:
        corners, rows = load(ROOT / data["include"])
    corners.update({c["name"]: c for c in data.get("corner", [])})
    rows += data.get("spec", [])
    return corners, rows


def bar(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def misses(row, value):
    return (not math.isfinite(value) or ("min" in row and value < row["min"])
            or ("max" in row and value > row["max"]))


# ---- Logs -------------------------------------------------------------------

def figures(text, names):
    """{name: [values]} of every 'name = number' line of a log."""
    out = {}
    for name in names:
        values = [float(v) for v in re.findall(FIGURE_LINE.format(re.escape(name)), text, re.M)]
        if values:
            out[name] = values
    return out


def read_folder(out, folder, bench, names):
    """The command, exit status, time and runs of one make crossings folder.
    Runs: {run name: (figures, error)}; a run that signoff reported as failed keeps its reason."""
    base = out / folder
    command = (base.with_suffix(".cmd").read_text().strip()
               if base.with_suffix(".cmd").is_file() else "")
    status_file = base.with_name(folder + ".status")
    try:
        status = int(status_file.read_text().strip())
    except (OSError, ValueError):
        status = None
    time_file = base.with_name(folder + ".time")
    seconds = re.search(r"(\d+) s", time_file.read_text()).group(1) if time_file.is_file() else "?"

    # signoff reports a run as "BENCH CORNER[ NAME=VALUE ...][ sample N]: ..." and a set of
    # samples as "BENCH CORNER[ NAME=VALUE ...] mismatch: ..."
    reported = {}
    log = base.with_name(folder + ".log")
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            m = RUN_LINE.match(line)
            if m and m[1] == bench:
                words = m[2].split()
                sample = int(words[-1]) if words[-2:-1] == ["sample"] else None
                if sample is not None:
                    words = words[:-2]
                elif words[-1:] == ["mismatch"]:
                    words, sample = words[:-1], "all"
                reported[(" ".join(words), sample)] = m[3]

    runs = {}
    spec = base / "spec" / bench
    for run in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
        logs = [run / "command.log", run / "run.log"]
        text = "".join(p.read_text(errors="replace") for p in logs if p.is_file())
        error = ""
        key = re.sub(r"_sample_\d+$", "", run.name)
        key = re.sub(r"_(temp|vddd|vdd)_([-0-9.]+)", r" \1=\2", key)
        sample = re.search(r"_sample_(\d+)$", run.name)
        note = (reported.get((key, int(sample[1]))) or reported.get((key, "all")) if sample
                else reported.get((key, None)))
        if not text:
            error = "no log"
        elif note is None:
            error = "signoff reported nothing for this run"
        elif not re.match(r"^[\w.]+=", note):
            error = note
        runs[run.name] = (figures(text, names), error)
    return command, status, seconds, runs


def corner_of(run_name, corners):
    """(corner, condition text, sample) of a signoff run folder name."""
    for name in sorted(corners, key=len, reverse=True):
        if run_name.startswith(name):
            rest = run_name[len(name):]
            sample = re.search(r"_sample_(\d+)$", rest)
            rest = re.sub(r"_sample_\d+$", "", rest)
            at = ", ".join(f"{k} {v}" for k, v in re.findall(r"_(temp|vddd|vdd)_([-0-9.]+)", rest))
            return name, at, int(sample[1]) if sample else 0
    raise RecordError(f"run folder {run_name}: no corner of the configuration")


# ---- Record -------------------------------------------------------------------

def fmt(values, digits=4):
    lo, hi = min(values), max(values)
    return f"{lo:.{digits}g}" if lo == hi else f"{lo:.{digits}g} .. {hi:.{digits}g}"


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("out")
    p.add_argument("--doc", required=True)
    p.add_argument("--shift-samples", type=int, required=True)
    p.add_argument("--band-samples", type=int, required=True)
    args = p.parse_args(argv)
    out = Path(args.out)

    corners, rows = load(CONFIGS["crossings"])
    core_corners, core_rows = load(CONFIGS["core"])
    crossings = [c for c in corners if c in F.CROSSING_TEMP]
    failures, commands, results = [], [], {}

    # collect
    for folder, bench, config, what in RUNS:
        # the adc run is a development run for k alone: its rows are not judged here
        bench_rows = [r for r in (core_rows if config == "core" else rows)
                      if r["figure"].split(".")[0] == bench and folder != "k"]
        names = [r["figure"].split(".")[1] for r in bench_rows] + EXTRA.get(bench, [])
        command, status, seconds, runs = read_folder(out, folder, bench, names)
        commands.append((command, status, seconds))
        if not command:
            failures.append(f"{folder}: no command recorded")
        # The adc rows take no dev_ figures, so signoff sim exits 1 on the k run by design.
        if status != 0 and not (folder == "k" and status == 1):
            failures.append(f"{folder}: `signoff sim` exited {status}"
                            + (" (a row missed or not measured)" if status == 1 else ""))
        if not runs:
            failures.append(f"{folder}: no runs of {bench}")
        for run, (found, error) in runs.items():
            corner, at, sample = corner_of(run, corners)
            if error:
                failures.append(f"{bench} at {run}: {error}")
            missing = [n for n in names[:len(bench_rows)] if n not in found]
            if missing and not error:
                failures.append(f"{bench} at {run}: no {', '.join(missing)} in its log")
            results[(folder, run)] = (bench, bench_rows, corner, at, sample, found, error)

    # band at the crossings
    band_folders = [out / f for f in BAND_RUNS]
    band_runs, band_failures, band_commands = F.collect(band_folders, "band", F.BAND_FIGURES,
                                                        BAND_CONDITIONS, args.band_samples)
    failures += band_failures
    commands += [(c, s, (out / (f.name + ".time")).read_text().split()[-2]
                  if (out / (f.name + ".time")).is_file() else "?") for f, c, s in band_commands]
    stats = {}
    for cond in BAND_CONDITIONS:
        good = [band_runs[(cond, s)] for s in range(1, args.band_samples + 1)
                if (cond, s) in band_runs and not band_runs[(cond, s)].error]
        if len(good) >= 2:
            for d in F.DETECTORS:
                stats[(cond, d)] = F.stat(r.figures[f"tap{BAND_TAP}_{d}_lsb"] for r in good)
        else:
            failures.append(f"band at {F.label(cond)}: fewer than two good samples")
    pkg = F.sar_pkg_bands((ROOT / "rtl" / "sar_pkg.sv").read_text())[BAND_TAP]

    text = record(args, corners, crossings, commands, results, stats, pkg, failures)
    Path(args.doc).write_text(text)
    if failures:
        print(f"crossings: {len(failures)} failure(s), recorded in {args.doc}:", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    print(f"crossings: recorded in {args.doc}")
    return 0


def record(args, corners, crossings, commands, results, stats, pkg, failures):
    L = ["# Mikaso: the crossings of MOS and passive corners",
         "",
         "Written by `benches/crossings.py` from the runs of `make crossings` (design review R15). The "
         "locked corners pair slow MOS with worst-case passives and fast MOS with best-case ones. Each "
         "block's shortest bench is run here once more at the crossings that the specification's ranges "
         "allow, outside CI, through benches/crossings.toml and benches/crossings_core.toml, which add "
         "these corners to the sign-off configurations. Every figure is from ngspice on transistors, "
         "with the drawn core extracted, and none is a sign-off.",
         "",
         "## 1. Crossings",
         "",
         "The three crossings are listed below (passives: the kit's res, cap and hbt corners).",
         "",
         "| crossing | MOS | passives | VDDA (V) | temperature (C) | VDDD (V) |",
         "|---|---|---|---|---|---|"]
    for name in crossings:
        c = corners[name]
        L.append(f"| {name} | {c['process']} | {c['cap']} | {c['vdd']:.2f} | {c['temp']:g} | "
                 f"{c['params']['vddd']:.2f} |")

    L += ["", "## 2. Runs", "", "Each run's command and exit status follow, with its wall time.", "",
          "| command | exit status | wall time (s) |", "|---|---|---|"]
    L += [f"| `{c or '(none recorded)'}` | {s} | {t} |" for c, s, t in commands]

    L += ["", "## 3. Top-node gain", "",
          "The band and the trimmed offset are converted to LSB with the top-node gain k of each "
          f"crossing from mikaso.converter. The adc bench measures k_top at each crossing on one input "
          f"(a development run), and an entry more than {K_TOLERANCE} from it counts as a failure. "
          "`signoff sim` exits 1 on that run because its figures carry the prefix dev_, which no row takes.", "",
          "| crossing | k_top (adc) | k in mikaso.converter | k_transfer (dac) |", "|---|---|---|---|"]
    for name in crossings:
        k_top = [v for (folder, run), r in results.items() if folder == "k" and r[2] == name and not r[6]
                 for v in r[5].get("dev_k_top", [])]
        k_dac = [v for (folder, run), r in results.items() if folder == "dac" and r[2] == name and not r[6]
                 for v in r[5].get("k_transfer", [])]
        entry = converter.K_TOP.get(name)
        L.append(f"| {name} | {fmt(k_top) if k_top else 'not measured'} | {entry} | "
                 f"{fmt(k_dac) if k_dac else 'not measured'} |")
        if not k_top:
            failures.append(f"k at {name}: the adc bench printed no dev_k_top")
        elif entry is not None and abs(k_top[0] - entry) > K_TOLERANCE:
            failures.append(f"k at {name}: mikaso.converter holds {entry}, the adc bench measured {k_top[0]:.4f}")
        if entry is None:
            failures.append(f"k at {name}: no entry in mikaso.converter")

    L += ["", "## 4. Blocks", "",
          "Each row's figure at each crossing follows, against the row's bar. Rows that the sign-off "
          "holds at one corner only are shown at every crossing all the same. A figure outside its bar "
          "is marked MISSED, and a run that failed gives its reason."]
    for folder, bench, config, what in RUNS:
        own = {run: r for (f, run), r in results.items() if f == folder}
        if not own:
            continue
        bench_rows = next(iter(own.values()))[1]
        names = [(r["name"], r["figure"].split(".")[1], r) for r in bench_rows]
        names += [(name, name, None) for name in EXTRA.get(bench, [])]
        columns = sorted({r[2] + (', ' + r[3] if r[3] else '') for r in own.values()},
                         key=lambda c: (crossings.index(c.split(",")[0]) if c.split(",")[0] in crossings else 9, c))
        L += ["", f"### {folder}: {bench}, {what}", "", "| row | figure | bar | " + " | ".join(columns) + " |"]
        L.append("|---|---|---|" + "---|" * len(columns))
        for row_name, figure, row in names:
            cells = []
            for column in columns:
                values, errors, count = [], [], 0
                for run, (b, _, corner, at, sample, found, error) in own.items():
                    if corner + (', ' + at if at else '') != column:
                        continue
                    count += 1
                    if error:
                        errors.append(error)
                    else:
                        values += found.get(figure, [])
                if errors:
                    cells.append(f"failed: {errors[0][:80]}" + (f" ({len(errors)} of {count} runs)" if count > 1 else ""))
                elif not values:
                    cells.append("not printed")
                else:
                    cell = fmt(values)
                    if count > 1:
                        cell += f" ({count} samples)"
                    if row and any(misses(row, v) for v in values):
                        cell += " MISSED"
                        failures.append(f"row {row_name} at {column}: {fmt(values)} against {bar(row)}")
                    cells.append(cell)
            held = f" (held at {', '.join(row['corners'])})" if row and "corners" in row else ""
            L.append(f"| {row_name if row else ''} | {figure} | {bar(row) + held if row else ''} | "
                     + " | ".join(cells) + " |")

    a, b = pkg
    L += ["", "## 5. Band", "",
          "The band bench ran at the band's two extremes (slow MOS with best-case passives at 0.75 V and "
          "70 C, fast MOS with worst-case ones at 0.85 V and 0 C) and at ff_0v75_70c, with "
          f"{args.band_samples} mismatch samples at "
          f"each VDDD end. The flips of TAP {BAND_TAP:02b} in LSB of the converter are compared below with "
          f"the band [A, A + B] = [{a}, {a + b}] that rtl/sar_pkg.sv holds. doc/band_crossings.md holds "
          "every tap, written by benches/band_fit.py from the same runs.", "",
          "| condition | detector | n | mean | sigma | mean - 4 sigma | mean + 4 sigma | inside |",
          "|---|---|---|---|---|---|---|---|"]
    for (cond, d), s in stats.items():
        inside = a <= s.lo and s.hi <= a + b
        L.append(f"| {F.label(cond)} | {d} | {s.n} | {s.mean:.2f} | {s.sigma:.3f} | {s.lo:.2f} | {s.hi:.2f} | "
                 f"{'yes' if inside else 'NO'} |")
        if not inside:
            failures.append(f"band at {F.label(cond)}, {d}: mean +-4 sigma {s.lo:.2f} .. {s.hi:.2f} LSB "
                            f"leaves [{a}, {a + b}]")

    L += ["", "## 6. Failures", ""]
    L += [f"- {f}" for f in failures] or ["None: every run finished and every figure is inside its bar."]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.exit(main())
