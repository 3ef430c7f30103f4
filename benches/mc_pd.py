"""mc_pd bench (a signoff command bench): one mismatch sample of the delay lines, the three
detectors and the up-shifters, with the production trim.

Signoff runs it once per sample at ss_0v75_0c, with SIGNOFF_HEADER (the kit's corner libraries
with mismatch and the sample's seed) and SIGNOFF_NETLIST (the leaf cells); the bench includes the
parent cells vcdl and mikaso_core and the kit's stdcells itself. Every search of the sample runs
in one ngspice session (alterparam and reset, no relaunch: design-review F9).

DUT: mikaso_core, bias fed by 100 nA with 100 MOhm output resistance from VDDA, and four ls_up
(PM, PAP, PAN, VALID) each loaded by an sg13g2_inv_1 on VDDD. One comparison: the control nodes
settle, FIRE rises through an sg13g2_buf_2, the shifted outputs are read 417 ns later (the
capture of the logic), FIRE falls. A comparison whose VALID is low at the capture, or whose read
output sits between 30 % and 70 % of VDDD, is undecided, and a search that meets one fails.
The deck sets `noopiter`: the detectors' latches and the shifters' cross-coupled pairs make
the plain operating-point solve fail, and its fallback took about 5 s a comparison.

Figures, all in mV of vdiff = CTLP - CTLN at the line pair's input, each the middle of a final
bracket no wider than 0.1 mV (binary search; the bracket's ends are simulated first):
  offset_untrimmed_mv  vdiff at which PM flips at TRIM = 16
  trim_code            mikaso.trim.search at vdiff = 0 (its steps are printed, not as figures)
  offset_trimmed_mv    vdiff at which PM flips at trim_code
  aux_pos_flip_mv      vdiff at which PAP flips (0 -> 1 as vdiff rises), at trim_code
  aux_neg_flip_mv      vdiff at which PAN flips (0 -> 1 as vdiff rises), at trim_code
  offset_trim0_mv, offset_trim31_mv, trim_step_mv = (offset at 31 - offset at 0) / 31, only
                       when TRIM_STEP is set (see below)
Exits non-zero when a simulation fails or a search cannot decide.
"""
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError, Session  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PARENTS = [ROOT / "cells" / "vcdl.sp", ROOT / "cells" / "mikaso_core.sp"]
TAP = 2                      # TAP1 = 1, TAP0 = 0: the tap after stage 6 (cells/vcdl.sp)
T_FIRE = 30e-9               # FIRE's PWL rises; the control nodes start settled (from the OP)
T_CAPTURE = T_FIRE + 417e-9  # the logic's capture edge, half a 1.2 MHz cycle after FIRE
T_END = T_CAPTURE + 25e-9    # FIRE falls just after the capture; lines reset within 20 ns
RESOLUTION = 0.1             # mV: widest final bracket of a flip search
# One comparison takes about 5 s at ss (the two extra searches fit only under 2 s), so the trim
# step (about 20 more comparisons per sample) is searched only when this is True.
TRIM_STEP = False
OUTPUTS = ("pmh", "paph", "panh")


class Undecided(RuntimeError):
    """A comparison without a decision, or a flip that no bracket holds."""


