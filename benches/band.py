"""band bench (a signoff command bench, no row): the auxiliary flips of one mismatch sample at all
four taps, for `make band` (design review F5, R10).

Signoff runs it once per corner, --at condition and sample, with SIGNOFF_HEADER and SIGNOFF_NETLIST
as for mc_pd, whose deck, Bench and secant flip search it uses: one ngspice session a sample. The
production trim runs once, at the tap in use (mc_pd.TAP, MIKASO_TAP, default 2 = TAP 10), at the
product's trim condition vdiff = -k.LSB/2 (design review R3); the trimmed main flip follows. Then
for each tap (the deck's parameters tap1 and tap0 altered in the same session; each tap keeps its
own runs, since mc_pd's runs are keyed by trim code and vdiff only) the upper and lower auxiliary
flips, measured from the trimmed main flip, as the logic assumes them (architecture section 3).

Each flip is mc_pd's secant search (Bench.flip_mv) from two starts, a guess and a second start
from the guess's own run, then mc_pd's walk of 0.1 mV steps to the answers' bracket. Guesses: at
the tap in use, the upper flip extrapolates the log of the delay ratio of the detector's two
inputs (0 at zero skew, rising with vdiff at about the rate of ln(t_N/t_P) of the main lines,
measured near the main flip) from the trim search's run, and the lower one mirrors it; at the
other taps, the same detector's flip at the tap in use times RATIO. The second start extrapolates
the log ratio of the guess's run; long secant steps are taken before flip_mv, which then makes one
(TapBench.aux_flip), and the secant aims at the skew at which the detector answered differently at
its earlier flips (RetryBench.skew), so that the walk is short. First trial (extracted core, ten
conditions, two samples each, a loaded machine): 42-50 comparisons and 228-292 s a sample.

Figures, in mV of vdiff = CTLP - CTLN at the line pair's input and in LSB of the converter (k.LSB):
  vdda_v, vddd_v, temp_c, k, lsb_mv   the condition (k from mikaso.converter for SIGNOFF_CORNER,
                                      which --at leaves unchanged: the locked corner's k)
  netlist_extracted                   0 for the hand-written schematic, 1 for an extracted core
  trim_code, offset_trimmed_mv        the production trim, and the main flip from the ideal flip
  tapT_pos_flip_mv, tapT_neg_flip_mv  upper and lower auxiliary flips at TAP = T (0..3), from the
                                      trimmed main flip
  tapT_pos_lsb, tapT_neg_lsb          the same in LSB, both positive when the detector flips on its
                                      own side of the main flip (the band edges A <= flip <= A + B)
  tapT_fraction                       line P's selected tap over its full line (delays from FIRE)
                                      in the first run of the tap's upper search: it must rise from
                                      TAP 0 to TAP 3 inside (0, 1), or the tap select did not reach
                                      the circuit, and the bench fails
  line_gain_ns_per_mv, log_ratio_per_mv   near the main flip: the main skew and ln(t_N/t_P) per mV
  comparisons, retries                simulated comparisons of the sample, and those run again
                                      after 'timestep too small' (RetryBench)
Exits non-zero when a simulation fails, a search cannot decide, or the tap check fails.
"""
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
# each auxiliary detector's race, as (the input that must win for a 1, the input it races): its
# skew is the second's arrival minus the first's, as in mc_pd.SKEWS
RACE = {"paph": mc_pd.SKEWS["paph"], "panh": mc_pd.SKEWS["panh"]}
# Starting points only: each tap's flip over TAP 10's, from the first trial (ss_0v75_0c, two
# samples, schematic: 3.7-4.0, 1.33-1.48, 0.20-0.27). The flips scale together with kT/q.
RATIO = {0: 3.85, 1: 1.42, 2: 1.0, 3: 0.23}
COARSE_MV = 1.0                 # secant steps longer than this are taken before mc_pd's search


class TapError(RuntimeError):
    """The tap select did not act as the circuit says it must."""


