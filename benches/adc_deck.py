# ---------------------------------------------------------------------------
# adc_deck.py  deck text of the whole-converter benches
# ---------------------------------------------------------------------------
from corner import ROOT, STDCELLS, Corner  # noqa: F401  (Corner: the benches take it from here)
PARENTS = ["dac_half", "mikaso_analog"]   # cells above the leaf cells that signoff supplies

# ---- timing ----
T_CLK = 1 / 1.2e6           # 833.3 ns
FRAME = 12 * T_CLK
T_RST = 50e-9               # reset released; two start-up clock pulses pass the synchroniser
T_WAKE = (100e-9, 250e-9)   # those pulses' rising edges; the first regular edge (T_CLK/2) starts frame 1
T_FRAME1 = T_CLK / 2
T_FRAME2 = T_FRAME1 + FRAME
T_END = T_FRAME2 + FRAME    # end of a two-frame (history) run
T_END1 = T_FRAME2           # end of a one-frame run: the frame that converts is frame 1
# Every run goes on a quarter cycle past its frame, because a comparison in the last cycle is
# captured, and DONE rises, at the next frame's first edge.
T_AFTER = 0.25 * T_CLK
IBIAS = "100n"              # the bias pin's current; a development run may lower it
T_SWITCH = T_FRAME2 - 0.4 * T_CLK   # history run: the input steps in cycle 11 of frame 1

# ---- solver ----
# Sparse 1.3, not KLU: with KLU the comparison deck of one core extraction failed its operating
# point ('timestep too small' at the first point), and KLU saved only a few per cent of a run.
OPTIONS = ".options method=gear reltol=1e-4"
# Without a largest step ngspice caps every step at tstep (1 ns), where a third of a frame's steps
# sat through the idle parts of each cycle. The races and edges are set by the truncation-error
# control and the logic's events, not by the cap (design review R8).
TMAX = 10e-9
# Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, so xtrtol keeps
# the 7 that the trim's comparisons use.
XTRTOL = 7


def includes(c):
    lines = [f".include {c.header}", f".include {c.netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'cells' / (name + '.sp')}" for name in PARENTS]
    return "\n".join(lines)


def ideal_code(frac):
    """Ideal code of a differential input of frac * 2 * VDDA."""
    import math
    return min(1023, max(0, math.floor(512 + 1024 * frac)))


# ---- supplies and pins ----
# VDDA is the DAC's reference (design review R7), so it comes through a wearable's supply path
# rather than from an ideal source at the pin. VMA, 0 V at the pin, reads the macro's own current.
#   RREG           1 Ohm     low-quiescent LDO, closed loop, inside its bandwidth of some 100 kHz
#   CREG           1 uF      X5R output capacitor, 10 mOhm ESR and 0.5 nH ESL
#   LBOND, RBOND   3 nH      board trace, package lead and about 2 mm of 25 um gold bond wire
#                  0.3 Ohm
#   CPAD           1 pF      ESD clamp and pad metal
#   RROUTE         1 Ohm     pad to pin, some 500 um of top metal and the macro's VDDA ring
SUPPLY_NETWORK = """VREG vreg_s 0 {vdd}
RREG vreg_s vreg 1
CREG vreg creg_r 1u
RREGE creg_r creg_l 10m
LREGE creg_l 0 0.5n
LBOND vreg vbond 3n
RBOND vbond vpad 0.3
CPAD vpad 0 1p
RROUTE vpad vpin 1
VMA vpin vdda 0
"""


def supplies(c, ideal_vdda=False, ibias=IBIAS):
    """The four supplies and the IBIAS source; ideal_vdda puts an ideal source at the VDDA pin."""
    vdda = (f"VREG vreg_s 0 {c.vdd}\nRREG vreg_s vpin 1m\nVMA vpin vdda 0\n" if ideal_vdda
            else SUPPLY_NETWORK.format(vdd=c.vdd))
    return f"""{vdda}VDDDAC vdddac 0 {c.vddd}
VDDLS vddls 0 {c.vddd}
VDDD vddd 0 {c.vddd}
* IBIAS: {ibias}A from the bench's current source, with 100 MOhm output resistance and 1 pF output
* and pin capacitance, drawn from VDDA
IB vdda ibias {ibias}
RB vdda ibias 100meg
CB ibias 0 1p
"""


