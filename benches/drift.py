# ---------------------------------------------------------------------------
# drift.py  trimmed offset's drift to 0 C and 70 C
# ---------------------------------------------------------------------------
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from corner import Corner  # noqa: E402
from band import RetryBench, netlist_extracted  # noqa: E402
import mc_pd  # noqa: E402
from mc_pd import MID_CODE, Undecided, figure  # noqa: E402
from mikaso import converter  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError  # noqa: E402

TEMPS = (0.0, 70.0)              # the specification's temperature range
# Largest change of a repeated run's skew. The same comparison differs by up to about 0.02 ns
# between session histories, and a lost mismatch draw or temperature moves it by more than 1 ns.
REPEAT_NS = 0.1


class DriftError(RuntimeError):
    """The temperature did not reach the devices, or the sample did not come back."""


class TempBench(RetryBench):
    """band.RetryBench at a temperature set inside the session, each temperature with its own runs."""

    def __init__(self, c):
        super().__init__(c, "drift.log", None)
        self.temp = None                              # None: the header's .temp
        alter = self.session.alter

        # A reset rebuilds the circuit with the deck's .temp, so option temp is issued after every
        # alter and reset. Issued before the reset it is lost. Issued after, the devices follow it
        # and agree with sessions started at 0 C and 70 C to 1e-4 ns.
        def alter_at_temp(**params):
            alter(**params)                           # alterparam ... and reset
            if self.temp is not None:
                self.session.command(f"option temp={self.temp}")
        self.session.alter = alter_at_temp

    def at(self, temp):
        self.temp = temp
        self.use(temp)
        self.where = f"{self.c.temp if temp is None else temp} C: "


def main():
    start = time.monotonic()
    c = Corner()
    k = converter.k(c.name)
    lsb_mv = converter.lsb_mv(c.vdd)
    ideal = -k * lsb_mv / 2
    print(f"corner {c.name}, VDDA {c.vdd} V, VDDD {c.vddd} V, trimmed at {c.temp} C, seed {c.seed}; "
          f"k = {k}, LSB = {lsb_mv:.4f} mV, ideal flip vdiff = {ideal:.4f} mV", flush=True)
    if c.temp in TEMPS:
        raise SystemExit(f"drift: the trim temperature {c.temp} C is one of the drift's own {TEMPS}")
    figure("netlist_extracted", netlist_extracted(c.netlist), 0)

    # trim at the header's temperature
    b = TempBench(c)
    b.at(None)
    off_mid = b.flip_mv("pmh", MID_CODE, ideal, ideal + 2.0)
    figure("offset_untrimmed_mv", off_mid - ideal)
    code, off_trim = mc_pd.trim(b, ideal, name=f"offset_{c.temp:.0f}c_mv")
    off = {c.temp: off_trim}

    # the run nearest the 27 C flip at each temperature
    v_ref = min((v for (t, v) in b.runs if t == code), key=lambda v: abs(v - off[c.temp]))
    skew_ref = b.skew("pmh", code, v_ref)
    delays = {c.temp: b.arrival(code, v_ref)["outp"]}
    for temp in TEMPS:
        b.at(temp)
        delays[temp] = b.arrival(code, v_ref)["outp"]
        off[temp] = b.flip_mv("pmh", code, v_ref, off[c.temp] + 1.0)
        name = f"{temp:.0f}c"
        figure(f"offset_{name}_mv", off[temp] - ideal)
        figure(f"drift_{name}_mv", off[temp] - off[c.temp])
        figure(f"drift_{name}_lsb", (off[temp] - off[c.temp]) / (k * lsb_mv))
    for temp in sorted(delays):
        figure(f"delay_{temp:.0f}c_ns", delays[temp])

    # the 27 C run made again
    b.at(None)
    b.runs.pop((code, round(v_ref, 6)))
    repeat = b.skew("pmh", code, v_ref) - skew_ref
    figure("repeat_27c_skew_ns", repeat, 6)

    # the delay must fall as the temperature rises, and the repeat must come back
    ordered = [delays[t] for t in sorted(delays)]
    if not all(a > b_ for a, b_ in zip(ordered, ordered[1:])):
        raise DriftError("line P's delay does not fall as the temperature rises: "
                         + ", ".join(f"{t:.0f} C {delays[t]:.3f} ns" for t in sorted(delays)))
    if abs(repeat) > REPEAT_NS:
        raise DriftError(f"the 27 C run made again differs by {repeat:.6f} ns")
    figure("retries", b.retries, 0)
    n = b.count()
    print(f"drift: {n} comparisons in {time.monotonic() - start:.1f} s, seed {c.seed}", flush=True)


def run():
    try:
        main()
    except (NgspiceError, T.TrimError, Undecided, DriftError) as err:
        print(f"drift error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run()
