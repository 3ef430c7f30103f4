# ---------------------------------------------------------------------------
# band.py  auxiliary flips of one sample at all four taps
# ---------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mc_pd  # noqa: E402
from corner import Corner  # noqa: E402
from mc_pd import TAP, Bench, Undecided, figure  # noqa: E402
from mikaso import converter  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError  # noqa: E402

TAPS = (0, 1, 2, 3)             # TAP[1:0]: the tap after stage 2, 4, 6, 8 (cells/vcdl.sp)
ARRIVALS = ("outp", "outn", "tapp", "tapn")
# auxiliary races as in mc_pd.SKEWS
RACE = {"paph": mc_pd.SKEWS["paph"], "panh": mc_pd.SKEWS["panh"]}
# Starting points only, each tap's flip over TAP 10's from a first trial at ss_0v75_0c
# (3.7-4.0, 1.33-1.48, 0.20-0.27). The flips scale together with kT/q.
RATIO = {0: 3.85, 1: 1.42, 2: 1.0, 3: 0.23}
COARSE_MV = 1.0                 # secant steps longer than this are taken before mc_pd's search


class TapError(RuntimeError):
    """The tap select did not act as the circuit says it must."""


class RetryBench(Bench):
    """mc_pd's Bench for searches far from the main flip, keeping each run's arrivals.

    A line starved so far that FIRE falls first (line N at TAP 00's upper flip, about +60 mV at
    ss) arrives as NaN rather than failing the run, and a search on a NaN skew stops the bench.
    """

    def __init__(self, c, log, name):
        super().__init__(c, log=log)
        self.sets = {}
        self.target = {}                              # output: skews at its flips so far
        self.where = ""
        self.use(name)

    def use(self, name):
        """Switch to the runs of another tap or temperature (mc_pd keys runs by trim and vdiff only)."""
        self.runs, self.arrivals = self.sets.setdefault(name, ({}, {}))
        self.where = f"{name}: "

    def count(self):
        return sum(len(runs) for runs, _ in self.sets.values())

    def _simulate(self, trim, vdiff_mv):
        measure = self.session.measure
        seen = {}

        def tolerant(line):
            name = line.split()[2]
            try:
                value = measure(line)
            except NgspiceError:
                if name[1:] not in ARRIVALS:
                    raise
                value = math.nan
            if name[1:] in ARRIVALS:
                seen[name[1:]] = 1e9 * (value - mc_pd.T_FIRE)
            return value
        self.session.measure = tolerant
        try:
            result = super().compare(trim, vdiff_mv)
        finally:
            del self.session.measure
        self.arrivals[(trim, round(vdiff_mv, 6))] = seen
        return result

    def compare(self, trim, vdiff_mv):
        key = (trim, round(vdiff_mv, 6))
        if key in self.runs:
            return self.runs[key]
        self.session.log.write(f"* comparison {self.where}TRIM = {trim}, vdiff = {vdiff_mv:.6f} mV\n")
        return self._simulate(trim, vdiff_mv)

    def raw_skew(self, output, trim, vdiff_mv):
        s = super().skew(output, trim, vdiff_mv)
        if math.isnan(s):
            raise Undecided(f"{output} at {self.where}TRIM = {trim}, vdiff = {vdiff_mv:.4f} mV: an input "
                            f"of its race did not arrive before FIRE fell")
        return s

    def skew(self, output, trim, vdiff_mv):
        """The skew less the detector's mean skew at its flips so far, which the secant then aims at.

        The detector's own timing offset (-0.35 to +0.26 ns) would otherwise lengthen the walk.
        A target that is off costs walk steps, not accuracy.
        """
        seen = self.target.get(output, [])
        return self.raw_skew(output, trim, vdiff_mv) - (sum(seen) / len(seen) if seen else 0.0)

    def learn(self, output, trim, flip_mv):
        """Add the skew at this flip (the mean of the bracket's two runs) to the detector's target."""
        near = sorted((v for (t, v) in self.runs if t == trim), key=lambda v: abs(v - flip_mv))[:2]
        self.target.setdefault(output, []).append(
            sum(self.raw_skew(output, trim, v) for v in near) / len(near))

    def arrival(self, trim, vdiff_mv):
        self.compare(trim, vdiff_mv)
        return self.arrivals[(trim, round(vdiff_mv, 6))]


class TapBench(RetryBench):
    """The tap select altered in the same session, each tap with its own runs."""

    def __init__(self, c):
        super().__init__(c, "band.log", f"TAP = {TAP}")
        self.tap = TAP

    def select(self, tap):
        if tap != self.tap:
            self.session.alter(tap1=tap >> 1, tap0=tap & 1)
            self.tap = tap
        self.use(f"TAP = {tap}")

    def log_ratio(self, output, trim, vdiff_mv):
        """ln of the racing input's delay over the winning input's, 0 at zero skew."""
        a = self.arrival(trim, vdiff_mv)
        first, second = RACE[output]
        return math.log(a[second] / a[first])

    def aux_flip(self, output, trim, guess, slope):
        """Flip of an auxiliary detector from a guess and the slope of its log ratio per mV.

        The long secant steps are taken here and flip_mv makes only one, because runs a few tenths
        of a mV apart differ by little more than their noise (about 0.05 ns), and further steps
        wandered by up to 1.4 mV.
        """
        # second start from the log ratio's zero
        r = self.log_ratio(output, trim, guess)
        v0 = guess
        v1 = guess - r / slope if math.isfinite(r) else guess + 1.0
        v1 = max(guess - 10.0, min(guess + 10.0, v1))
        if abs(v1 - v0) < mc_pd.RESOLUTION:
            v1 = v0 + mc_pd.RESOLUTION

        # coarse secant steps
        for _ in range(4):
            s0, s1 = self.skew(output, trim, v0), self.skew(output, trim, v1)
            if s1 == s0:
                break
            v2 = v1 - s1 * (v1 - v0) / (s1 - s0)
            if abs(v2 - v1) <= COARSE_MV:
                break
            v0, v1 = v1, max(v1 - 20.0, min(v1 + 20.0, v2))

        flip = self.flip_mv(output, trim, v0, v1, iterations=1)
        self.learn(output, trim, flip)
        return flip