def static_pins(c, trim, tap, as_params=False):
    """TRIM and TAP pins at VDDD level through 1 kOhm, as .params t4..t0 when a search alters them."""
    out = []
    for i in range(5):
        bit = (trim >> i) & 1
        if as_params:
            out.append(f".param t{i}={bit}")
            out.append(f"VTR{i} trim{i}_s 0 {{t{i}*{c.vddd}}}")
        else:
            out.append(f"VTR{i} trim{i}_s 0 {bit * c.vddd}")
        out.append(f"RTR{i} trim{i}_s trim{i} 1k")
    for i in range(2):
        out.append(f"VTP{i} tap{i}_s 0 {((tap >> i) & 1) * c.vddd}")
        out.append(f"RTP{i} tap{i}_s tap{i} 1k")
    return "\n".join(out)


def dut():
    d = " ".join(f"d{i}" for i in range(9, -1, -1))
    trim = " ".join(f"trim{i}" for i in range(4, -1, -1))
    return (f"XA vinp vinn {d} samp sampt fire {trim} tap1 tap0 ibias pmh paph panh validh validmh "
            f"vdda vdddac vddls vddd 0 mikaso_analog\n"
            "* the logic's inputs: each up-shifter drives an sg13g2 inverter on VDDD\n"
            "XLI0 pmx pmh vddd 0 sg13g2_inv_1\nXLI1 papx paph vddd 0 sg13g2_inv_1\n"
            "XLI2 panx panh vddd 0 sg13g2_inv_1\nXLI3 valx validh vddd 0 sg13g2_inv_1\n"
            "XLI4 valmx validmh vddd 0 sg13g2_inv_1\n")


def inputs(c, f_prev, f_now, t_switch=None):
    """VINP, VINN around VDDA/2 from ideal sources through 1 kOhm; a step at t_switch, or DC."""
    def pair(f):
        return c.vdd / 2 + f * c.vdd, c.vdd / 2 - f * c.vdd
    (p0, n0), (p1, n1) = pair(f_prev), pair(f_now)
    if t_switch is None:
        return f"VIP vinp_s 0 {p1}\nRIP vinp_s vinp 1k\nVIN vinn_s 0 {n1}\nRIN vinn_s vinn 1k\n"
    t1 = t_switch + 10e-9
    return (f"VIP vinp_s 0 PWL(0 {p0} {t_switch} {p0} {t1} {p1})\nRIP vinp_s vinp 1k\n"
            f"VIN vinn_s 0 PWL(0 {n0} {t_switch} {n0} {t1} {n1})\nRIN vinn_s vinn 1k\n")


def clock_and_reset(c):
    """The 1.2 MHz bench clock and the reset pulse, each through an sg13g2 buffer on VDDD.

    Reset falls at once, because Verilator starts every register at 0, and D = 0 with SAMP low
    would take a top node 0.3 V below VSS at a full-scale input if it lasted. Two start-up pulses
    (T_WAKE) pass the reset synchroniser, so frame 1 still starts at the first regular edge.
    """
    vd = c.vddd
    wake = " ".join(f"{t - 1e-9:.4g} 0 {t + 1e-9:.4g} {vd} {t + 49e-9:.4g} {vd} {t + 51e-9:.4g} 0" for t in T_WAKE)
    return f"""VCLK clk_s clk_w PULSE(0 {vd} {T_CLK / 2 - 1e-9} 2n 2n {T_CLK / 2 - 2e-9} {T_CLK})
VCLKW clk_w 0 PWL(0 0 {wake})
XBC clk clk_s vddd 0 sg13g2_buf_2
VRST rst_s 0 PWL(0 {vd} 10p {vd} 20p 0 {T_RST} 0 {T_RST + 2e-9} {vd})
XBR rst rst_s vddd 0 sg13g2_buf_2
"""


