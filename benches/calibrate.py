# ---------------------------------------------------------------------------
# calibrate.py  the model's parameters from transistor runs
# ---------------------------------------------------------------------------
# Each run calibrates its own corner and mismatch sample, with nothing cached or shared.
import concurrent.futures
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import adc_deck as A  # noqa: E402
import mc_pd  # noqa: E402
from corner import Corner, spiceinit  # noqa: E402
from mikaso import converter  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso import model  # noqa: E402
from mikaso.ngspice import NgspiceError, check_batch, run_batch  # noqa: E402

K_BOLTZMANN = 1.380649e-23
TAP = mc_pd.TAP
T_SAMPT = 200e-9          # top reset opens: the sampling instant
T_SAMP = 400e-9           # bottom switches open
SLOT = 500e-9             # each code of the weight sequence is held this long
HOLD = 4e-6               # D = 512 held at the end: the leakage drift
# Input-gain samples at VINP - VINN = +-VDDA/8, converted at their own codes so that the tops sit
# near balance. The steering pair's gate capacitance is not linear: a gain read over a 40 mV swing
# of the tops was 0.45 % high and put the model 2 LSB off at the ends of the DC inputs.
GAIN_CODES = (576, 448)
EDGE = 2e-9


class CalibrationError(RuntimeError):
    """A calibration run failed or gave a figure outside what the circuit can give."""


def weight_codes():
    """(before, after) codes of each bit's step, bit 0 first: near D = 512, each a carry of the code."""
    pairs = [(512 + (1 << i) - 1, 512 + (1 << i)) for i in range(9)]
    return pairs + [(511, 512)]


def code_sequence():
    """Codes of the weight run, each held SLOT, and each bit's slots (before, after, before again).

    Each bit's before code is held a slot longer, so that the jump from the last bit's codes (up to
    257 LSB) has settled before the first read.
    """
    seq, where = [512, 512], []
    for a, b in weight_codes():
        seq += [a, a, b, a]
        where.append((len(seq) - 3, len(seq) - 2, len(seq) - 1))
    return seq + [512], where                    # then D = 512, the trim condition's code, for the hold


def weights_from_steps(steps_p, steps_n):
    """Per-bit weights (s_p, s_n) in V from each half's top-node steps, bit 0 first.

    A carry at bit i sets bit i and clears the bits below, and half N takes ~D.
    """
    if len(steps_p) != 10 or len(steps_n) != 10:
        raise CalibrationError("ten bit steps are needed for each half")
    s_p, s_n = [], []
    for dp, dn in zip(steps_p, steps_n):
        s_p.append(dp + sum(s_p))
        s_n.append(-dn + sum(s_n))
    for name, s in (("P", s_p), ("N", s_n)):
        ratios = [s[i + 1] / s[i] for i in range(9)] if all(x > 0 for x in s) else []
        if not ratios or not all(1.5 < r < 2.5 for r in ratios):
            raise CalibrationError(f"half {name}'s weights are not binary: {['%.4g' % x for x in s]}")
    return s_p, s_n


