# ---------------------------------------------------------------------------
# mc_pd.py  mismatch sample of the core with the production trim
# ---------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from corner import STDCELLS, Corner  # noqa: E402
from mikaso import converter  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError, Session  # noqa: E402

TAP = int(os.environ.get("MIKASO_TAP", "2"))   # TAP1 = 1, TAP0 = 0: the tap after stage 6
T_FIRE = 30e-9               # FIRE's PWL rises; the control nodes start settled (from the OP)
T_CAPTURE = T_FIRE + 417e-9  # the logic's capture edge, half a 1.2 MHz cycle after FIRE
T_END = T_CAPTURE + 25e-9    # FIRE falls just after the capture; lines reset within 20 ns
RESOLUTION = 0.1             # mV: widest final bracket of a flip search
MID_CODE = 13                # line N's fixed trim code (cells/vcdl.sp)
OUTPUTS = ("pmh", "paph", "panh")
# The transient's largest step, then the one for a run again after 'timestep too small'. 10 ns
# stopped 3 of 26 samples, and 2 ns moved one sample's flips by up to 0.16 mV from 1 ns, where
# 1 ns and 0.5 ns agree within 0.04 mV.
MAX_STEP = ("1n", "0.5n")
# each detector's skew: (the input that must win for a 1, the input it races), at the core's nets
SKEWS = {"pmh": ("outp", "outn"), "paph": ("outp", "tapn"), "panh": ("tapp", "outn")}


class Undecided(RuntimeError):
    """A comparison without a decision, or a flip that no bracket holds."""


def deck(c, extra=()):
    """The comparison deck; `extra` lists files of cells that the netlist does not hold."""
    e = 2e-9                 # FIRE's PWL edges, then sharpened by the sg13g2 buffer
    t_fall = T_CAPTURE + e
    includes = "\n".join(f".include {path}" for path in [c.header, c.netlist, STDCELLS, *extra])

    # noopiter: the latches and the shifters' cross-coupled pairs fail the plain operating-point
    # solve, and its fallback took about 5 s a comparison
    return f"""* one comparison of mikaso_core, corner {c.name}, seed {c.seed}
{includes}
.options method=gear reltol=1e-4 noinit noopiter
.param vdiff=0 t4=0 t3=1 t2=1 t1=0 t0=1 tap1={TAP >> 1} tap0={TAP & 1}
VDDA vdda 0 {{vdd}}
VDDD vddd 0 {{vddd}}
* IBIAS: 100 nA from the bench's current source, with 100 MOhm output resistance and 1 pF of
* output and pin capacitance, drawn from VDDA (without the capacitance the pin's node, a diode gate
* with nothing else on it, stopped a run with 'timestep too small')
IB vdda vbn 100n
RB vdda vbn 100meg
CB vbn 0 1p
XB vbn vcmr vdda 0 bias
* Stimulus, not part of the IP: the DAC top nodes at VCMR +- vdiff/2, as the tops' reset to the
* bias block's VCMR and the DAC's step leave them: each side reaches its control node from VCMR
* through a source of +-vdiff/2 and 100 kOhm, with 700 fF to ground (the DAC top node's size); the
* gates draw no DC current, so VCMR carries no DC load.
VCP ctlp_s vcmr {{vdiff/2}}
VCN vcmr ctln_s {{vdiff/2}}
RCP ctlp_s ctlp 100k
RCN ctln_s ctln 100k
CCP ctlp 0 700f
CCN ctln 0 700f
* static pins at VDDD level through 1 kOhm: TRIM (altered by the searches) and TAP
VTR4 trim4_s 0 {{t4*vddd}}
VTR3 trim3_s 0 {{t3*vddd}}
VTR2 trim2_s 0 {{t2*vddd}}
VTR1 trim1_s 0 {{t1*vddd}}
VTR0 trim0_s 0 {{t0*vddd}}
RTR4 trim4_s trim4 1k
RTR3 trim3_s trim3 1k
RTR2 trim2_s trim2 1k
RTR1 trim1_s trim1 1k
RTR0 trim0_s trim0 1k
VTP1 tap1_s 0 {{tap1*vddd}}
VTP0 tap0_s 0 {{tap0*vddd}}
RTP1 tap1_s tap1 1k
RTP0 tap0_s tap0 1k
* FIRE: a PWL with 2 ns edges through an sg13g2 buffer on VDDD, as the logic drives it
VF fire_s 0 PWL(0 0 {T_FIRE} 0 {T_FIRE + e} {{vddd}} {t_fall} {{vddd}} {t_fall + e} 0)
XBF fire fire_s vddd 0 sg13g2_buf_2
XC fire ctlp ctln tap1 tap0 trim4 trim3 trim2 trim1 trim0 vbn pm pap pan valid validm vdda vddd 0 mikaso_core
XLM pm pmh pmhb vdda vddd 0 ls_up
XLP pap paph paphb vdda vddd 0 ls_up
XLN pan panh panhb vdda vddd 0 ls_up
XLV valid validh validhb vdda vddd 0 ls_up
XLVM validm validmh validmhb vdda vddd 0 ls_up
* each shifted output drives the logic's input: an sg13g2 inverter on VDDD
XIM pmx pmh vddd 0 sg13g2_inv_1
XIP papx paph vddd 0 sg13g2_inv_1
XIN panx panh vddd 0 sg13g2_inv_1
XIV valx validh vddd 0 sg13g2_inv_1
XIVM valmx validmh vddd 0 sg13g2_inv_1
.save v(pmh) v(paph) v(panh) v(validh) v(validmh) v(xc.outp) v(xc.outn) v(xc.tapp) v(xc.tapn)
"""


