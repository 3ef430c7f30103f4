"""adc bench (a signoff command bench): trim, then the whole converter on the eight DC inputs.

1. The production trim (mikaso.trim) at this corner: shorted input, D = 512, one ngspice session
   with TRIM altered between comparisons. Then the trim range and step at the converter's input
   (F8): the skew of the two lines at TRIM = 0 and 31 over the line gain, which a 4 mV input step
   at TRIM = 16 measures, in the same session (a linear estimate, and printed as such).
2. The eight DC inputs of tests/cases/dc_inputs.txt, as eight parallel ngspice runs of two frames
   each (the previous input of the list, then this one), the SAR logic co-simulated through
   d_cosim and Verilator, transistors everywhere else.
Prints, as "name = number": max_error_lsb, power_uw (VDDA + shifters' VDDD + DAC drivers' VDDD over
the whole second frame, mean of the eight runs) and its parts, each code with its ideal code and
comparison count, trim_code, trim_step_mv, trim_range_mv, dac_node_min_v, dac_node_max_v (F3),
capture_margin_ns (F4: the least time from the shifted VALID's rise to the capturing clock edge).
Exits non-zero when any simulation fails or any figure is missing.
"""
import concurrent.futures
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import adc_deck as A  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError, Session  # noqa: E402

TAP = int(os.environ.get("MIKASO_TAP", "2"))     # the band's tap select, a pin fixed from the corner runs
CASES = A.ROOT / "tests" / "cases" / "dc_inputs.txt"
RTL = [A.ROOT / "rtl" / name for name in ("sar_pkg.sv", "sar_ctrl.sv", "sar_cosim.sv")]


def fail(text):
    print(f"adc bench error: {text}", file=sys.stderr)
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


def spiceinit(c):
    """ngspice's start-up file: the kit's OSDI models, one thread."""
    folder = c.dir / "spiceinit"
    folder.mkdir(exist_ok=True)
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        fail("no OSDI models in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def build_cosim(c):
    """sar_cosim.so from the RTL, by ngspice's vlnggen (Verilator), in this run's folder."""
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


# ---------------------------------------------------------------- trim and offset searches

class Comparator:
    """One comparison of the whole analog top at D = 512, in one ngspice session."""

    def __init__(self, c):
        self.c = c
        self.session = Session(A.compare_deck(c, trim=16, tap=TAP), log=c.dir / "compare.log")
        self.t_read = A.T_CAPTURE - 2e-9

    def answer(self, trim, vin_off=0.0):
        bits = {f"t{i}": (trim >> i) & 1 for i in range(5)}
        self.session.alter(vin_off=vin_off, **bits)
        self.session.run(f"tran 1n {A.T_CAPTURE + 5e-9}")
        valid = self.session.measure(f"meas tran vv find v(validh) at={self.t_read}")
        pm = self.session.measure(f"meas tran vp find v(pmh) at={self.t_read}")
        if valid < 0.7 * self.c.vddd:
            return None                       # no decision: the trim search fails on it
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


def trim_range(comp, probe_mv=4.0):
    """Trim range and step in mV at the converter's input (F8): the lines' skew at TRIM = 0 and 31,
    over the gain d(skew)/d(input) measured at mid trim (TRIM = 16) with a +probe_mv input step.
    A linear estimate: the skew is not linear in the trim code (a load step counts more when the
    line is fast). Returns (range_mv, step_mv, gain_ns_per_mv)."""
    s0 = comp.skew_ns(0)
    s31 = comp.skew_ns(31)
    g0 = comp.skew_ns(16)
    g1 = comp.skew_ns(16, probe_mv * 1e-3)
    gain = (g1 - g0) / probe_mv
    if not gain > 0:
        raise NgspiceError(f"the line skew does not grow with the input (gain {gain:.4g} ns/mV)")
    rng = abs(s0 - s31) / gain
    return rng, rng / 31, gain


# ---------------------------------------------------------------- the conversions

CONTROL = """.control
set num_threads=1
run
meas tran p_vdda avg i(vdda) from={t0} to={t1}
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
linearize
wrdata waves.txt v(clk) v(fire) v(validh) v(done) {codes} v(n3) v(n2) v(n1) v(n0) v(i2) v(i1) v(i0)
.endc
"""


def conversion(c, so, k, f_prev, f_now, trim):
    folder = c.dir / f"input_{k}"
    folder.mkdir(exist_ok=True)
    deck = A.conversion_deck(c, so, f_prev, f_now, trim, TAP).replace("\n.end\n", "\n")
    codes = " ".join(f"v(cb{i})" for i in range(9, -1, -1))
    deck += CONTROL.format(t0=A.T_FRAME2, t1=A.T_END - 0.06 * A.T_CLK, ts=A.T_FRAME1 + 0.1 * A.T_CLK,
                           codes=codes) + ".end\n"
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(w in line.lower() for w in ("error", "timestep too small", "aborted", "fatal"))]
    if status != 0 or bad:
        raise RuntimeError(f"input {k}: ngspice failed ({status}): {' | '.join(bad[:3])}; see {folder}/run.log")
    meas = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() in MEASURES:
            meas[parts[0].strip()] = float(parts[1].split()[0])
    missing = [m for m in MEASURES if m not in meas]
    if missing:
        raise RuntimeError(f"input {k}: measures missing {missing}; see {folder}/run.log")
    return folder, meas


MEASURES = ["p_vdda", "p_dac", "p_ls"] + [f"{a}_{n}" for a in ("min", "max") for n in ("tp", "tn", "sp", "sn")]