class RetryBench(Bench):
    """mc_pd's Bench, with three additions for searches far from the main flip:
    - each comparison's condition is written into the session's log;
    - the arrival of each line and tap (ns after FIRE) is kept for each run; an arrival that does
      not happen before FIRE falls (a line starved so far that it is reset first: line N at TAP 00's
      upper flip, at about +60 mV at ss) is NaN instead of a failed run, so only the skews that
      need it are NaN, and a search on a NaN skew stops the bench (skew());
    - a comparison that stopped on 'timestep too small' runs once more with a maximum step of 1 ns
      in place of mc_pd's 10 ns (mc_pd: the flips agree between the two); each retry is printed and
      counted, and a second failure ends the bench.
    `use(name)` switches to another set of runs (a tap, a temperature): mc_pd keys its runs by trim
    code and vdiff only."""

    RETRY_STEP = "0 1n"

    def __init__(self, c, log, name):
        super().__init__(c, log=log)
        self.retries = 0
        self.sets = {}
        self.target = {}                              # output: skews at its flips so far
        self.where = ""
        self.use(name)

    def use(self, name):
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
        note = f"comparison {self.where}TRIM = {trim}, vdiff = {vdiff_mv:.6f} mV"
        self.session.log.write(f"* {note}\n")
        try:
            return self._simulate(trim, vdiff_mv)
        except NgspiceError as err:
            if "timestep too small" not in str(err).lower():
                raise
            print(f"retry: {note} stopped on 'timestep too small'; run again with a maximum "
                  f"step of 1 ns", flush=True)
            self.retries += 1
            run = self.session.run
            self.session.run = lambda analysis: run(analysis.replace(" 0 10n", " " + self.RETRY_STEP))
            try:
                return self._simulate(trim, vdiff_mv)
            finally:
                del self.session.run

    def raw_skew(self, output, trim, vdiff_mv):
        s = super().skew(output, trim, vdiff_mv)
        if math.isnan(s):
            raise Undecided(f"{output} at {self.where}TRIM = {trim}, vdiff = {vdiff_mv:.4f} mV: an input "
                            f"of its race did not arrive before FIRE fell")
        return s

    def skew(self, output, trim, vdiff_mv):
        """The skew less the detector's target, the mean skew at which it answered differently at
        its flips so far in this sample (its own timing offset, -0.35 to +0.26 ns in the first
        trial, smaller when hot): flip_mv's secant aims there, so that mc_pd's walk of 0.1 mV
        steps from the secant's last run to the answers' bracket is short. The flip is always
        that bracket; a target that is off costs walk steps, not accuracy."""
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
    """The tap select altered in the same session (the deck's tap1, tap0); each tap has its runs."""

    def __init__(self, c):
        super().__init__(c, "band.log", f"TAP = {TAP}")
        self.tap = TAP

    def select(self, tap):
        if tap != self.tap:
            self.session.alter(tap1=tap >> 1, tap0=tap & 1)
            self.tap = tap
        self.use(f"TAP = {tap}")

    def log_ratio(self, output, trim, vdiff_mv):
        """ln of the racing input's delay over the winning input's: 0 where the skew is 0, rising
        with vdiff by about the main lines' ln(t_N/t_P) per mV (both follow the steering pair)."""
        a = self.arrival(trim, vdiff_mv)
        first, second = RACE[output]
        return math.log(a[second] / a[first])

    def aux_flip(self, output, trim, guess, slope):
        """The flip of an auxiliary detector: from the run at `guess`, a second start that
        extrapolates that run's log ratio to its zero (within 10 mV); secant steps (flip_mv's
        formula) while they are longer than COARSE_MV (at most four); then mc_pd's flip_mv from the
        last two runs with one secant step, since the skews of runs a few tenths of a mV apart
        differ by little more than their noise (about 0.05 ns at 10 ns steps) and further steps
        wandered by up to 1.4 mV; then its walk. The skew at the flip joins the target."""
        r = self.log_ratio(output, trim, guess)
        v0 = guess
        v1 = guess - r / slope if math.isfinite(r) else guess + 1.0
        v1 = max(guess - 10.0, min(guess + 10.0, v1))
        if abs(v1 - v0) < mc_pd.RESOLUTION:
            v1 = v0 + mc_pd.RESOLUTION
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
    """0 when the netlist holds the hand-written hierarchy below mikaso_core (schematic), 1 when
    mikaso_core is there without it (an extracted, flat core); signoff's header line of the cell
    ("* mikaso_core, extracted by Magic") must agree. Its comment lines are printed."""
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
    k = converter.k(c.name)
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

    b = TapBench(c)
    code, off = mc_pd.trim(b, ideal)
    # near the main flip: its skew per mV (line gain) and ln(t_N/t_P) per mV, from its search's runs
    near = sorted(v for (t, v) in b.runs if t == code)
    lo_, hi_ = near[0], near[-1]
    gain = (b.skew("pmh", code, hi_) - b.skew("pmh", code, lo_)) / (hi_ - lo_)   # ns per mV
    ratio = {v: math.log(b.arrival(code, v)["outn"] / b.arrival(code, v)["outp"]) for v in (lo_, hi_)}
    slope = (ratio[hi_] - ratio[lo_]) / (hi_ - lo_)                                # per mV
    figure("line_gain_ns_per_mv", gain)
    figure("log_ratio_per_mv", slope, 5)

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
