"""drift bench (a signoff command bench, no row): the trimmed main-detector offset of one mismatch
sample at 0 C and 70 C, the trim code found at 27 C kept (design review R11).

Run at tt (SIGNOFF_TEMP = 27) with mismatch samples. One ngspice session a sample, on mc_pd's deck,
Bench and secant flip search: the production trim at the header's temperature, at the product's
trim condition vdiff = -k.LSB/2 (R3), the trimmed main flip; then the same circuit at 0 C and at
70 C. The temperature is changed inside the session by `option temp=T`, which must be issued after
each `reset` (a reset rebuilds the circuit from the deck, whose .temp comes back): mc_pd's Bench
alters and resets before every run, so this bench re-issues the option after each alter. Found on
this machine (doc/band.md, section drift): issued so, the kit's devices follow it (line delay at
tt, sample 2: 80.80 ns at 27 C, 67.12 ns at 70 C, 91.79 ns at 0 C) and agree with separate
sessions started at 0 C and 70 C from the same seed (signoff sim --at temp=0,70) to 1e-4 ns; an
`option temp` issued before the reset is lost. The mismatch draw stays across the temperature
change; the bench checks that both hold in every sample (below).

Figures, in mV of vdiff = CTLP - CTLN at the line pair's input:
  netlist_extracted      0 for the hand-written schematic, 1 for an extracted core (band.py)
  offset_untrimmed_mv    main flip at TRIM = 13 (line N's fixed code), 27 C, from the ideal flip
  trim_code              mikaso.trim.search at 27 C
  offset_27c_mv          main flip at trim_code, 27 C, from the ideal flip
  offset_0c_mv, offset_70c_mv   the same trim code, at 0 C and 70 C, from the ideal flip (k and the
                         LSB of the corner: the ideal flip does not move with temperature)
  drift_0c_mv, drift_70c_mv     offset at 0 C and 70 C minus offset_27c_mv
  drift_0c_lsb, drift_70c_lsb   the same in LSB of the converter (k.LSB)
  delay_0c_ns, delay_27c_ns, delay_70c_ns   line P's delay, FIRE to OUTP, at the trimmed main flip
                         of 27 C: it must fall as the temperature rises, or the temperature did not
                         reach the devices, and the bench fails
  repeat_27c_skew_ns     after the 0 C and 70 C runs, the 27 C run at the flip made again: its main
                         skew minus the first one's; beyond REPEAT_NS = 0.1 ns the bench fails (the
                         draw or the temperature did not come back)
  retries                comparisons run again after 'timestep too small' (band.RetryBench)
Exits non-zero when a simulation fails, a search cannot decide, or a check fails.
"""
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
# between session histories (extracted core, tt sample 1 of the first trial: 0.0205 ns; 0 in the
# schematic trials), the simulator's own spread; a lost draw or temperature moves it by more than
# 1 ns (tt: 27 C to 70 C, 1.5 ns).
REPEAT_NS = 0.1


class DriftError(RuntimeError):
    """The temperature did not reach the devices, or the sample did not come back."""


class TempBench(RetryBench):
    """mc_pd's Bench (with band.RetryBench's log notes, arrivals and retry) at a temperature set
    inside the session; each temperature keeps its own runs."""

    def __init__(self, c):
        super().__init__(c, "drift.log", None)
        self.temp = None                              # None: the header's .temp
        alter = self.session.alter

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
    b = TempBench(c)
    b.at(None)
    off_mid = b.flip_mv("pmh", MID_CODE, ideal, ideal + 2.0)
    figure("offset_untrimmed_mv", off_mid - ideal)
    code, off_trim = mc_pd.trim(b, ideal, name=f"offset_{c.temp:.0f}c_mv")
    off = {c.temp: off_trim}
    # the run nearest the 27 C flip: its skew now, and the delay there at each temperature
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
    b.at(None)
    b.runs.pop((code, round(v_ref, 6)))
    repeat = b.skew("pmh", code, v_ref) - skew_ref
    figure("repeat_27c_skew_ns", repeat, 6)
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
