# ---------------------------------------------------------------------------
# adc.py  trim, then the converter on eight DC inputs
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import adc_deck as A  # noqa: E402
from corner import spiceinit  # noqa: E402
from mikaso import measure, model  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError, Session, check_batch, run_batch  # noqa: E402

TAP = int(os.environ.get("MIKASO_TAP", "2"))     # tap select, a pin fixed from the corner runs
CASES = A.ROOT / "tests" / "cases" / "dc_inputs.txt"
RTL = [A.ROOT / "rtl" / name for name in ("sar_pkg.sv", "sar_ctrl.sv", "sar_cosim.sv")]
HISTORY_CORNER = "ss_0v75_0c"     # slowest settling
HISTORY_PAIR = (7, 0)             # input 0 (-0.47) after input 7 (+0.47)
K_STEP_MV = 16.0                  # input step of the k measurement
CPU = {}                          # CPU seconds of each phase
ITER = {}                         # Newton iterations of each co-simulated run, a load-free measure
CPU_LOCK = threading.Lock()
IBIAS_RUN = [A.IBIAS]             # IBIAS of the conversions; the trim keeps 100 nA


def fail(text):
    print(f"adc bench error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def read_cases(path=None):
    path = Path(path or CASES)
    if not path.is_file():
        fail(f"missing {path}")
    out = []
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            try:
                out.append(float(line))
            except ValueError:
                fail(f"unparsed line in {path}: {line!r}")
    if len(out) != 8:
        fail(f"{path} holds {len(out)} inputs, not eight")
    return out


def parse_subset(text, n=8):
    """Inputs of a development run ("0,7" -> [0, 7]), all n when unset. Anything else fails."""
    if not text:
        return list(range(n))
    try:
        ks = sorted({int(x) for x in text.split(",")})
    except ValueError:
        fail(f"MIKASO_ADC_INPUTS must be input numbers separated by commas, not {text!r}")
    if not ks or ks[0] < 0 or ks[-1] >= n:
        fail(f"MIKASO_ADC_INPUTS names inputs outside 0..{n - 1}: {text!r}")
    return ks


def build_cosim(c):
    """sar_cosim.so from the RTL, built by ngspice's vlnggen in this run's folder."""
    folder = c.dir / "cosim"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    cmd = ["ngspice", "vlnggen", "--", "--top-module", "sar_cosim"] + [str(p) for p in RTL]
    log = folder / "vlnggen.log"
    with open(log, "w") as out:
        status = subprocess.run(cmd, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, "OBJCACHE": ""}).returncode
    built = folder / ".so"          # vlnggen names its library after a .v file; .sv sources leave it unnamed
    if status != 0 or not built.is_file():
        fail(f"vlnggen failed, see {log}")
    so = folder / "sar_cosim.so"
    built.rename(so)
    return so


# ---- trim, range and k ----

class Comparator:
    """One comparison of the whole analog top at D = 512, in one ngspice session."""

    def __init__(self, c):
        self.c = c
        self.session = Session(A.compare_deck(c, trim=16, tap=TAP), log=c.dir / "compare.log")
        self.t_read = A.T_CAPTURE - 2e-9
        self.runs = 0

    def _run(self, trim, vin_off, t_stop):
        bits = {f"t{i}": (trim >> i) & 1 for i in range(5)}
        self.session.alter(vin_off=vin_off, **bits)
        self.session.run(f"tran 1n {t_stop}")
        self.runs += 1

    def answer(self, trim, vin_off=0.0):
        self._run(trim, vin_off, A.T_CAPTURE + 5e-9)
        valid = self.session.measure(f"meas tran vv find v(validh) at={self.t_read}")
        pm = self.session.measure(f"meas tran vp find v(pmh) at={self.t_read}")
        if valid < 0.7 * self.c.vddd:
            return None                       # no decision
        if 0.3 * self.c.vddd < pm < 0.7 * self.c.vddd:
            return None
        return int(pm > self.c.vddd / 2)

    def skew_ns(self, trim, vin_off=0.0):
        """Arrival of line N minus arrival of line P at the main detector, in ns."""
        self.answer(trim, vin_off)
        half = self.c.vdd / 2
        tp = self.session.measure(f"meas tran tp when v(xa.xc.outp)={half} rise=1 td={A.T_FIRE_C}")
        tn = self.session.measure(f"meas tran tn when v(xa.xc.outn)={half} rise=1 td={A.T_FIRE_C}")
        return 1e9 * (tn - tp)

    def top_difference(self, trim, vin_off):
        """v(xa.topn) - v(xa.topp) in V as FIRE rises."""
        self._run(trim, vin_off, A.T_FIRE_C + 2e-9)
        self.session.command("let dtop = v(xa.topn) - v(xa.topp)")
        return self.session.measure(f"meas tran ytop find dtop at={A.T_FIRE_C}")