def read_waves(c, folder):
    data = np.loadtxt(folder / "waves.txt")
    t = data[:, 0]
    cols = data[:, 1::2]
    names = ["clk", "fire", "validh", "done"] + [f"cb{i}" for i in range(9, -1, -1)] + ["n3", "n2", "n1", "n0", "i2", "i1", "i0"]
    if cols.shape[1] != len(names):
        raise RuntimeError(f"{folder}/waves.txt has {cols.shape[1]} signals, not {len(names)}")
    w = {n: cols[:, i] > c.vddd / 2 for i, n in enumerate(names)}
    return t, w


def bits(w, names, idx):
    v = 0
    for n in names:
        v = 2 * v + int(w[n][idx])
    return v


def edges(t, x, rising=True):
    d = np.diff(x.astype(int))
    return t[1:][d == (1 if rising else -1)]


def capture_margins(fires, valids, clks):
    """For each rise of FIRE, the time in ns from the shifted VALID's next rise to the capturing
    clock edge (the first rising clock edge after FIRE); a comparison whose VALID does not rise
    before that edge is counted as missed. Returns (margins, missed)."""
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


def analyse(c, folder, meas):
    t, w = read_waves(c, folder)
    idx = np.searchsorted(t, A.T_END - 0.08 * A.T_CLK)
    code = bits(w, [f"cb{i}" for i in range(9, -1, -1)], idx)
    ncomp = bits(w, ["n3", "n2", "n1", "n0"], idx)
    ninv = bits(w, ["i2", "i1", "i0"], idx)
    in2 = t >= A.T_FRAME2
    dones = edges(t[in2], w["done"][in2])
    fires = edges(t[in2], w["fire"][in2])
    valids = edges(t[in2], w["validh"][in2])
    clks = edges(t[in2], w["clk"][in2])
    margins, missed = capture_margins(fires, valids, clks)
    power = {n: -meas[f"p_{n}"] * v * 1e6 for n, v in (("vdda", c.vdd), ("dac", c.vddd), ("ls", c.vddd))}
    lo = min(meas[f"min_{n}"] for n in ("tp", "tn", "sp", "sn"))
    hi = max(meas[f"max_{n}"] for n in ("tp", "tn", "sp", "sn"))
    return dict(code=code, ncomp=ncomp, ninv=ninv, done=len(dones), fires=len(fires), margins=margins,
                missed=missed, power=power, lo=lo, hi=hi)


def main():
    c = A.Corner()
    cases = read_cases()
    spiceinit(c)
    so = build_cosim(c)

    # 1. trim, and the trim range and step
    comparator = Comparator(c)
    steps = []
    try:
        code = T.search(comparator.answer, report=lambda *s: steps.append(s))
    except T.TrimError as err:
        fail(f"trim: {err}")
    for step, tried, pm in steps:
        print(f"trim step {step}: TRIM = {tried}, PM = {pm}")
    rng, step, gain = trim_range(comparator)
    print(f"trim_code = {code}")
    print("trim range and step: a linear estimate, the skew at TRIM 0 and 31 over the line gain at TRIM 16")
    print(f"line_gain_ns_per_mv = {gain:.4f}")
    print(f"trim_range_mv = {rng:.3f}")
    print(f"trim_step_mv = {step:.4f}")

    # 2. the eight conversions, in parallel
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        for k, f in enumerate(cases):
            jobs[k] = pool.submit(conversion, c, so, k, cases[k - 1], f, code)
        results = {}
        for k, job in jobs.items():
            try:
                results[k] = job.result()
            except RuntimeError as err:
                fail(str(err))
    errors, powers, margins, lows, highs, missed, invalid = [], [], [], [], [], 0, 0
    for k, f in enumerate(cases):
        r = analyse(c, *results[k])
        ideal = A.ideal_code(f)
        if r["done"] != 1:
            fail(f"input {k}: {r['done']} DONE pulses in the second frame, not one")
        err = r["code"] - ideal
        invalid += r["ninv"]
        errors.append(abs(err))
        powers.append(sum(r["power"].values()))
        margins += r["margins"]
        missed += r["missed"]
        lows.append(r["lo"])
        highs.append(r["hi"])
        print(f"input {k}: {f:+.4f} of 2*VDDA  code {r['code']}  ideal {ideal}  error {err:+d} LSB  "
              f"comparisons {r['ncomp']}  invalid {r['ninv']}  power {powers[-1]:.3f} uW")
        print(f"code_{k} = {r['code']}")
        print(f"ideal_{k} = {ideal}")
        print(f"comparisons_{k} = {r['ncomp']}")
        print(f"invalid_{k} = {r['ninv']}")
        for n, p in r["power"].items():
            print(f"power_{n}_{k}_uw = {p:.4f}")
    print(f"max_error_lsb = {max(errors)}")
    print(f"invalid_total = {invalid}")
    print(f"power_uw = {np.mean(powers):.4f}")
    print(f"power_max_uw = {max(powers):.4f}")
    print(f"comparisons_mean = {np.mean([analyse(c, *results[k])['ncomp'] for k in results]):.3f}")
    print(f"dac_node_min_v = {min(lows):.4f}")
    print(f"dac_node_max_v = {max(highs):.4f}")
    if not margins:
        fail("no capture with VALID in any second frame")
    print(f"capture_margin_ns = {min(margins):.1f}")
    print(f"captures_without_valid = {missed}")


if __name__ == "__main__":
    try:
        main()
    except NgspiceError as err:
        fail(str(err))