class Bench:
    """Comparisons of one sample in one ngspice session, no relaunch (design review F9)."""

    def __init__(self, c, extra=(), log="mc_pd.log"):
        self.c = c
        self.session = Session(deck(c, extra), log=c.dir / log)
        self.runs = {}
        self.retries = 0

    def compare(self, trim, vdiff_mv):
        """({output: 0, 1 or None}, {output: skew in ns}) of one comparison, simulated once.

        The skew is positive when the detector should answer 1. An answer is None when VALID is
        low or the output sits between logic levels, and a search that meets one fails.
        """
        key = (trim, round(vdiff_mv, 6))
        if key not in self.runs:
            bits = {f"t{i}": (trim >> i) & 1 for i in range(5)}
            self.session.alter(vdiff=vdiff_mv * 1e-3, **bits)
            try:
                self.session.run(f"tran 1n {T_END} 0 {MAX_STEP[0]}")
            except NgspiceError as err:
                if "timestep too small" not in str(err).lower():
                    raise
                print(f"note: TRIM = {trim}, vdiff = {vdiff_mv:.4f} mV stopped with 'timestep too small' "
                      f"at steps of {MAX_STEP[0]}; run again at {MAX_STEP[1]}", flush=True)
                self.retries += 1
                self.session.alter(vdiff=vdiff_mv * 1e-3, **bits)
                self.session.run(f"tran 1n {T_END} 0 {MAX_STEP[1]}")
            vd, half = self.c.vddd, self.c.vdd / 2
            valid = self.session.measure(f"meas tran rv find v(validh) at={T_CAPTURE}")
            answers = {}
            for name in OUTPUTS:
                v = self.session.measure(f"meas tran r{name} find v({name}) at={T_CAPTURE}")
                answers[name] = None if valid < 0.7 * vd or 0.3 * vd < v < 0.7 * vd else int(v > vd / 2)
            arrival = {net: self.session.measure(f"meas tran a{net} when v(xc.{net})={half} rise=1 td={T_FIRE}")
                       for net in ("outp", "outn", "tapp", "tapn")}
            skews = {name: 1e9 * (arrival[b] - arrival[a]) for name, (a, b) in SKEWS.items()}
            self.runs[key] = (answers, skews)
        return self.runs[key]

    def answer(self, output, trim, vdiff_mv):
        a = self.compare(trim, vdiff_mv)[0][output]
        if a is None:
            raise Undecided(f"{output} undecided at TRIM = {trim}, vdiff = {vdiff_mv:.4f} mV")
        return a

    def skew(self, output, trim, vdiff_mv):
        return self.compare(trim, vdiff_mv)[1][output]

    def flip_mv(self, output, trim, v0, v1, iterations=8, steps=20):
        """vdiff in mV at which `output` flips 0 -> 1, the middle of a bracket RESOLUTION wide.

        A secant search on the skew comes first, then a walk of RESOLUTION steps to the other answer.
        """
        s0, s1 = self.skew(output, trim, v0), self.skew(output, trim, v1)
        for _ in range(iterations):
            if s1 == s0:
                raise Undecided(f"{output} at TRIM = {trim}: the skew does not move between "
                                f"{v0:.3f} and {v1:.3f} mV")
            v2 = v1 - s1 * (v1 - v0) / (s1 - s0)
            v2 = max(v1 - 20.0, min(v1 + 20.0, v2))          # a step of at most 20 mV
            v0, s0 = v1, s1
            v1, s1 = v2, self.skew(output, trim, v2)
            if abs(v1 - v0) < RESOLUTION / 2:
                break
        a1 = self.answer(output, trim, v1)
        step = RESOLUTION if a1 == 0 else -RESOLUTION
        for _ in range(steps):
            v2 = v1 + step
            a2 = self.answer(output, trim, v2)
            if a2 != a1:
                return (v1 + v2) / 2
            v1 = v2
        raise Undecided(f"{output} at TRIM = {trim}: no flip within {steps * RESOLUTION:.1f} mV of the "
                        f"skew's zero")


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def trim(b, ideal, name="offset_trimmed_mv"):
    """The production trim on Bench b, then the trimmed main flip: (code, flip in mV).

    One comparison per answer, because ngspice's devices have no noise and a repeat answers the same.
    """
    def report(step, code, pm):
        print(f"trim step {step}: TRIM = {code}, PM = {pm}", flush=True)

    code = T.search(lambda k_: b.answer("pmh", k_, ideal), votes=1, report=report)
    figure("trim_code", code, 0)
    off = b.flip_mv("pmh", code, ideal, ideal - 1.0)
    figure(name, off - ideal)
    return code, off