def trim_range(comp, probe_mv=4.0):
    """(range_mv, step_mv, gain_ns_per_mv) of the trim at the converter's input (design review F8).

    A linear estimate only, because a load step counts more when the line is fast.
    """
    s0 = comp.skew_ns(0)
    s31 = comp.skew_ns(31)
    g0 = comp.skew_ns(16)
    g1 = comp.skew_ns(16, probe_mv * 1e-3)
    return range_from_skews(s0, s31, g0, g1, probe_mv)


def range_from_skews(s0, s31, g0, g1, probe_mv):
    """Trim range and step from the skews at TRIM 0 and 31 and the gain at TRIM 16.

    A gain that is not positive is a broken run.
    """
    gain = (g1 - g0) / probe_mv
    if not gain > 0:
        raise NgspiceError(f"the line skew does not grow with the input (gain {gain:.4g} ns/mV)")
    rng = abs(s0 - s31) / gain
    return rng, rng / 31, gain


def top_gain(y0, y1, step_mv):
    """k from TOPN - TOPP before and after a +step_mv input step at the same D.

    A k outside 0.5 .. 1 (a swapped sign, a missing load, a broken run) fails.
    """
    if not step_mv > 0:
        raise ValueError(f"the input step must be positive, not {step_mv!r}")
    k = (y1 - y0) / (step_mv * 1e-3)
    if not 0.5 < k < 1.0:
        raise ValueError(f"top-node gain k = {k:.4g} is outside 0.5 .. 1")
    return k


def range_and_k(comp, code):
    """(k, trim range or the error that stopped it).

    k reads only the top nodes, so a core netlist without the line outputs still gives it.
    """
    t0 = time.process_time()
    k = top_gain(comp.top_difference(code, 0.0), comp.top_difference(code, K_STEP_MV * 1e-3), K_STEP_MV)
    try:
        rng = trim_range(comp)
    except NgspiceError as err:
        rng = err
    with CPU_LOCK:
        CPU["trim range and k (6 comparisons)"] = time.process_time() - t0
    return k, rng


# ---- the conversions ----

CONTROL = """.control
set num_threads=1
set xtrtol={xtrtol}
run
rusage totiter tranpoints
meas tran p_vdda avg i(vma) from={t0} to={t1}
meas tran p_dac avg i(vdddac) from={t0} to={t1}
meas tran p_ls avg i(vddls) from={t0} to={t1}
meas tran min_tp min v(xa.topp) from={ts} to={t1}
meas tran min_tn min v(xa.topn) from={ts} to={t1}
meas tran min_sp min v(xa.splitp) from={ts} to={t1}
meas tran min_sn min v(xa.splitn) from={ts} to={t1}
meas tran max_tp max v(xa.topp) from={ts} to={t1}
meas tran max_tn max v(xa.topn) from={ts} to={t1}
meas tran max_sp max v(xa.splitp) from={ts} to={t1}
meas tran max_sn max v(xa.splitn) from={ts} to={t1}
meas tran trk_tp min v(xa.topp) from={t0} to={ts}
meas tran trk_tn min v(xa.topn) from={t0} to={ts}
meas tran trk_sp min v(xa.splitp) from={t0} to={ts}
meas tran trk_sn min v(xa.splitn) from={t0} to={ts}
let dvdda = v(vdda) - {vdd}
wrdata waves.txt {waves}
.endc
"""
WAVES = (["clk", "fire", "validh", "validmh", "done", "flag"] + [f"cb{i}" for i in range(9, -1, -1)]
         + ["n3", "n2", "n1", "n0", "i2", "i1", "i0"] + [f"d{i}" for i in range(9, -1, -1)])
