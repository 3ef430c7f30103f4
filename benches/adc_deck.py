"""Deck text for the whole-converter benches (adc, the trim search), at one corner and sample.

Everything here is bench: sources with real edges and impedances, the kit's sg13g2 stdcells as the
logic's drivers and loads, and the XSPICE bridges that meet only those stdcells.
"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PARENTS = ["dac_half", "vcdl", "mikaso_core", "mikaso_analog"]   # cells above the leaf cells signoff supplies

T_CLK = 1 / 1.2e6           # 833.3 ns
FRAME = 12 * T_CLK
T_RST = 300e-9              # reset released; the first rising edge (T_CLK/2) starts frame 1
T_FRAME1 = T_CLK / 2
T_FRAME2 = T_FRAME1 + FRAME
T_END = T_FRAME2 + FRAME
T_SWITCH = T_FRAME2 - 0.4 * T_CLK   # the input steps to "this" input in cycle 11 of frame 1


class Corner:
    """The corner as signoff gives it in the environment of a command bench."""

    def __init__(self, env=os.environ):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vddd = float(env["SIGNOFF_VDDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist, STDCELLS):
            if not path.is_file():
                raise SystemExit(f"missing file {path}")


def includes(c):
    lines = [f".include {c.header}", f".include {c.netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'cells' / (name + '.sp')}" for name in PARENTS]
    return "\n".join(lines)


def ideal_code(frac):
    """Ideal code of a differential input of frac * 2 * VDDA (architecture section 1)."""
    import math
    return min(1023, max(0, math.floor(512 + 1024 * frac)))


def supplies(c):
    return f"""VDDA vdda 0 {c.vdd}