def logic_buffers():
    """The logic's outputs drive the analog through sg13g2 buffers on VDDD."""
    return ("XBS samp samp_l vddd 0 sg13g2_buf_2\nXBT sampt sampt_l vddd 0 sg13g2_buf_2\n"
            "XBF fire fire_l vddd 0 sg13g2_buf_2\n"
            + "\n".join(f"XBD{i} d{i} dl{i} vddd 0 sg13g2_buf_2" for i in range(10)) + "\n")


# ---- decks ----
# A conversion starts from the analog's operating point at the tracking state, every node set by
# .ic, instead of from a settling frame (design review R8).
def settle_deck(c, f, trim, tap, ideal_vdda=False, ibias=IBIAS):
    """The analog alone at the tracking state, input f, its operating point written to settle.raw.

    noopiter: the latches and the shifters' cross-coupled pairs stall the plain Newton solve.
    """
    vd = c.vddd
    d = "\n".join(f"VD{i} dl{i} 0 {vd if i == 9 else 0}" for i in range(10))
    return f"""* Mikaso adc bench: settled tracking state, input {f} of 2*VDDA, TRIM {trim}, TAP {tap}, corner {c.name}
{includes(c)}
{OPTIONS} noopiter
{supplies(c, ideal_vdda, ibias)}
{inputs(c, f, f)}
{static_pins(c, trim, tap)}
{clock_and_reset(c)}
VS samp_l 0 {vd}
VT sampt_l 0 {vd}
VF fire_l 0 0
{d}
{logic_buffers()}
{dut()}
.control
set num_threads=1
op
set filetype=ascii
write settle.raw
.endc
.end
"""


def read_operating_point(text):
    """{node: volts} of an ASCII raw file of one operating point. Anything else fails."""
    lines = text.splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as err:
        raise ValueError(f"not an ASCII raw file of an operating point ({err})") from None
    if npts != 1:
        raise ValueError(f"{npts} points, not one operating point")
    names = []
    for line in lines[iv + 1:iv + 1 + nvar]:
        parts = line.split()
        if len(parts) != 3:
            raise ValueError(f"unparsed variable line {line!r}")
        names.append((parts[1], parts[2]))
    values = [float(x.split()[-1]) for x in lines[ival + 1:ival + 1 + nvar]]
    if len(values) != nvar:
        raise ValueError(f"{len(values)} values for {nvar} variables")
    out = {}
    for (name, kind), value in zip(names, values):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            out[name[2:-1]] = value
    if not out:
        raise ValueError("no node voltage in the file")
    return out