MEASURES = ["p_vdda", "p_dac", "p_ls"] + [f"{a}_{n}" for a in ("min", "max", "trk") for n in ("tp", "tn", "sp", "sn")]


def run_ngspice(folder, deck_name, label):
    """ngspice -b on a deck in folder, its CPU time counted under label; returns the log."""
    status, text, usage = run_batch(folder, deck_name)
    with CPU_LOCK:
        CPU[label] = CPU.get(label, 0.0) + usage.ru_utime + usage.ru_stime
    for line in text.splitlines():
        if line.startswith("Total iterations ="):
            with CPU_LOCK:
                ITER[label] = int(line.split("=")[1])
    check_batch(folder, deck_name, status, text)
    return text


def settle(c, folder, f, trim, ideal_vdda, label):
    """.ic lines of the settled tracking state at input f."""
    (folder / "settle.sp").write_text(A.settle_deck(c, f, trim, TAP, ideal_vdda, ibias=IBIAS_RUN[0]))
    run_ngspice(folder, "settle.sp", label)
    raw = folder / "settle.raw"
    if not raw.is_file():
        raise RuntimeError(f"{folder.name}: the settling run wrote no {raw.name}")
    try:
        return A.ic_lines(A.read_operating_point(raw.read_text()))
    except ValueError as err:
        raise RuntimeError(f"{folder.name}: {err}") from None


def conversion(c, so, name, f_prev, f_now, trim, frames, ideal_vdda):
    """One conversion (frames = 1) or the history case (frames = 2): (folder, meas, t_conv, t_end)."""
    folder = c.dir / name
    folder.mkdir(exist_ok=True)
    label = f"{name} ({frames} frame{'s' if frames > 1 else ''}, with its settling point)"
    ic = settle(c, folder, f_prev, trim, ideal_vdda, label)
    t_conv = A.T_FRAME1 if frames == 1 else A.T_FRAME2
    t_end = (A.T_END1 if frames == 1 else A.T_END) - 0.06 * A.T_CLK
    waves = " ".join("dvdda" if n == "dvdda" else f"v({n})" for n in WAVES + ["dvdda"])
    control = CONTROL.format(t0=t_conv, ts=t_conv + A.T_CLK / 2, t1=t_end, vdd=c.vdd, waves=waves,
                             xtrtol=A.XTRTOL)

    # A run that stops on 'timestep too small' is run once more with a fifth of the largest step.
    for tmax in (A.TMAX, A.TMAX / 5):
        deck = A.conversion_deck(c, so, f_prev, f_now, trim, TAP, ic, frames=frames, ideal_vdda=ideal_vdda,
                                 ibias=IBIAS_RUN[0], tmax=tmax)
        deck = deck.replace("\n.end\n", "\n") + control + ".end\n"
        (folder / "run.sp").write_text(deck)
        try:
            text = run_ngspice(folder, "run.sp", label)
            break
        except NgspiceError as err:
            if tmax != A.TMAX or "timestep too small" not in str(err).lower():
                raise
            print(f"note: {name} stopped with 'timestep too small' at steps of {tmax * 1e9:g} ns; "
                  f"run again at {tmax * 0.2e9:g} ns", flush=True)
    meas = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() in MEASURES:
            meas[parts[0].strip()] = float(parts[1].split()[0])
            if len(parts) >= 3 and parts[1].split()[-1] == "at":
                meas[parts[0].strip() + "_at"] = float(parts[2].split()[0])
    missing = [m for m in MEASURES if m not in meas]
    if missing:
        raise RuntimeError(f"{name}: measures missing {missing}; see {folder}/run.log")
    return folder, meas, t_conv, t_end