VDDDAC vdddac 0 {c.vddd}
VDDLS vddls 0 {c.vddd}
VDDD vddd 0 {c.vddd}
* IBIAS: 100 nA from the bench's current source, with 100 MOhm output resistance and 1 pF output
* and pin capacitance, drawn from VDDA
IB vdda ibias 100n
RB vdda ibias 100meg
CB ibias 0 1p
"""


def static_pins(c, trim, tap, as_params=False):
    """TRIM and TAP pins at VDDD level through 1 kOhm; as .params t4..t0 when a search alters them."""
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
    return (f"XA vinp vinn {d} samp sampt fire {trim} tap1 tap0 ibias pmh paph panh validh "
            f"vdda vdddac vddls vddd 0 mikaso_analog\n"
            "* the logic's inputs: each up-shifter drives an sg13g2 inverter on VDDD\n"
            "XLI0 pmx pmh vddd 0 sg13g2_inv_1\nXLI1 papx paph vddd 0 sg13g2_inv_1\n"
            "XLI2 panx panh vddd 0 sg13g2_inv_1\nXLI3 valx validh vddd 0 sg13g2_inv_1\n")


def inputs(c, f_prev, f_now, t_switch):
    """VINP, VINN around VDDA/2 from ideal sources through 1 kOhm; a step at t_switch."""
    def pair(f):
        return c.vdd / 2 + f * c.vdd, c.vdd / 2 - f * c.vdd
    (p0, n0), (p1, n1) = pair(f_prev), pair(f_now)
    t1 = t_switch + 10e-9
    return (f"VIP vinp_s 0 PWL(0 {p0} {t_switch} {p0} {t1} {p1})\nRIP vinp_s vinp 1k\n"
            f"VIN vinn_s 0 PWL(0 {n0} {t_switch} {n0} {t1} {n1})\nRIN vinn_s vinn 1k\n")


def conversion_deck(c, so_path, f_prev, f_now, trim, tap):
    """Two frames of the whole converter with the logic co-simulated through d_cosim."""
    vd = c.vddd
    d_out = " ".join(f"dd{i}" for i in range(9, -1, -1))
    d_ana = " ".join(f"dl{i}" for i in range(9, -1, -1))
    c_out = " ".join(f"dc{i}" for i in range(9, -1, -1))
    c_ana = " ".join(f"cb{i}" for i in range(9, -1, -1))
    bufs = "\n".join(f"XBD{i} d{i} dl{i} vddd 0 sg13g2_buf_2" for i in range(10))
    return f"""* Mikaso adc bench: input {f_prev} then {f_now} of 2*VDDA, TRIM {trim}, TAP {tap}, corner {c.name}
{includes(c)}
.options method=gear reltol=1e-4
{supplies(c)}
{inputs(c, f_prev, f_now, T_SWITCH)}
{static_pins(c, trim, tap)}
* 1.2 MHz bench clock with 2 ns edges and a reset pulse, each through an sg13g2 buffer on VDDD
VCLK clk_s 0 PULSE(0 {vd} {T_CLK / 2 - 1e-9} 2n 2n {T_CLK / 2 - 2e-9} {T_CLK})
XBC clk clk_s vddd 0 sg13g2_buf_2
VRST rst_s 0 PWL(0 {vd} 50n {vd} 52n 0 {T_RST} 0 {T_RST + 2e-9} {vd})
XBR rst rst_s vddd 0 sg13g2_buf_2
* bridges: set edges, thresholds at 30 % and 70 % of VDDD
.model a2d adc_bridge(in_low={0.3 * vd} in_high={0.7 * vd} rise_delay=50p fall_delay=50p)
.model d2a dac_bridge(out_low=0 out_high={vd} out_undef={vd / 2} t_rise=100p t_fall=100p)
.model sar d_cosim simulation="{so_path}"
ABI [clk rst pmx papx panx valx tap1 tap0] [dclk drst npm npap npan nval dt1 dt0] a2d
ADUT [dclk drst ~npm ~npap ~npan ~nval dt1 dt0] [dsamp dsampt dfire {d_out} ddone {c_out} dn3 dn2 dn1 dn0 di2 di1 di0] sar
ABO [dsamp dsampt dfire {d_out}] [samp_l sampt_l fire_l {d_ana}] d2a
* the logic's outputs drive the analog through sg13g2 buffers on VDDD
XBS samp samp_l vddd 0 sg13g2_buf_2
XBT sampt sampt_l vddd 0 sg13g2_buf_2
XBF fire fire_l vddd 0 sg13g2_buf_2
{bufs}
* probes of the logic's results (read by the bench only)
ABP [ddone {c_out} dn3 dn2 dn1 dn0 di2 di1 di0] [done {c_ana} n3 n2 n1 n0 i2 i1 i0] d2a
{dut()}
.save v(clk) v(fire) v(validh) v(pmh) v(paph) v(panh) v(done) v({') v('.join(c_ana.split())}) v(n3) v(n2) v(n1) v(n0) v(i2) v(i1) v(i0)
.save v(xa.topp) v(xa.topn) v(xa.splitp) v(xa.splitn) i(vdda) i(vdddac) i(vddls) v(vinp) v(vinn)
.tran 1n {T_END - 0.05 * T_CLK} uic
.end
"""


def compare_deck(c, trim, tap, f_in=0.0):
    """One comparison at D = 512 with the input shorted (or at f_in), for the trim and offset searches.
    The logic's outputs are replaced by PWL sources through the same sg13g2 buffers."""
    vd = c.vddd
    t_sampt = T_SAMPT_C          # top reset opens: the sampling instant
    t_samp = T_SAMP_C            # bottom switches open, D = 512 applied
    t_fire = T_FIRE_C            # the falling edge, the DAC settled (417 ns as in the frame)
    d = "\n".join(f"VD{i} dl{i} 0 {vd if i == 9 else 0}\nXBD{i} d{i} dl{i} vddd 0 sg13g2_buf_2" for i in range(10))
    e = 2e-9
    return f"""* Mikaso one comparison at D = 512, corner {c.name}
{includes(c)}
.options method=gear reltol=1e-4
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
.save v(pmh) v(paph) v(panh) v(validh) v(fire) v(xa.xc.outp) v(xa.xc.outn)
"""


# compare_deck's timing: a shortened tracking phase (the sampled input is a DC level here), then
# the frame's own 417 ns of DAC settling before FIRE and 417 ns from FIRE to the capture.
T_SAMPT_C = 200e-9
T_SAMP_C = 400e-9
T_FIRE_C = T_SAMP_C + T_CLK / 2
T_CAPTURE = T_FIRE_C + T_CLK / 2