def ic_lines(op):
    """.ic lines that set every node of an operating point, eight a line."""
    items = [f"v({n})={v:.9g}" for n, v in sorted(op.items())]
    return "\n".join(".ic " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def conversion_deck(c, so_path, f_prev, f_now, trim, tap, ic, frames=1, ideal_vdda=False, tmax=TMAX,
                    ibias=IBIAS):
    """The whole converter with the logic in d_cosim, one frame or two (the history case)."""
    vd = c.vddd
    d_out = " ".join(f"dd{i}" for i in range(9, -1, -1))
    d_ana = " ".join(f"dl{i}" for i in range(9, -1, -1))
    c_out = " ".join(f"dc{i}" for i in range(9, -1, -1))
    c_ana = " ".join(f"cb{i}" for i in range(9, -1, -1))
    if frames == 1:
        vin, t_stop = inputs(c, f_now, f_now), T_END1 + T_AFTER
    elif frames == 2:
        vin, t_stop = inputs(c, f_prev, f_now, T_SWITCH), T_END + T_AFTER
    else:
        raise ValueError(f"a conversion run has one or two frames, not {frames}")
    step = f"1n {t_stop}" + (f" 0 {tmax}" if tmax else "")
    return f"""* Mikaso adc bench: {frames} frame(s), input {f_prev} then {f_now} of 2*VDDA, TRIM {trim}, TAP {tap}, corner {c.name}
{includes(c)}
{OPTIONS}
{supplies(c, ideal_vdda, ibias)}
{vin}
{static_pins(c, trim, tap)}
{clock_and_reset(c)}
* bridges: set edges, thresholds at 30 % and 70 % of VDDD
.model a2d adc_bridge(in_low={0.3 * vd} in_high={0.7 * vd} rise_delay=50p fall_delay=50p)
.model d2a dac_bridge(out_low=0 out_high={vd} out_undef={vd / 2} t_rise=100p t_fall=100p)
.model sar d_cosim simulation="{so_path}"
ABI [clk rst pmx papx panx valx valmx tap1 tap0] [dclk drst npm npap npan nval nvalm dt1 dt0] a2d
ADUT [dclk drst ~npm ~npap ~npan ~nval ~nvalm dt1 dt0] [dsamp dsampt dfire {d_out} ddone dflag {c_out} dn3 dn2 dn1 dn0 di2 di1 di0] sar
ABO [dsamp dsampt dfire {d_out}] [samp_l sampt_l fire_l {d_ana}] d2a
{logic_buffers()}
* probes of the logic's results (read by the bench only)
ABP [ddone dflag {c_out} dn3 dn2 dn1 dn0 di2 di1 di0] [done flag {c_ana} n3 n2 n1 n0 i2 i1 i0] d2a
{dut()}
* the settled state (the analog's operating point at the tracking state)
{ic}
.save v(clk) v(fire) v(validh) v(validmh) v(done) v(flag) v({') v('.join(c_ana.split())}) v(n3) v(n2) v(n1) v(n0) v(i2) v(i1) v(i0)
.save v(xa.topp) v(xa.topn) v(xa.splitp) v(xa.splitn) v(vdda) i(vma) i(vdddac) i(vddls)
.save {" ".join(f"v(d{i})" for i in range(9, -1, -1))}
.tran {step} uic
.end
"""


def compare_deck(c, trim, tap, f_in=0.0):
    """One comparison at D = 512, the logic's outputs as PWL sources on the same buffers."""
    vd = c.vddd
    t_sampt = T_SAMPT_C          # top reset opens: the sampling instant
    t_samp = T_SAMP_C            # bottom switches open, D = 512 applied
    t_fire = T_FIRE_C            # the falling edge, the DAC settled (417 ns as in the frame)
    d = "\n".join(f"VD{i} dl{i} 0 {vd if i == 9 else 0}\nXBD{i} d{i} dl{i} vddd 0 sg13g2_buf_2" for i in range(10))
    e = 2e-9
    return f"""* Mikaso one comparison at D = 512, corner {c.name}
{includes(c)}
{OPTIONS}
{supplies(c)}
.param vin_off=0
VIP vinp_s 0 {{{c.vdd / 2 + f_in * c.vdd} + vin_off/2}}
RIP vinp_s vinp 1k
VIN vinn_s 0 {{{c.vdd / 2 - f_in * c.vdd} - vin_off/2}}
RIN vinn_s vinn 1k
{static_pins(c, trim, tap, as_params=True)}
VS samp_l 0 PWL(0 {vd} {t_samp} {vd} {t_samp + e} 0)
VT sampt_l 0 PWL(0 {vd} {t_sampt} {vd} {t_sampt + e} 0)
VF fire_l 0 PWL(0 0 {t_fire} 0 {t_fire + e} {vd})
XBS samp samp_l vddd 0 sg13g2_buf_2
XBT sampt sampt_l vddd 0 sg13g2_buf_2
XBF fire fire_l vddd 0 sg13g2_buf_2
{d}
{dut()}
.save v(pmh) v(paph) v(panh) v(validh) v(fire) v(xa.xc.outp) v(xa.xc.outn) v(xa.topp) v(xa.topn)
"""


# compare_deck timing, tracking shortened for a DC input
T_SAMPT_C = 200e-9
T_SAMP_C = 400e-9
T_FIRE_C = T_SAMP_C + T_CLK / 2
T_CAPTURE = T_FIRE_C + T_CLK / 2