def read_waves(c, folder):
    data = np.loadtxt(folder / "waves.txt")
    names = WAVES + ["dvdda"]
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise RuntimeError(f"{folder}/waves.txt has {data.shape[-1] // 2} signals, not {len(names)}")
    t = data[:, 0]
    cols = data[:, 1::2]
    w = {n: cols[:, i] > c.vddd / 2 for i, n in enumerate(names[:-1])}
    return t, w, cols[:, -1]


def bits(w, names, idx):
    v = 0
    for n in names:
        v = 2 * v + int(w[n][idx])
    return v


def edges(t, x, rising=True):
    d = np.diff(x.astype(int))
    return t[1:][d == (1 if rising else -1)]


def capture_margins(fires, valids, clks):
    """(margins in ns from VALID to each capturing edge, comparisons whose VALID missed it)."""
    margins, missed = [], 0
    fires, valids, clks = (np.asarray(x, dtype=float) for x in (fires, valids, clks))
    for tf in fires:
        tc = clks[clks > tf]
        if not len(tc):
            raise ValueError(f"no capturing clock edge after the fire at {tf:.4g} s")
        tc = tc[0]
        tv = valids[(valids > tf) & (valids <= tc)]
        if len(tv):
            margins.append(1e9 * (tc - tv[0]))
        else:
            missed += 1
    return margins, missed