class Corner:
    """The corner and sample as signoff gives them in the environment of a command bench."""

    def __init__(self, env=os.environ):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vddd = float(env["SIGNOFF_VDDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
            self.dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"mc_pd: not run by signoff: {missing} is not set")
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in [self.header, self.netlist, STDCELLS] + PARENTS:
            if not path.is_file():
                raise SystemExit(f"mc_pd: missing file {path}")


def deck(c):
    e = 2e-9                 # FIRE's PWL edges, then sharpened by the sg13g2 buffer
    t_fall = T_CAPTURE + e
    return f"""* mc_pd: one comparison of mikaso_core, corner {c.name}, seed {c.seed}
.include {c.header}
.include {c.netlist}
.include {STDCELLS}
.include {PARENTS[0]}
.include {PARENTS[1]}
.options method=gear reltol=1e-4 noinit noopiter
.param vdiff=0 t4=1 t3=0 t2=0 t1=0 t0=0 tap1={TAP >> 1} tap0={TAP & 1}
VDDA vdda 0 {{vdd}}
VDDD vddd 0 {{vddd}}
* IBIAS: 100 nA from the bench's current source, with 100 MOhm output resistance, drawn from VDDA
IB vdda ibias 100n
RB vdda ibias 100meg
XB ibias vbn vcmr vbp vdda 0 bias
* Stimulus, not part of the IP: the DAC top nodes at VCMR +- vdiff/2. An ideal VCVS follows the
* bias block's own V(vcmr) (no load on it); each side reaches its control node through 100 kOhm,
* with 700 fF to ground (the DAC top node's size).
ECM ctlcm 0 vcmr 0 1
VCP ctlp_s ctlcm {{vdiff/2}}
VCN ctlcm ctln_s {{vdiff/2}}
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
XC fire ctlp ctln tap1 tap0 trim4 trim3 trim2 trim1 trim0 vbn vbp pm pap pan valid vdda vddd 0 mikaso_core
XLM pm pmh pmhb vdda vddd 0 ls_up
XLP pap paph paphb vdda vddd 0 ls_up
XLN pan panh panhb vdda vddd 0 ls_up
XLV valid validh validhb vdda vddd 0 ls_up
* each shifted output drives the logic's input: an sg13g2 inverter on VDDD
XIM pmx pmh vddd 0 sg13g2_inv_1
XIP papx paph vddd 0 sg13g2_inv_1
XIN panx panh vddd 0 sg13g2_inv_1
XIV valx validh vddd 0 sg13g2_inv_1
.save v(pmh) v(paph) v(panh) v(validh)
"""


class Bench:
    """Comparisons of one sample in one ngspice session; each answer is simulated once."""

    def __init__(self, c):
        self.c = c
        self.session = Session(deck(c), log=c.dir / "mc_pd.log")
        self.answers = {}
        self.runs = 0

    def compare(self, trim, vdiff_mv):
        """The shifted (PM, PAP, PAN) at the capture, as 0/1, or None in place of each when
        VALID is low or that output is not at a logic level."""
        key = (trim, round(vdiff_mv, 6))
        if key not in self.answers:
            bits = {f"t{i}": (trim >> i) & 1 for i in range(5)}
            self.session.alter(vdiff=vdiff_mv * 1e-3, **bits)
            self.session.run(f"tran 1n {T_END}")
            self.runs += 1
            vd = self.c.vddd
            valid = self.session.measure(f"meas tran rv find v(validh) at={T_CAPTURE}")
            out = []
            for name in OUTPUTS:
                v = self.session.measure(f"meas tran r{name} find v({name}) at={T_CAPTURE}")
                out.append(None if valid < 0.7 * vd or 0.3 * vd < v < 0.7 * vd else int(v > vd / 2))
            self.answers[key] = tuple(out)
        return self.answers[key]

    def answer(self, output, trim, vdiff_mv):
        a = self.compare(trim, vdiff_mv)[OUTPUTS.index(output)]
        if a is None:
            raise Undecided(f"{output} undecided at TRIM = {trim}, vdiff = {vdiff_mv:.4f} mV")
        return a

    def flip_mv(self, output, trim, lo, hi, moves=3):
        """vdiff (mV) at which `output` flips 0 -> 1 as vdiff rises, from the bracket [lo, hi];
        the bracket is checked first and moved by at most `moves` of twice its width."""
        a_lo, a_hi = self.answer(output, trim, lo), self.answer(output, trim, hi)
        for _ in range(moves):
            if (a_lo, a_hi) != (1, 1) and (a_lo, a_hi) != (0, 0):
                break
            width = 2 * (hi - lo)
            if a_lo == 1:                       # the flip lies below lo
                lo, hi, a_hi = lo - width, lo, a_lo
                a_lo = self.answer(output, trim, lo)
            else:                               # the flip lies above hi
                lo, hi, a_lo = hi, hi + width, a_hi
                a_hi = self.answer(output, trim, hi)
        if (a_lo, a_hi) != (0, 1):
            raise Undecided(f"{output} at TRIM = {trim}: no flip 0 -> 1 in [{lo:.1f}, {hi:.1f}] mV "
                            f"(answers {a_lo}, {a_hi})")
        while hi - lo > RESOLUTION:
            mid = (lo + hi) / 2
            if self.answer(output, trim, mid):
                hi = mid
            else:
                lo = mid
        return (lo + hi) / 2


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    c = Corner()
    c.dir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    b = Bench(c)

    off16 = b.flip_mv("pmh", 16, -12.8, 12.8)
    figure("offset_untrimmed_mv", off16)

    def report(step, code, pm):
        print(f"trim step {step}: TRIM = {code}, PM = {pm}", flush=True)

    code = T.search(lambda k: b.compare(k, 0.0)[0], report=report)
    figure("trim_code", code, 0)
    # at trim_code PM answered 1 at vdiff = 0: the flip lies at or below 0, within about a step
    off_trim = b.flip_mv("pmh", code, -3.2, 0.0)
    figure("offset_trimmed_mv", off_trim)
    figure("aux_pos_flip_mv", b.flip_mv("paph", code, 6.4, 32.0))     # near +n.kT/q.ln(5/3)
    figure("aux_neg_flip_mv", b.flip_mv("panh", code, -32.0, -6.4))
    if TRIM_STEP:            # more trim makes line P slower, so the flip rises with the code
        off0 = b.flip_mv("pmh", 0, off16 - 25.6, off16)
        off31 = b.flip_mv("pmh", 31, off16, off16 + 25.6)
        figure("offset_trim0_mv", off0)
        figure("offset_trim31_mv", off31)
        figure("trim_step_mv", (off31 - off0) / 31, 4)
    print(f"mc_pd: {b.runs} comparisons in {time.monotonic() - start:.1f} s, seed {c.seed}", flush=True)


def run():
    try:
        main()
    except (NgspiceError, T.TrimError, Undecided) as err:
        print(f"mc_pd error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run()