def dac_deck(c, seq=None):
    """mikaso_analog with FIRE low: the weight sequence, the leakage hold and the input-gain samples.

    With seq, that code sequence alone, each code held SLOT and read as p<j>, n<j>.
    """
    vd = c.vddd
    short = seq is not None
    seq = seq if short else code_sequence()[0]
    t_seq = T_SAMP                               # the sequence starts as the bottom switches open
    t_hold_end = t_seq + len(seq) * SLOT + (0 if short else HOLD)
    t2 = t_hold_end                              # second frame: track again
    t2_sampt, t2_samp = t2 + 400e-9, t2 + 600e-9
    t3 = t2_samp + SLOT                          # third frame
    t3_sampt, t3_samp = t3 + 400e-9, t3 + 600e-9
    events = [(t_seq + j * SLOT, code) for j, code in enumerate(seq)]
    events += [(t2, 512), (t2_samp, GAIN_CODES[0]), (t3, 512), (t3_samp, GAIN_CODES[1])]
    lines = []
    for i in range(10):
        pts = [(0.0, vd if (512 >> i) & 1 else 0.0)]
        for t, code in events:
            level = vd if (code >> i) & 1 else 0.0
            if level != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + EDGE, level)]
        pwl = " ".join(f"{t:.9g} {v:.4g}" for t, v in pts)
        lines.append(f"VD{i} dl{i} 0 PWL({pwl})\nXBD{i} d{i} dl{i} vddd 0 sg13g2_buf_2")
    cm, dv = c.vdd / 2, c.vdd / 16
    # three frames: the shorted input (the weight sequence and the hold), then +VDDA/8 and -VDDA/8,
    # each read the same time after its bottom switches open
    t_stop = t_hold_end if short else t3_samp + SLOT
    t_in2, t_in3 = t2 + 100e-9, t3 + 100e-9
    vip = f"PWL(0 {cm} {t_in2} {cm} {t_in2 + 10e-9} {cm + dv} {t_in3} {cm + dv} {t_in3 + 10e-9} {cm - dv})"
    vin = f"PWL(0 {cm} {t_in2} {cm} {t_in2 + 10e-9} {cm - dv} {t_in3} {cm - dv} {t_in3 + 10e-9} {cm + dv})"

    def pulses(first_fall, second, third):
        return (f"PWL(0 {vd} {first_fall} {vd} {first_fall + EDGE} 0 {t2} 0 {t2 + EDGE} {vd} {second} {vd} "
                f"{second + EDGE} 0 {t3} 0 {t3 + EDGE} {vd} {third} {vd} {third + EDGE} 0)")
    samp, sampt = pulses(T_SAMP, t2_samp, t3_samp), pulses(T_SAMPT, t2_sampt, t3_sampt)
    reads = [t_seq + (j + 1) * SLOT - 5e-9 for j in range(len(seq))]
    meas = []
    for j, t in enumerate(reads):
        meas.append(f"meas tran p{j} find v(xa.topp) at={t:.9g}")
        meas.append(f"meas tran n{j} find v(xa.topn) at={t:.9g}")
    t_h0, t_h1 = reads[-1], t_hold_end - 5e-9
    meas += [] if short else [f"meas tran hp0 find v(xa.topp) at={t_h0:.9g}", f"meas tran hn0 find v(xa.topn) at={t_h0:.9g}",
             f"meas tran hp1 find v(xa.topp) at={t_h1:.9g}", f"meas tran hn1 find v(xa.topn) at={t_h1:.9g}"]
    after = reads[0] - T_SAMP                     # the same time after each frame's bottom switches open
    t_g2, t_g3 = t2_samp + after, t3_samp + after
    meas += [] if short else [f"meas tran gp2 find v(xa.topp) at={t_g2:.9g}", f"meas tran gn2 find v(xa.topn) at={t_g2:.9g}",
             f"meas tran gp3 find v(xa.topp) at={t_g3:.9g}", f"meas tran gn3 find v(xa.topn) at={t_g3:.9g}"]
    meas_text = "\n".join(meas)
    code_lines = "\n".join(lines)
    return f"""* Mikaso calibration: DAC weights, leakage and input gain, corner {c.name}, seed {c.seed}
{A.includes(c)}
{A.OPTIONS}
{A.supplies(c)}
VIP vinp_s 0 {vip}
RIP vinp_s vinp 1k
VIN vinn_s 0 {vin}
RIN vinn_s vinn 1k
{A.static_pins(c, 13, TAP)}
VS samp_l 0 {samp}
VT sampt_l 0 {sampt}
VF fire_l 0 0
XBS samp samp_l vddd 0 sg13g2_buf_2
XBT sampt sampt_l vddd 0 sg13g2_buf_2
XBF fire fire_l vddd 0 sg13g2_buf_2
{code_lines}
{A.dut()}
.save v(xa.topp) v(xa.topn)
.control
set num_threads=1
tran 1n {t_stop:.9g} 0 20n
{meas_text}
.endc
.end
"""


# The schematic steer and vcdl_stage cells, because the extracted core has no separate steering
# cell to drive. The detectors' own noise is not counted.
NOISE_DECK = """* Mikaso calibration: noise of the steering stage and one stage of each line (an estimate), corner {name}, seed {seed}
.include {header}
.include {netlist}
.include {root}/cells/steer.sp
.include {root}/cells/vcdl_stage.sp
.options method=gear reltol=1e-4
VDDA vdda 0 {vdd}
IB vdda vbn 100n
RB vdda vbn 100meg
XB vbn vcmr vdda 0 bias
* the control difference: TOPN - TOPP at the line pair's input, split about VCMR
VCTL vc 0 DC 0 AC 1
ECP ctlp vcmr vc 0 0.5
ECN ctln vcmr vc 0 -0.5
XS ctlp ctln vbn vbpp vbpn vdda 0 steer
* one stage of each line while it races: FIRE and the input high, the starved output held at the
* detectors' threshold VDDA/2 by a sense source (0 V in series with the level)
VFIRE fire 0 {vddd}
VINL inl 0 {vdd}
XST inl inl outp outn fire vbpp vbpn vdda 0 vcdl_stage
VLP lp 0 {half}
VLN ln 0 {half}
VSP outp lp 0
VSN outn ln 0
* the output: line P's charging current minus line N's, in V per A
HP hp 0 VSP 1
HD hd hp VSN -1
* the unit capacitor of the DAC at this corner
VCU cu 0 DC 0 AC 1
XCU cu 0 cap_cmim w=3.7u l=3.7u
.control
set num_threads=1
ac lin 1 1meg 1meg
let cu_f = abs(imag(i(vcu))) / (2 * pi * 1e6)
print cu_f
noise v(hd) VCTL dec 20 100 1e9
setplot noise1
wrdata {out} inoise_spectrum
.endc
.end
"""