def trim_and_flips(b, c, sweep=False):
    """The searches of one sample or corner on Bench b, each figure printed."""
    # The product trims with the input shorted at D = 512, where half N takes 511, so the lines
    # see -k.LSB/2. That is also the main detector's ideal flip (design review R3).
    k = converter.k(c.name)
    lsb_mv = converter.lsb_mv(c.vdd)
    ideal = -k * lsb_mv / 2
    print(f"k = {k} (mikaso.converter), LSB = {lsb_mv:.4f} mV, ideal flip and trim condition "
          f"vdiff = {ideal:.4f} mV", flush=True)

    # untrimmed, trimmed, then the auxiliary flips from the trimmed main flip
    off_mid = b.flip_mv("pmh", MID_CODE, ideal, ideal + 2.0)
    figure("offset_untrimmed_mv", off_mid - ideal)
    code, off = trim(b, ideal)
    pos = b.flip_mv("paph", code, ideal, off + 20.0) - off        # from the trim search's run at ideal
    neg = b.flip_mv("panh", code, ideal, off - 20.0) - off
    figure("aux_pos_flip_mv", pos)
    figure("aux_neg_flip_mv", neg)
    figure("aux_pos_band_lsb", pos / (k * lsb_mv))
    figure("aux_neg_band_lsb", -neg / (k * lsb_mv))

    # every trim code, a recorded run only
    if sweep:
        flips = []
        for t in range(32):
            guess = flips[-1] if flips else off_mid - 12.0
            flips.append(b.flip_mv("pmh", t, guess, guess + 1.0))
            figure(f"trim_flip_{t}_mv", flips[-1] - ideal)
        steps = [b_ - a_ for a_, b_ in zip(flips, flips[1:])]
        figure("trim_step_max_mv", max(steps))
        figure("trim_step_min_mv", min(steps))


def main():
    c = Corner()
    start = time.monotonic()
    b = Bench(c)
    trim_and_flips(b, c, sweep=os.environ.get("MIKASO_TRIM_SWEEP") == "1")
    print(f"mc_pd: {len(b.runs)} comparisons in {time.monotonic() - start:.1f} s, seed {c.seed}", flush=True)


def run():
    try:
        main()
    except (NgspiceError, T.TrimError, Undecided) as err:
        print(f"mc_pd error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run()