def droop_errors(t, dvdda, fires, valids, clks, codes, vdda):
    """(droops_mv, mean_errors_lsb, peak_errors_lsb) of VDDA over each race, FIRE to decision."""
    t, dvdda = np.asarray(t, float), np.asarray(dvdda, float)
    valids, clks = np.asarray(valids, float), np.asarray(clks, float)
    if len(fires) != len(codes):
        raise ValueError(f"{len(fires)} fires and {len(codes)} codes")
    droops, means, peaks = [], [], []
    for tf, d in zip(fires, codes):
        tc = clks[clks > tf]
        if not len(tc):
            raise ValueError(f"no capturing clock edge after the fire at {tf:.4g} s")
        tv = valids[(valids > tf) & (valids <= tc[0])]
        t_end = tv[0] if len(tv) else tc[0]
        sel = (t >= tf) & (t <= t_end)
        if sel.sum() < 2:
            raise ValueError(f"fewer than two samples of VDDA between {tf:.4g} and {t_end:.4g} s")
        ts, dv = t[sel], dvdda[sel]

        # The lines see the top nodes through the steering pair's diode nodes (tens of ns), so a
        # race sees the mean of dV. Its peak, FIRE's kick ringing on the bond wire, is only a bound.
        mean = np.sum(0.5 * (dv[1:] + dv[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])
        scale = abs(2 * d - 1023) / (2 * vdda)
        droops.append(max(0.0, -dv.min()) * 1e3)
        means.append(abs(mean) * scale)
        peaks.append(np.abs(dv).max() * scale)
    return droops, means, peaks


def analyse(c, folder, meas, t_conv, t_end):
    """Figures of the frame that converts.

    Its DONE may come as late as the next frame's first edge (a comparison in the last cycle).
    """
    t, w, dvdda = read_waves(c, folder)
    t_frame_end = t_conv + A.FRAME
    dones_all = edges(t, w["done"])
    dones = dones_all[(dones_all > t_conv + A.T_CLK / 2) & (dones_all <= t_frame_end + A.T_AFTER)]
    if not len(dones):
        raise RuntimeError(f"{folder.name}: no DONE in the frame that converts")
    idx = np.searchsorted(t, dones[0] + 0.5 * A.T_AFTER)
    code = bits(w, [f"cb{i}" for i in range(9, -1, -1)], idx)
    ncomp = bits(w, ["n3", "n2", "n1", "n0"], idx)
    ninv = bits(w, ["i2", "i1", "i0"], idx)
    flag = int(w["flag"][idx])
    fires_all = edges(t, w["fire"])
    fires = fires_all[(fires_all >= t_conv) & (fires_all < t_frame_end)]
    valids = edges(t, w["validh"])
    validms = edges(t, w["validmh"])
    clks = edges(t, w["clk"])
    margins, missed = capture_margins(fires, valids, clks)
    margins_m, missed_m = capture_margins(fires, validms, clks)
    dnames = [f"d{i}" for i in range(9, -1, -1)]
    d_at_fire = [bits(w, dnames, np.searchsorted(t, tf)) for tf in fires]
    droops, dmeans, dpeaks = droop_errors(t, dvdda, fires, valids, clks, d_at_fire, c.vdd)
    power = {n: meas[f"p_{n}"] * v * 1e6 for n, v in (("vdda", c.vdd), ("dac", -c.vddd), ("ls", -c.vddd))}
    lo = min(meas[f"min_{n}"] for n in ("tp", "tn", "sp", "sn"))
    low_node = min(("tp", "tn", "sp", "sn"), key=lambda n: meas[f"min_{n}"])
    t_low = meas.get(f"min_{low_node}_at")
    where = ("" if t_low is None else f" at cycle {int((t_low - t_conv) // A.T_CLK)} + "
             f"{1e9 * ((t_low - t_conv) % A.T_CLK):.1f} ns")
    low_at = {"tp": "TOPP", "tn": "TOPN", "sp": "SPLITP", "sn": "SPLITN"}[low_node] + where
    hi = max(meas[f"max_{n}"] for n in ("tp", "tn", "sp", "sn"))
    lo_track = min(meas[f"trk_{n}"] for n in ("tp", "tn", "sp", "sn"))
    return dict(code=code, ncomp=ncomp, ninv=ninv, flag=flag, done=len(dones), fires=len(fires),
                margins=margins, missed=missed, margins_m=margins_m, missed_m=missed_m, power=power, lo=lo,
                low_at=low_at, hi=hi, lo_track=lo_track, droop=max(droops, default=0.0),
                droop_err=max(dmeans, default=0.0), droop_peak=max(dpeaks, default=0.0))


class ConversionComparator:
    """The tester's route to the trim: bit 9 of a whole conversion of the shorted input.

    A TRIM code asked again takes its first answer, since the simulator has no noise.
    """

    def __init__(self, c, so):
        self.c, self.so, self.runs = c, so, {}

    def answer(self, trim):
        if trim not in self.runs:
            r = analyse(self.c, *conversion(self.c, self.so, f"trim_conversion_{trim}", 0.0, 0.0, trim, 1, False))
            if r["done"] != 1:
                raise RuntimeError(f"TRIM {trim}: {r['done']} DONE pulses in the conversion")
            self.runs[trim] = r
            print(f"trim conversion: TRIM = {trim}, code {r['code']}, bit 9 = {r['code'] >> 9 & 1}, "
                  f"comparisons {r['ncomp']}, invalid {r['ninv']}, flag {r['flag']}", flush=True)
        return self.runs[trim]["code"] >> 9 & 1


def ibias_setting(text):
    """IBIAS of the conversions as a SPICE value (32n, 3.2e-8) in 1 nA .. 1 uA. Anything else fails."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE]-?\d+)?)([pnu]?)", text.strip())
    if not match:
        fail(f"MIKASO_ADC_IBIAS must be a current such as 32n, not {text!r}")
    amps = float(match.group(1)) * {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    if not 1e-9 <= amps <= 1e-6:
        fail(f"MIKASO_ADC_IBIAS {text!r} lies outside 1 nA .. 1 uA")
    return text.strip()


# ---- the model on the same inputs ----

def calibration(c, code):
    """The model's parameters from benches/calibrate.py, run as its own process with this trim code."""
    folder = c.dir / "calibration"
    folder.mkdir(exist_ok=True)
    t0 = time.monotonic()
    with open(folder / "calibrate.log", "w") as log:
        proc = subprocess.Popen([sys.executable, str(A.ROOT / "benches" / "calibrate.py"), str(code)], cwd=A.ROOT,
                                stdout=log, stderr=subprocess.STDOUT, env={**os.environ, "SIGNOFF_DIR": str(folder)})
        _, wstatus, usage = os.wait4(proc.pid, 0)
    with CPU_LOCK:
        CPU["model calibration (benches/calibrate.py)"] = usage.ru_utime + usage.ru_stime
    if os.waitstatus_to_exitcode(wstatus) != 0:
        raise RuntimeError(f"the calibration failed, see {folder / 'calibrate.log'}")
    print(f"calibration: {time.monotonic() - t0:.0f} s, parameters in {folder / 'params.txt'}", flush=True)
    return model.read_params(folder / "params.txt")


def model_agreement(c, params, cases, analysed, fig):
    """The calibrated model on the eight inputs, noise seed 0, against the transistor codes."""
    inputs = [(c.vdd / 2 + f * c.vdd, c.vdd / 2 - f * c.vdd) for f in cases]
    results = model.run(params, inputs, 0, TAP, c.dir / "model")
    keys = [k for k in range(8) if k in analysed]
    if len(keys) != 8:
        raise ValueError(f"{8 - len(keys)} transistor conversions missing: no model comparison")
    for k in keys:
        code, ncomp = results[k][:2]
        print(f"model input {k}: code {code} (transistors {analysed[k]['code']}), comparisons {ncomp} "
              f"(transistors {analysed[k]['ncomp']})")
        fig(f"model_code_{k}", code)
        fig(f"model_comparisons_{k}", ncomp)
    worst, signed, at = measure.worst_difference([results[k][0] for k in keys], [analysed[k]["code"] for k in keys])
    fig("model_error_lsb", worst)
    print(f"model_error_lsb: model minus transistors {signed:+d} LSB at input {keys[at]}")
    diffs, mean = measure.count_differences([analysed[k]["ncomp"] for k in keys], [results[k][1] for k in keys])
    for k, d in zip(keys, diffs):
        fig(f"comparisons_diff_{k}", d)
    fig("comparisons_diff_mean", f"{mean:.3f}")


def main():
    c = A.Corner()

    # development settings, never set in sign-off
    cases_file = os.environ.get("MIKASO_ADC_CASES")     # a recorded run's own inputs (tests/cases)
    cases = read_cases(A.ROOT / cases_file if cases_file else None)
    subset = parse_subset(os.environ.get("MIKASO_ADC_INPUTS"))
    ideal_vdda = os.environ.get("MIKASO_ADC_SUPPLY", "real") == "ideal"
    if os.environ.get("MIKASO_ADC_SUPPLY", "real") not in ("real", "ideal"):
        fail("MIKASO_ADC_SUPPLY must be real or ideal")
    history = {"1": True, "0": False}.get(os.environ.get("MIKASO_ADC_HISTORY", ""), c.name == HISTORY_CORNER)
    workers = int(os.environ.get("MIKASO_ADC_WORKERS", "3"))     # three corners at once fill 8 cores
    if workers < 1:
        fail("MIKASO_ADC_WORKERS must be at least 1")
    if "MIKASO_ADC_IBIAS" in os.environ:
        IBIAS_RUN[0] = ibias_setting(os.environ["MIKASO_ADC_IBIAS"])
    trim_route = os.environ.get("MIKASO_ADC_TRIM", "direct")
    if trim_route not in ("direct", "conversions"):
        fail("MIKASO_ADC_TRIM must be direct or conversions")

    # a development run
    dev = (len(subset) < 8 or ideal_vdda or "MIKASO_ADC_HISTORY" in os.environ or bool(cases_file)
           or IBIAS_RUN[0] != A.IBIAS or trim_route != "direct")
    pre = "dev_" if dev else ""
    if dev:
        print(f"development run: inputs {subset} of {cases_file or CASES.name}, VDDA {'ideal' if ideal_vdda else 'real'}, history "
              f"{'on' if history else 'off'}, IBIAS {IBIAS_RUN[0]}A in the conversions (100nA in the trim), "
              f"trim {trim_route}; figures carry the prefix dev_ and no row takes them")

    def fig(name, value):
        print(f"{pre}{name} = {value}", flush=True)

    spiceinit(c)
    so = build_cosim(c)

    # the trim, before any conversion
    t0 = time.process_time()
    comparator = Comparator(c)
    steps = []
    try:
        code = T.search(comparator.answer, votes=1, report=lambda *s: steps.append(s))
    except T.TrimError as err:
        fail(f"trim: {err}")
    CPU[f"trim search ({comparator.runs} comparisons)"] = time.process_time() - t0
    for step, tried, pm in steps:
        print(f"trim step {step}: TRIM = {tried}, PM = {pm}")
    fig("trim_code", code)

    # the tester's route (review R18), then stop
    if trim_route == "conversions":
        t0 = time.monotonic()
        route = ConversionComparator(c, so)
        try:
            code_conv = T.search(route.answer, votes=1, report=lambda *s: print(f"trim step {s[0]} by conversion: "
                                                                                 f"TRIM = {s[1]}, bit 9 = {s[2]}"))
        except (T.TrimError, RuntimeError, NgspiceError, ValueError) as err:
            fail(f"trim through conversions: {err}")
        print(f"trim through conversions: {len(route.runs)} conversions, {time.monotonic() - t0:.0f} s")
        fig("trim_code_conversions", code_conv)
        fig("trim_code_difference", code_conv - code)
        for name, sec in CPU.items():
            its = f", {ITER[name]} Newton iterations" if name in ITER else ""
            print(f"profile: {name}: {sec / 60:.2f} CPU-minutes{its}")
        return

    # conversions, k and trim range in parallel
    jobs, results, problems = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        if history:
            kp, kn = HISTORY_PAIR
            jobs["history"] = pool.submit(conversion, c, so, "history", cases[kp], cases[kn], code, 2, ideal_vdda)
        for k in subset:
            jobs[k] = pool.submit(conversion, c, so, f"input_{k}", cases[k], cases[k], code, 1, ideal_vdda)
        jobs["range"] = pool.submit(range_and_k, comparator, code)
        if not dev:
            jobs["calibration"] = pool.submit(calibration, c, code)
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except (RuntimeError, NgspiceError, ValueError) as err:
                problems.append(f"{key}: {err}")

    # figures, none from a failed run
    params = results.pop("calibration", None)
    if "range" in results:
        k_top, rng = results.pop("range")
        print(f"k_top: the step of TOPN - TOPP at FIRE's rise for a +{K_STEP_MV:g} mV input step at D = 512, TRIM {code}")
        fig("k_top", f"{k_top:.4f}")
        if isinstance(rng, Exception):
            problems.append(f"trim range: {rng}")
        else:
            print("trim range and step: a linear estimate, the skew at TRIM 0 and 31 over the line gain at TRIM 16")
            fig("line_gain_ns_per_mv", f"{rng[2]:.4f}")
            fig("trim_range_mv", f"{rng[0]:.3f}")
            fig("trim_step_mv", f"{rng[1]:.4f}")

    analysed = {}
    rows = [(k, cases[k]) for k in subset] + ([("history", cases[HISTORY_PAIR[1]])] if history else [])
    for key, f in rows:
        if key not in results:
            continue
        try:
            r = analyse(c, *results[key])
        except (RuntimeError, ValueError) as err:
            problems.append(f"{key}: {err}")
            continue
        if r["done"] != 1:
            problems.append(f"{key}: {r['done']} DONE pulses in the frame that converts, not one")
            continue
        r["ideal"] = A.ideal_code(f)
        r["error"] = r["code"] - r["ideal"]
        r["total_power"] = sum(r["power"].values())
        analysed[key] = r
        label = "history" if key == "history" else f"input {key}"
        print(f"{label}: {f:+.4f} of 2*VDDA  code {r['code']}  ideal {r['ideal']}  error {r['error']:+d} LSB  "
              f"comparisons {r['ncomp']}  invalid {r['ninv']}  missed {r['missed_m']}  flag {r['flag']}  "
              f"power {r['total_power']:.3f} uW  "
              f"VDDA droop {r['droop'] * 1e3:.1f} uV ({r['droop_err']:.4f} LSB, bound {r['droop_peak']:.3f})  "
              f"lowest node {r['lo']:.4f} V, {r['low_at']}; while tracking {r['lo_track']:.4f} V")
        if key == "history":
            continue
        fig(f"code_{key}", r["code"])
        fig(f"ideal_{key}", r["ideal"])
        fig(f"comparisons_{key}", r["ncomp"])
        fig(f"invalid_{key}", r["ninv"])
        fig(f"missed_{key}", r["missed_m"])
        fig(f"flag_{key}", r["flag"])
        for n, pw in r["power"].items():
            fig(f"power_{n}_{key}_uw", f"{pw:.4f}")
    if "history" in analysed:
        kp, kn = HISTORY_PAIR
        print(f"history: input {kn} after input {kp} (two frames), judged on its second frame")
        fig("history_code", analysed["history"]["code"])
        if kn in analysed:
            fig("history_shift_lsb", analysed["history"]["code"] - analysed[kn]["code"])

    runs = [r for k, r in analysed.items()]
    convs = [analysed[k] for k in subset if k in analysed]
    if len(runs) == len(rows):        # judged figures need every run
        margins = [m for r in runs for m in r["margins"]]
        fig("max_error_lsb", max(abs(r["error"]) for r in runs))
        fig("invalid_total", sum(r["ninv"] for r in runs))
        fig("power_uw", f"{np.mean([r['total_power'] for r in convs]):.4f}")
        fig("power_max_uw", f"{max(r['total_power'] for r in convs):.4f}")
        fig("comparisons_mean", f"{np.mean([r['ncomp'] for r in convs]):.3f}")
        fig("dac_node_min_v", f"{min(r['lo'] for r in runs):.4f}")
        fig("dac_node_max_v", f"{max(r['hi'] for r in runs):.4f}")
        fig("dac_node_min_tracking_v", f"{min(r['lo_track'] for r in runs):.4f}")
        margins_m = [m for r in runs for m in r["margins_m"]]
        if margins_m:
            fig("capture_margin_validm_ns", f"{min(margins_m):.1f}")
        if margins:
            fig("capture_margin_ns", f"{min(margins):.1f}")
        else:
            problems.append("no capture with VALID in any frame that converts")
        fig("captures_without_valid", sum(r["missed"] for r in runs))
        fig("captures_missed", sum(r["missed_m"] for r in runs))
        fig("flagged_total", sum(r["flag"] for r in runs))
        fig("unflagged_error_lsb", max((abs(r["error"]) for r in runs if not r["flag"]), default=0))
        fig("vdda_droop_mv", f"{max(r['droop'] for r in runs):.5f}")
        fig("vdda_droop_error_lsb", f"{max(r['droop_err'] for r in runs):.5f}")
        fig("vdda_droop_bound_lsb", f"{max(r['droop_peak'] for r in runs):.4f}")
    if params is not None:
        try:
            model_agreement(c, params, cases, analysed, fig)
        except (model.ModelError, ValueError) as err:
            problems.append(f"model: {err}")
    elif not dev:
        problems.append("model: no calibration, so no model_error_lsb")
    for name, sec in CPU.items():
        its = f", {ITER[name]} Newton iterations" if name in ITER else ""
        print(f"profile: {name}: {sec / 60:.2f} CPU-minutes{its}")
    print(f"profile: total {sum(CPU.values()) / 60:.2f} CPU-minutes")
    if problems:
        fail("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except NgspiceError as err:
        fail(str(err))