def run_ngspice(folder, name, text):
    """Write the deck folder/name.sp and run it (mikaso.ngspice.run_batch); returns its log's lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    status, log, _ = run_batch(folder, f"{name}.sp")
    check_batch(folder, f"{name}.sp", status, log)
    return log.splitlines()


def read_values(lines, names):
    """{name: value} of 'name = value' lines of an ngspice log; a missing one raises."""
    out = {}
    for line in lines:
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                out[parts[0].lower()] = float(parts[2])
            except ValueError:
                raise CalibrationError(f"unparsed value line {line!r}") from None
    missing = [n for n in names if n not in out]
    if missing:
        raise CalibrationError(f"values missing: {missing[:6]}")
    return out


def dac(c):
    """The DAC run: (g_p, g_n, s_p, s_n, droop_mv_per_us)."""
    seq, where = code_sequence()
    names = [f"{h}{j}" for j in range(len(seq)) for h in "pn"]
    names += ["hp0", "hn0", "hp1", "hn1", "gp2", "gn2", "gp3", "gn3"]
    v = read_values(run_ngspice(c.dir / "cal_dac", "dac", dac_deck(c)), names)
    # Each step is read up and back down, so a linear drift of the tops drops out. Read one way only,
    # right after the last bit's jump, the mid-scale transition came 0.6 LSB early.
    steps_p = [v[f"p{b}"] - (v[f"p{a}"] + v[f"p{a2}"]) / 2 for a, b, a2 in where]
    steps_n = [v[f"n{b}"] - (v[f"n{a}"] + v[f"n{a2}"]) / 2 for a, b, a2 in where]
    s_p, s_n = weights_from_steps(steps_p, steps_n)

    # input gains from the difference of the two samples, so the tops' common-mode shift drops out
    def top_p(code):                             # half P's top above its level at D = 0
        return sum(s for i, s in enumerate(s_p) if (code >> i) & 1)

    def top_n(code):                             # half N takes ~D
        return sum(s for i, s in enumerate(s_n) if not (code >> i) & 1)

    d2, d3 = GAIN_CODES
    step = c.vdd / 8                             # each half's input moves by VDDA/8 between the two
    g_p = -((v["gp2"] - top_p(d2)) - (v["gp3"] - top_p(d3))) / step
    g_n = ((v["gn2"] - top_n(d2)) - (v["gn3"] - top_n(d3))) / step
    for name, g in (("g_p", g_p), ("g_n", g_n)):
        if not 0.5 < g < 1.0:
            raise CalibrationError(f"{name} = {g:.4g} is outside 0.5 .. 1 (a swapped sign or a broken run)")

    droop = 1e3 * ((v["hn1"] - v["hp1"]) - (v["hn0"] - v["hp0"])) / (HOLD * 1e6)
    return g_p, g_n, s_p, s_n, droop


def noise(c, t_cm_ns):
    """(input-referred rms of one comparison in mV, unit capacitor in F) from the noise deck."""
    folder = c.dir / "cal_noise"
    text = NOISE_DECK.format(name=c.name, seed=c.seed, header=c.header, netlist=c.netlist, root=ROOT,
                             vdd=c.vdd, vddd=c.vddd, half=c.vdd / 2, out="inoise.txt")
    lines = run_ngspice(folder, "noise", text)
    cu = read_values(lines, ["cu_f"])["cu_f"]
    data = np.loadtxt(folder / "inoise.txt")
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise CalibrationError(f"{folder}/inoise.txt holds no noise spectrum")
    f, density = data[:, 0], data[:, 1]            # V/sqrt(Hz) at the control input
    if not np.all(np.isfinite(density)) or density.min() <= 0:
        raise CalibrationError("the input-referred noise density is not positive and finite")

    # A race integrates the current for the common-mode delay T, which weights the density by
    # |sinc(pi f T)|^2. The five starved stages of a line, each T/5, add to the same as one over T.
    t = t_cm_ns * 1e-9
    weight = np.sinc(f * t) ** 2                   # numpy's sinc(x) = sin(pi x)/(pi x)
    y = density ** 2 * weight
    var = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))
    return 1e3 * math.sqrt(var), cu


def lines(c, code=None):
    """The mc_pd comparison bench on the extracted core: the trim and the flips. Returns
    (off_trim_mv, aux_pos_mv, aux_neg_mv, gain_ns_per_mv, t_cm_ns, valid_ns, trim_code)."""
    b = mc_pd.Bench(c, log="cal_lines.log")
    k = converter.k(c.name)
    ideal = -k * converter.lsb_mv(c.vdd) / 2       # the product's trim condition (R3)
    if code is None:
        code, flip = mc_pd.trim(b, ideal, name="cal_offset_trimmed_mv")
    else:
        flip = b.flip_mv("pmh", code, ideal, ideal - 1.0)
    pos = b.flip_mv("paph", code, ideal, flip + 20.0) - flip
    neg = b.flip_mv("panh", code, ideal, flip - 20.0) - flip
    lo, hi = flip - 1.0, flip + 1.0
    gain = (b.skew("pmh", code, hi) - b.skew("pmh", code, lo)) / (hi - lo)
    if not gain > 0:
        raise CalibrationError(f"the skew does not grow with the input (gain {gain:.4g} ns/mV)")
    b.compare(code, flip + 0.013)                  # a fresh run at the flip: its common-mode delay
    t_cm = 1e9 * (b.session.measure(f"meas tran tcm when v(xc.outp)={c.vdd / 2} rise=1 td={mc_pd.T_FIRE}")
                  - mc_pd.T_FIRE)
    # the main detector's own VALID at the logic, 1 mV from the flip: the model's answer time
    b.compare(code, flip + 1.013)
    valid_ns = 1e9 * (b.session.measure(f"meas tran tvm when v(validmh)={c.vddd / 2} rise=1 td={mc_pd.T_FIRE}")
                      - mc_pd.T_FIRE)
    if not 0 < valid_ns < 1e9 * (mc_pd.T_CAPTURE - mc_pd.T_FIRE):
        raise CalibrationError(f"the main detector's VALID rose {valid_ns:.4g} ns after FIRE, outside the window")
    return flip - ideal, pos, neg, gain, t_cm, valid_ns, code


def calibrate(c, out=None, code=None):
    """All runs of one corner and sample; writes the parameter file and returns the parameters."""
    spiceinit(c)
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        dac_job = pool.submit(dac, c)               # its own ngspice process, beside the session
        off, pos, neg, gain, t_cm, valid_ns, code = lines(c, code)
        g_p, g_n, s_p, s_n, droop = dac_job.result()
    rms, cu = noise(c, t_cm)

    # kT/C of the two top nodes, reset and shorted together
    g = (g_p + g_n) / 2
    c_top = 32 * cu / g
    ktc = 1e3 * math.sqrt(2 * K_BOLTZMANN * (c.temp + 273.15) / c_top)

    params = {"vdda": c.vdd, "g_p": g_p, "g_n": g_n}
    params.update({f"s_p{i}": s for i, s in enumerate(s_p)})
    params.update({f"s_n{i}": s for i, s in enumerate(s_n)})
    params.update(off_trim_mv=off, aux_pos_mv=pos, aux_neg_mv=neg, gain_ns_per_mv=gain,
                  noise_mv=rms, ktc_mv=ktc, droop_mv_per_us=droop, valid_ns=valid_ns)
    path = Path(out or c.dir / "params.txt")
    model.write_params(params, path, header="\n".join([
        f"Mikaso model parameters: corner {c.name}, seed {c.seed or 'none (no mismatch)'}, from the",
        "transistor runs of benches/calibrate.py (generated; the noise is an estimate from .noise)",
        f"trim code {code}, common-mode line delay {t_cm:.2f} ns, unit capacitor {cu * 1e15:.3f} fF,"
        f" top node {c_top * 1e15:.1f} fF"]))
    for k_, v in params.items():
        print(f"cal_{k_} = {v:.6g}", flush=True)
    print(f"cal_t_cm_ns = {t_cm:.3f}", flush=True)
    print(f"calibration: {time.monotonic() - start:.0f} s, parameters in {path}", flush=True)
    return params


# the failures of a calibration run, for the benches that run one
ERRORS = (CalibrationError, NgspiceError, T.TrimError, mc_pd.Undecided)


def main():
    # A die already trimmed (the adc bench's own search) passes its code, so the model and the
    # transistors it is compared with carry the same trim.
    args = sys.argv[1:]
    if len(args) > 1 or (args and not (args[0].isdigit() and 0 <= int(args[0]) <= T.TOP)):
        sys.exit(f"usage: calibrate.py [TRIM_CODE 0..{T.TOP}], not {' '.join(args)}")
    try:
        calibrate(Corner(), code=int(args[0]) if args else None)
    except ERRORS as err:
        print(f"calibration error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