def netlist_extracted(path):
    """0 for the hand-written hierarchy below mikaso_core, 1 for an extracted core.

    The netlist's header line of the cell must agree, or the bench stops.
    """
    text = Path(path).read_text()
    for line in text.splitlines():
        if line.startswith("*"):
            print(f"netlist: {line}", flush=True)
    names = {line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if "mikaso_core" not in names:
        raise SystemExit(f"band: the netlist {path} holds no mikaso_core")
    extracted = 0 if "vcdl_stage" in names else 1
    said = [("extracted" in line.lower()) for line in text.splitlines()
            if line.lower().startswith("* mikaso_core")]
    if said and said[0] != bool(extracted):
        raise SystemExit(f"band: the netlist's header and its subcircuits disagree on whether "
                         f"mikaso_core is extracted ({path})")
    return extracted


def main():
    start = time.monotonic()
    c = Corner()
    k = converter.k(c.name)         # --at keeps the locked corner's name and k
    lsb_mv = converter.lsb_mv(c.vdd)
    klsb = k * lsb_mv
    ideal = -klsb / 2               # the product's trim condition and the ideal flip (R3)
    print(f"corner {c.name}, VDDA {c.vdd} V, VDDD {c.vddd} V, {c.temp} C, seed {c.seed}; "
          f"tap in use {TAP}; k = {k} (mikaso.converter, locked corner {c.name})", flush=True)
    figure("vdda_v", c.vdd)
    figure("vddd_v", c.vddd)
    figure("temp_c", c.temp, 1)
    figure("k", k)
    figure("lsb_mv", lsb_mv, 4)
    figure("netlist_extracted", netlist_extracted(c.netlist), 0)

    # trim, then line gain and log-ratio slope near the main flip
    b = TapBench(c)
    code, off = mc_pd.trim(b, ideal)
    near = sorted(v for (t, v) in b.runs if t == code)
    lo_, hi_ = near[0], near[-1]
    gain = (b.skew("pmh", code, hi_) - b.skew("pmh", code, lo_)) / (hi_ - lo_)   # ns per mV
    ratio = {v: math.log(b.arrival(code, v)["outn"] / b.arrival(code, v)["outp"]) for v in (lo_, hi_)}
    slope = (ratio[hi_] - ratio[lo_]) / (hi_ - lo_)                                # per mV
    figure("line_gain_ns_per_mv", gain)
    figure("log_ratio_per_mv", slope, 5)

    # the tap in use first, the others guessed from it by RATIO
    flips, fractions = {}, {}
    for tap in [TAP] + [t for t in (1, 3, 0, 2) if t != TAP]:
        b.select(tap)
        if tap == TAP:                                # from the trim search's run at the ideal flip
            guess = ideal - b.log_ratio("paph", code, ideal) / slope
        else:
            guess = off + flips[(TAP, "pos")] * RATIO[tap] / RATIO[TAP]
        pos = b.aux_flip("paph", code, guess, slope) - off
        a = b.arrival(code, guess)
        fractions[tap] = a["tapp"] / a["outp"]
        figure(f"tap{tap}_fraction", fractions[tap])
        guess = off + (-pos if tap == TAP else flips[(TAP, "neg")] * RATIO[tap] / RATIO[TAP])
        neg = b.aux_flip("panh", code, guess, slope) - off
        flips[(tap, "pos")], flips[(tap, "neg")] = pos, neg
        figure(f"tap{tap}_pos_flip_mv", pos)
        figure(f"tap{tap}_neg_flip_mv", neg)
        figure(f"tap{tap}_pos_lsb", pos / klsb)
        figure(f"tap{tap}_neg_lsb", -neg / klsb)

    # line P's tap fraction must rise with TAP, or the tap select did not reach the circuit
    order = [fractions[t] for t in TAPS]
    if not (0 < order[0] and all(x < y for x, y in zip(order, order[1:])) and order[-1] < 1):
        raise TapError("line P's tap over its full line does not rise from TAP 0 to TAP 3 inside (0, 1): "
                       + ", ".join(f"{x:.3f}" for x in order))
    figure("comparisons", b.count(), 0)
    figure("retries", b.retries, 0)
    print(f"band: {b.count()} comparisons in {time.monotonic() - start:.1f} s, seed {c.seed}", flush=True)


def run():
    try:
        main()
    except (NgspiceError, T.TrimError, Undecided, TapError) as err:
        print(f"band error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run()
