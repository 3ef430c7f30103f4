# -----------------------------------------------------------------------------
# mikaso_core.py  layout of the core from the kit's PCells
# -----------------------------------------------------------------------------
import os
import sys
from collections import defaultdict

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCell library SG13_dev

# ---- schematic values the floorplan tolerates ----
W_SOURCE = 16.0        # um, vcdl_stage's starving sources XMSp/XMSn; 12-22 um fit unchanged
TRIM_STAGES = (2, 4)   # stages that carry a trim_cap; any two not neighbours fit
TRIM_UNIT = 1.145      # um, trim_cap's unit MIM: 1.14 um squares fall under MIM.f (1.3 um2)

# ---- floorplan ----
NG_SOURCE = 4                            # fingers of XMS
ROOM_SOURCE = 22.0                       # um, XMS width the PMOS row is sized for
STAGE_W = 14.0                           # stage pitch, so a trim array fits over any stage
YN, YP = 2.3, 6.6                        # bottoms of the NMOS and PMOS actives, line P
VSS_Y, VDDA_Y = 3.8, 5.8                 # supply tracks of the middle channel
G0 = YP + ROOM_SOURCE / NG_SOURCE + 0.8  # stages' PMOS gate channel
VBP_Y = G0 + 1.0                         # the line's bias track
# Metal4 lines from each stage's output to its mux column: a later stage's runs lower, so no riser
# crosses a line, and none runs beside the mux's tap or full node.
TAP_Y = {1: 9.65, 2: 9.05, 3: 8.45, 4: 7.85, 5: 7.25}
OUT_Y, TAPO_Y = 9.4, 8.4                 # Metal4 from the muxes' FULLO and TAPO to the detectors
TRIM_Y = 13.0                            # trim cells' origin, beyond the gate channel

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
L = {name: ly.layer(*ld) for name, ld in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nw": (31, 0), "mim": (36, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}.items()}
PIN = {"m2": (10, 2, 25), "m3": (30, 2, 25), "m4": (50, 2, 25)}  # pin and text purposes the kit's decks read


# ---- drawing primitives ----

def nm(v):
    return int(round(v * 200)) * 5  # um to nm, on the 5 nm grid


def rect(c, layer, x0, y0, x1, y1):
    c.shapes(L[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def via(c, k, x, y):
    rect(c, f"v{k}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)  # Via k joins Metal k and k+1


def vwire(c, k, x, y0, y1, w=0.22):
    """Vertical Metal k wire through two via centres, 0.66 um at least."""
    lo, hi = min(y0, y1) - 0.15, max(y0, y1) + 0.15
    if hi - lo < 0.66:
        lo, hi = (lo + hi) / 2 - 0.33, (lo + hi) / 2 + 0.33
    rect(c, f"m{k}", x - w / 2, lo, x + w / 2, hi)


def hwire(c, k, y, x0, x1, w=0.24):
    lo, hi = min(x0, x1) - 0.15, max(x0, x1) + 0.15
    if hi - lo < 0.62:
        lo, hi = (lo + hi) / 2 - 0.31, (lo + hi) / 2 + 0.31
    rect(c, f"m{k}", lo, y - w / 2, hi, y + w / 2)


def pad(c, k, x, y, s=0.4):
    rect(c, f"m{k}", x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def stack(c, x, y, k0, k1):
    """Vias from Metal k0 up to Metal k1 at one point, with pads on the metals between."""
    for k in range(k0, k1):
        via(c, k, x, y)
        if k > k0:
            pad(c, k, x, y)


# ---- devices, ties and channels ----

_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return _pcells[key]


def place(c, sub, x, y, mirror=False):
    c.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))))


class Mos:
    """A placed nmos/pmos PCell: the x of its diffusion strips and gates, its active's y range."""

    def __init__(self, c, kind, w, l, x, y, ng=1):
        place(c, pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng), x, y)
        pitch = l + 0.38  # the PCell's strip pitch
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]
        self.y0, self.y1, self.x0, self.x1 = y, y + w / ng, x, x + 0.3 + ng * pitch


def gate(c, m, fingers, side, at=0, dx=0.0):
    """Gate contact of the given fingers on side +1 (above) or -1 (below); returns its Via1."""
    e = m.y1 if side > 0 else m.y0
    g = [m.gates[f] for f in fingers]
    xs = [(a + b) / 2 for a, b in g]
    rect(c, "poly", min(g[0][0], xs[0] - 0.15), e + side * 0.16, max(g[-1][1], xs[-1] + 0.15), e + side * 0.46)
    for x in xs:
        rect(c, "cont", x - 0.08, e + side * 0.23, x + 0.08, e + side * 0.39)
    rect(c, "m1", xs[0] - 0.15, e + side * 0.20, max(xs[-1], xs[at] + dx) + 0.15, e + side * 0.52)
    via(c, 1, xs[at] + dx, e + side * 0.36)
    return xs[at] + dx, e + side * 0.36


def sd(c, m, i, side):
    """Via1 on diffusion strip i at its end toward side (+1 top, -1 bottom). Returns the via."""
    x, y = m.strips[i], (m.y1 - 0.145 if side > 0 else m.y0 + 0.145)
    rect(c, "m1", x - 0.145, y - 0.145 - 0.04 * (side < 0), x + 0.145, y + 0.145 + 0.04 * (side > 0))
    via(c, 1, x, y)
    return x, y


def mid(c, m, i):
    """Metal1 on an unwired strip (a stack's shared node), for M1.d."""
    rect(c, "m1", m.strips[i] - 0.12, m.y0, m.strips[i] + 0.12, m.y1)


def strap(c, m, i, n, j):
    """Metal1 between strip i of m and strip j of n at the bottom of their actives (shared node)."""
    rect(c, "m1", m.strips[i] - 0.08, m.y0, n.strips[j] + 0.08, m.y0 + 0.29)


def ptap(c, x, y):
    place(c, pcell("ptap1", w="1u", l="0.5u"), x, y)
    rect(c, "m1", x + 0.355, y + 0.105, x + 0.645, y + 0.395)
    via(c, 1, x + 0.5, y + 0.25)
    return x + 0.5, y + 0.25


def ntap(c, x, y):
    place(c, pcell("ntap1", w="1u", l="0.6u"), x, y)  # 1 um wide for NBL.a
    rect(c, "m1", x + 0.355, y + 0.155, x + 0.645, y + 0.445)
    via(c, 1, x + 0.5, y + 0.3)
    return x + 0.5, y + 0.3


class Ch:
    """Horizontal Metal3 tracks, one named segment per net."""

    def __init__(self, c, **ys):
        self.c, self.y, self.x = c, dict(ys), defaultdict(list)

    def to(self, net, x, y, metal=2):
        yt = self.y[net]
        if metal == 4:
            lo, hi = (y - 0.15, y + 0.47) if yt > y else (y - 0.47, y + 0.15)  # pads away from the gate side
            for k in (2, 3):
                rect(self.c, f"m{k}", x - 0.12, lo, x + 0.12, hi)
                via(self.c, k, x, y)
            vwire(self.c, 4, x, y, yt)
            via(self.c, 3, x, yt)
        else:
            vwire(self.c, 2, x, y, yt)
            via(self.c, 2, x, yt)
        self.x[net].append(x)

    def span(self, net, *xs):
        self.x[net] += xs

    def draw(self):
        for net, xs in self.x.items():
            hwire(self.c, 3, self.y[net], min(xs), max(xs))


def link(c, x, *ends):
    """Vertical Metal2 at x through the segments (channel, name), a Via2 on each."""
    ys = [ch.y[net] for ch, net in ends]
    vwire(c, 2, x, min(ys), max(ys))
    for ch, net in ends:
        via(c, 2, x, ch.y[net])
        ch.x[net].append(x)


# Every leaf cell is wired alike. The NMOS row lies next to the axis with its gates contacted
# toward it, and the PMOS row beyond it with its gates contacted away. Gates and NMOS diffusions
# reach their Metal3 tracks by Metal2, PMOS diffusions by a stack and Metal4, so the two never meet.
def rows(c):
    """NMOS gate, middle and PMOS gate channels of a line-side slice."""
    return Ch(c), Ch(c, VSS=VSS_Y, VDDA=VDDA_Y), Ch(c)


def cmim(c, x, y, size):
    """One MIM (top plate TopMetal1, bottom plate Metal5) with TopMetal1 over the whole plate."""
    place(c, pcell("cmim", w=f"{size:.4g}u", l=f"{size:.4g}u"), x, y)
    rect(c, "tm1", x - 0.06, y - 0.06, x + size + 0.06, y + size + 0.06)


def tv1(c, x, y):
    """Top plate down to Metal4: TopVia1 on a Metal5 island, Via4. TopMetal1 is drawn by the caller."""
    pad(c, 5, x, y, 0.62)
    rect(c, "tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    via(c, 4, x, y)
    pad(c, 4, x, y)


# ---- vcdl_stage ----

def stage(first):
    """vcdl_stage, line P's half; stage 1's input is FIRE."""
    c = ly.create_cell("vcdl_stage_p1" if first else "vcdl_stage_p")
    gn, cc, gp = rows(c)
    gn.y.update(FIRE=0.0, INP=0.5, xp=1.0)
    cc.y.update(xp=4.3, INP=4.8, OUTP=4.8, ip=5.3)
    gp.y.update(FIRE=G0, INP=G0 + 0.5, VBPP=VBP_Y, xp=G0 + 1.5)

    # NMOS row
    cd = Mos(c, "nmos", 2, 0.13, 2.0, YN, ng=2)  # XMC (xp INP mp) and XMD (mp FIRE VSS) share mp
    gn.to("INP", *gate(c, cd, [0], -1))
    gn.to("FIRE", *gate(c, cd, [1], -1))
    cc.to("xp", *sd(c, cd, 0, 1))
    cc.to("VSS", *sd(c, cd, 2, 1))
    mr = Mos(c, "nmos", 1, 0.5, 4.2, YN)  # XMR
    gn.to("xp", *gate(c, mr, [0], -1))
    cc.to("OUTP", *sd(c, mr, 0, 1))
    cc.to("VSS", *sd(c, mr, 1, 1))
    cc.to("VSS", *ptap(c, 6.4, YN))

    # PMOS row
    cc.to("VDDA", *ntap(c, 1.8, YP), 4)
    ma = Mos(c, "pmos", 0.5, 0.13, 3.8, YP)  # XMA
    gp.to("FIRE", *gate(c, ma, [0], 1))
    cc.to("xp", *sd(c, ma, 0, -1), 4)
    cc.to("VDDA", *sd(c, ma, 1, -1), 4)
    mb = Mos(c, "pmos", 0.3, 0.5, 5.0, YP)  # XMB
    gp.to("INP", *gate(c, mb, [0], 1))
    cc.to("xp", *sd(c, mb, 0, -1), 4)
    cc.to("VDDA", *sd(c, mb, 1, -1), 4)
    ms = Mos(c, "pmos", W_SOURCE, 0.5, 6.8, YP, ng=NG_SOURCE)  # XMS
    gp.to("VBPP", *gate(c, ms, list(range(NG_SOURCE)), 1))
    for i in range(NG_SOURCE + 1):
        cc.to("ip" if i % 2 else "VDDA", *sd(c, ms, i, -1), 4)
    mw = Mos(c, "pmos", 2, 0.13, 11.0, YP)  # XMW
    gp.to("xp", *gate(c, mw, [0], 1))
    cc.to("ip", *sd(c, mw, 0, -1), 4)
    cc.to("OUTP", *sd(c, mw, 1, -1), 4)

    # links and tracks
    link(c, 0.5, *([(gn, "FIRE")] if first else []), (gn, "INP"), (cc, "INP"), (gp, "INP"))
    link(c, 1.0, (gn, "FIRE"), (gp, "FIRE"))
    link(c, 12.3, (gn, "xp"), (cc, "xp"), (gp, "xp"))
    for ch, net in ((gn, "FIRE"), (cc, "VSS"), (cc, "VDDA"), (gp, "VBPP")):
        ch.span(net, 0.0, STAGE_W)
    cc.span("OUTP", STAGE_W)
    if not first:
        cc.span("INP", 0.0)
    for ch in (gn, cc, gp):
        ch.draw()
    rect(c, "nw", 0, YP - 0.6, STAGE_W, YP + ROOM_SOURCE / NG_SOURCE + 0.31)
    rect(c, "psd", 3.62, YP - 0.3, 11.99, YP + W_SOURCE / NG_SOURCE + 0.3)

    # OUTP riser, the top plate of XCF
    # XCF's MIM sits at the riser's top, beyond the Metal4 tap lines. Its bottom plate reaches the
    # line's VSS track by the Metal2 column at X_VSS, which a trim array's plate also uses.
    tv1(c, 12.9, 4.8)
    via(c, 3, 12.9, 4.8)
    rect(c, "tm1", 12.08, 4.17, 13.72, XCF_Y)
    cmim(c, XCF_X, XCF_Y, XCF_SIZE)  # XCF
    rect(c, "tm1", XCF_X, XCF_Y - 0.06, 13.72, XCF_Y + XCF_SIZE + 0.06)  # the riser's width on over it
    stack(c, X_VSS, XCF_VIA_Y, 2, 5)
    vwire(c, 2, X_VSS, VSS_Y, XCF_VIA_Y)
    via(c, 2, X_VSS, VSS_Y)
    return c


XCF_SIZE = 1.8             # um, vcdl_stage's XCF
XCF_X, XCF_Y = 11.6, 10.8  # plate within the stage, above the tap lines (9.77)
XCF_VIA_Y = 10.45          # plate's Via4 outside the MIM, its pad clear of the top tap line


# ---- trim_cap ----

def trim(bit0):
    """trim_cap's array on one node of line P: NODE1's with bit 0's unit, or NODE2's without."""
    c = ly.create_cell("trim_cap_p1" if bit0 else "trim_cap_p2")

    # bars, units and shields
    # Each unit's top plate runs on to a TopVia1 on a Metal5 island, in an opening of the one VSS
    # bottom plate that also covers the switches and NODE.
    x0 = trim_x0(bit0)
    m5, holes = db.Region(), db.Region()
    row_islands = defaultdict(list)
    for r, row in enumerate(TRIM_ROWS):
        y = trim_row(r)
        if row == "S":  # VSS shield: TopMetal1 on the plate
            rect(c, "tm1", x0, y, X_ISL + 0.63, y + 1.64)
            x = round(x0 + 1.0, 1)
            while x < X_ISL:
                rect(c, "tv1", x - 0.21, y + 0.61, x + 0.21, y + 1.03)
                x += 4.0
            continue
        if row == "210":  # VSS TopMetal1 stubs between the top row's bars, on the plate
            # Without the stubs, bars end to end at 2.6 and 3.5 um coupled 0.10 and 0.08 fF and left
            # the lower bits about 2.5 % light, because an on bit's coupling to an off one loads NODE.
            for xs in trim_stubs():
                rect(c, "tm1", xs, y, xs + 1.64, y + 1.64)
                rect(c, "tv1", xs + 0.61, y + 0.61, xs + 1.03, y + 1.03)
        for b, n, xr in trim_row_bars(row, bit0):
            g = TRIM_GAP[b]
            xs = [xr - k * trim_pitch(b) for k in range(n)]
            row_islands[r] += xs
            for xi in xs:
                cmim(c, xi - 0.91 - g - TRIM_UNIT, y + 0.2475, TRIM_UNIT)
                yi = y + 0.82
                rect(c, "tv1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
                m5.insert(db.Box(nm(xi - 0.31), nm(yi - 0.31), nm(xi + 0.31), nm(yi + 0.31)))
                holes.insert(db.Box(nm(xi - 0.31 - g), nm(yi - 0.31 - g), nm(xi + 0.31 + g), nm(yi + 0.31 + g)))
                for k in (4, 3, 2):                 # the stack's top on every unit, so all units look alike
                    via(c, k, xi, yi)
                    pad(c, k, xi, yi)
            rect(c, "tm1", trim_bar_x0(b, n, xr), y, xr + 0.63, y + 1.64)

    # bit 4's two rows joined by a TopMetal1 strap across their gap at the left end
    r0, r1 = [r for r, row in enumerate(TRIM_ROWS) if row == "4"]
    x = trim_bar_x0(4, 4, X_ISL)
    rect(c, "tm1", x, trim_row(r0) + 1.64, x + 1.64, trim_row(r1))

    # the VSS plate
    top = trim_row(len(TRIM_ROWS) - 1) + 1.64
    plate = db.Region(db.Box(nm(x0 - 2.0), nm(TRIM_YA - 2.2), nm(14.6), nm(top + 2.0)))
    c.shapes(L["m5"]).insert((plate - holes) + m5)

    # switches under their stacks: source (tb) left, drain (NODE) right, gate to its track below
    node_top = 0.0
    for b, (row, k) in TRIM_STACK.items():
        if b == 0 and not bit0:
            continue
        xi, yi = sorted(row_islands[row], reverse=True)[k], trim_row(row) + 0.82
        w = 0.3 * TRIM_UNITS[b]
        m = Mos(c, "nmos", w, 0.13, xi + 0.6, yi + 0.145 - w)  # XMSb, w = 0.3 um per unit
        sd(c, m, 0, 1)
        rect(c, "m2", xi - 0.2, yi - 0.2, xi + 0.95, yi + 0.2)  # the stack's Metal2 to the source
        gx, gy = gate(c, m, [0], -1, dx=0.3)  # the via right of the source's Metal2
        vwire(c, 2, gx, gy, TRIM_TRACK[b])
        via(c, 2, gx, TRIM_TRACK[b])
        xn, yn = xi + 1.9, m.y0 + 0.145
        rect(c, "m1", m.strips[1] - 0.08, m.y0, xn + 0.145, m.y0 + 0.29)
        via(c, 1, xn, yn)
        if xn < X_NODE - 0.1:  # an inner switch of the top row: NODE reaches it under the shield below
            vwire(c, 2, xn, yn, NODE_BRANCH)
        else:
            node_top = max(node_top, yn)

    # NODE's branch runs on past bit 1's switch to bit 0's (in NODE2 to the stub beyond bit 1), so
    # bit 1's surroundings stay alike
    hwire(c, 2, NODE_BRANCH, trim_stack_x(0) + 1.9 if bit0 else trim_stubs()[1] + 0.82, X_NODE, 0.22)
    vwire(c, 2, X_NODE, TRIM_YA - 2.5, node_top)

    # substrate ties, up to the plate: under the top shield and below the bottom row
    for x, y in TRIM_PTAP:
        x, y = ptap(c, x, y)
        pad(c, 2, x, y)
        stack(c, x, y, 2, 5)

    # the plate's VSS: down to the line's VSS track by the top level's Metal2 at X_VSS
    pad(c, 2, X_VSS, TRIM_YA - 1.7)
    stack(c, X_VSS, TRIM_YA - 1.7, 2, 5)
    return c


def trim_row(r):
    return TRIM_YA + 3.28 * r


def trim_pitch(b):
    """Pitch of bit b's units along a bar: MIM, plate enclosure (MIM.c), gap, island, gap, enclosure."""
    return TRIM_UNIT + 1.82 + 2 * TRIM_GAP[b]


def trim_bar_x0(b, n, xr):
    """Left end of bit b's bar (TopMetal1) of n units, its last island at xr."""
    g = TRIM_GAP[b]
    return xr - (n - 1) * trim_pitch(b) - 0.91 - g - TRIM_UNIT - 0.2475 - TRIM_TAB.get(b, 0.0)


def trim_x0(bit0=True):
    """Left end of the top row and the shields; the plate's is 2 um further."""
    return trim_bar_x0(*trim_row_bars("210", True)[2]) if bit0 else trim_stubs()[1]


def trim_row_bars(row, bit0):
    """(bit, units, last island x) of each bar in a row, the top row's from the right."""
    if row != "210":
        return ((int(row), 4, X_ISL),)
    bars = [(2, 2, X_ISL)]
    for b, xs in zip((1, 0), trim_stubs()):
        bars.append((b, 1, round(xs - TRIM_STUB_GAP - 0.63, 2)))
    return tuple(bars) if bit0 else tuple(bars[:2])


def trim_stubs():
    """Left ends of the top row's two VSS stubs, beyond bit 2's bar and bit 1's."""
    x2 = round(trim_bar_x0(2, 2, X_ISL) - TRIM_STUB_GAP - 1.64, 2)
    xr1 = round(x2 - TRIM_STUB_GAP - 0.63, 2)
    return x2, round(trim_bar_x0(1, 1, xr1) - TRIM_STUB_GAP - 1.64, 2)


def trim_stack_x(b):
    """x of bit b's stack down to its switch, in NODE1's array."""
    row, k = TRIM_STACK[b]
    xs = []
    for bb, n, xr in trim_row_bars(TRIM_ROWS[row], True):
        xs += [xr - i * trim_pitch(bb) for i in range(n)]
    return sorted(xs, reverse=True)[k]


def trim_gate_x(b):
    """x of bit b's gate stub, where its TRIM track ends."""
    return trim_stack_x(b) + 0.6 + 0.405 + 0.3


# rows from the bottom ("S" a VSS shield; "210" bit 2's two units at the right, then bit 1, bit 0)
TRIM_ROWS = ("3", "S", "4", "4", "S", "210")
TRIM_UNITS = {4: 8, 3: 4, 2: 2, 1: 1, 0: 1}  # units of each bit on one node
TRIM_STUB_GAP = 2.6                          # um, bar end to the next stub (TM1.b 1.64 at least)

# The plate's opening around each bit's islands (TRIM_GAP, from Mn.b's 0.21 up to 0.92 um, where it
# would reach the TRIM tracks) and the TopMetal1 beyond a bar's first MIM (TRIM_TAB, um) were set
# from the extraction, so that every bit weighs 4.22 fF a unit on each node within 0.2 %. A bit's
# weight is its top net's capacitance, less twice its coupling to NODE and once its couplings to the
# other top nets, with its switch's on less its off capacitance over the node's ramp at ss.
TRIM_GAP = {4: 0.21, 3: 0.35, 2: 0.6, 1: 0.9, 0: 0.9}
TRIM_TAB = {4: 1.0, 3: 0.97, 2: 0.47, 1: -0.04, 0: -0.04}

# (row, island counted from the row's right end) where each bit's stack goes on down to its switch
TRIM_STACK = {3: (0, 0), 4: (2, 0), 2: (5, 0), 1: (5, 2), 0: (5, 3)}
TRIM_YA = 4.5                    # bottom of row 0 in the cell
X_ISL = 12.0                     # the bars' last islands; switches and NODE to their right
X_NODE, X_VSS = 13.9, 12.9       # Metal2 columns of NODE and of the plate's VSS
# each gate's Metal3 track, under a gap or a shield and never under an opening of the plate
TRIM_TRACK = {3: trim_row(0) - 1.0, 4: trim_row(0) + 1.9, 2: trim_row(5) - 0.58,
              1: trim_row(5) - 1.08, 0: trim_row(5) - 1.58}
NODE_BRANCH = trim_row(5) - 2.2  # under the top row's shield
TRIM_PTAP = ((4.0, trim_row(4) + 0.2), (9.0, trim_row(0) - 2.0))  # substrate ties (ptap origins)
TIE_X = -1.3                     # line N's tie columns (VDDD 0.5 um right), from the top row's left end


# ---- tapmux ----

def tapmux():
    """tapmux, line P's: branches in 4 um columns, the decoder beyond in a VDDD n-well."""
    c = ly.create_cell("tapmux_p")
    bw = 4.0
    gn, cc, gp = rows(c)
    cc.y.update(out=4.3, FULL=4.8, TAPO=5.3)  # FULL and TAPO only locally: they run on Metal4
    yd = 11.6  # decoder slice
    dn, dc, dp = Ch(c), Ch(c, VSS=yd + 3.9, VDDD=yd + 5.4), Ch(c)
    for k, net in enumerate(("TAP1", "TAP0", "t1b", "t0b")):
        dn.y[net], dp.y[net] = yd + 0.5 * k, yd + 7.4 + 0.5 * k
    ynd, ypd = yd + 2.8, yd + 6.2

    # The full branch and its three dummies are drawn like the four tap branches, so the tap and
    # full nodes are alike.
    kinds = ["T2", "T4", "T6", "T8", "OT", "F0", "F1", "F2", "F3", "OF"]
    for col, kind in enumerate(kinds):
        cx = bw * col
        sfx = str(col)

        # output inverter
        if kind in ("OT", "OF"):
            node, out = ("tn", "TAPO") if kind == "OT" else ("fn", "FULLO")
            gn.y[node] = 1.5
            gp.y[node] = 11.0
            cc.y[node] = 4.3
            if out == "FULLO":
                cc.y[out] = 4.3
            n = Mos(c, "nmos", 0.5, 0.13, cx + 0.6, YN)
            p = Mos(c, "pmos", 1.0, 0.13, cx + 0.5, YP)
            gn.to(node, *gate(c, n, [0], -1))
            gp.to(node, *gate(c, p, [0], 1))
            cc.to(out, *sd(c, n, 0, 1))
            cc.to("VSS", *sd(c, n, 1, 1))
            cc.to("VDDA", *sd(c, p, 0, -1), 4)
            cc.to(out, *sd(c, p, 1, -1), 4)
            link(c, cx + 0.1, (gn, node), (cc, node), (gp, node))
            cc.to("VSS", *ptap(c, cx + 2.0, YN))
            cc.to("VDDA", *ntap(c, cx + 2.0, YP))  # Metal2: the Metal4 lines pass above
            if out == "TAPO":  # up to its Metal4 line by Metal2, past the full line
                x = tapo_x = cx + 3.3
                link(c, x, (cc, out))
                vwire(c, 2, x, cc.y[out], TAPO_Y)
                stack(c, x, TAPO_Y, 2, 4)
                pad(c, 4, x, TAPO_Y)
            continue

        # tri-state branch
        node = "tn" if kind[0] == "T" else "fn"
        cc.y[node] = 4.3
        ga, gb, pa, pb = "ga" + sfx, "gb" + sfx, "pa" + sfx, "pb" + sfx
        gn.y.update({ga: 0.5, gb: 1.0})
        gp.y.update({pa: 10.0, pb: 10.5})
        cd = Mos(c, "nmos", 1.0, 0.13, cx + 0.6, YN, ng=2)  # c (signal) and d (enable) share their node
        mid(c, cd, 1)
        a = Mos(c, "pmos", 1.0, 0.13, cx + 0.5, YP)         # enable pull-up
        b = Mos(c, "pmos", 0.3, 0.5, cx + 1.55, YP)         # signal PMOS
        strap(c, a, 1, b, 0)
        gn.to(ga, *gate(c, cd, [0], -1))
        gn.to(gb, *gate(c, cd, [1], -1))
        cc.to(node, *sd(c, cd, 0, 1))
        cc.to("VSS", *sd(c, cd, 2, 1))
        gp.to(pb, *gate(c, a, [0], 1))
        gp.to(pa, *gate(c, b, [0], 1))
        cc.to("VDDA", *sd(c, a, 0, -1), 4)
        cc.to(node, *sd(c, b, 1, -1), 4)

        # signal gates (c and b): a tap or FULL from its Metal4 line, VDDA for a dummy
        if kind[0] == "T":
            link(c, cx + 0.1, (gn, ga), (gp, pa))
            vwire(c, 4, cx + 0.1, TAP_Y[col + 1], gp.y[pa])
            via(c, 3, cx + 0.1, gp.y[pa])
        else:
            link(c, cx + 0.1, (gn, ga), (cc, "FULL" if kind == "F0" else "VDDA"), (gp, pa))
            if kind == "F0":
                vwire(c, 4, cx + 0.1, TAP_Y[5], cc.y["FULL"])
                via(c, 3, cx + 0.1, cc.y["FULL"])

        # enable gates: d from the decoder's s (or a tie), a from its sb (or a tie)
        dsel, asel = {"F0": ("VDDD", "VSS"), "F1": ("VSS", "VDDD"), "F2": ("VSS", "VDDD"),
                      "F3": ("VSS", "VDDD")}.get(kind, ("s" + sfx, "sb" + sfx))
        if kind[0] == "F":
            link(c, cx + 3.5, (gn, gb), (dc, dsel))
            link(c, cx + 3.0, (gp, pb), (dc, asel))
        else:
            dn.y["s" + sfx] = yd + 2.0
            dp.y["s" + sfx] = yd + 9.4
            dc.y["s" + sfx] = yd + 4.4
            dc.y["sb" + sfx] = yd + 4.9
            link(c, cx + 3.5, (gn, gb), (dn, "s" + sfx), (dc, "s" + sfx), (dp, "s" + sfx))
            link(c, cx + 3.0, (gp, pb), (dc, "sb" + sfx))

            # decoder column: NOR(sel1, sel0) -> s, inverter -> sb
            sel1, sel0 = [("TAP1", "TAP0"), ("TAP1", "t0b"), ("t1b", "TAP0"), ("t1b", "t0b")][col]
            ncd = Mos(c, "nmos", 0.6, 0.13, cx + 0.3, ynd, ng=2)
            ninv = Mos(c, "nmos", 0.3, 0.13, cx + 1.9, ynd)
            pab = Mos(c, "pmos", 1.0, 0.13, cx + 0.3, ypd, ng=2)
            mid(c, pab, 1)
            pinv = Mos(c, "pmos", 0.5, 0.13, cx + 1.9, ypd)
            dn.to(sel1, *gate(c, ncd, [0], -1))
            dn.to(sel0, *gate(c, ncd, [1], -1))
            dn.to("s" + sfx, *gate(c, ninv, [0], -1))
            dp.to(sel1, *gate(c, pab, [0], 1))
            dp.to(sel0, *gate(c, pab, [1], 1))
            dp.to("s" + sfx, *gate(c, pinv, [0], 1))
            dc.to("VSS", *sd(c, ncd, 0, 1))
            dc.to("s" + sfx, *sd(c, ncd, 1, 1))
            dc.to("VSS", *sd(c, ncd, 2, 1))
            dc.to("sb" + sfx, *sd(c, ninv, 0, 1))
            dc.to("VSS", *sd(c, ninv, 1, 1))
            dc.to("VDDD", *sd(c, pab, 0, -1), 4)
            dc.to("s" + sfx, *sd(c, pab, 2, -1), 4)
            dc.to("sb" + sfx, *sd(c, pinv, 0, -1), 4)
            dc.to("VDDD", *sd(c, pinv, 1, -1), 4)

    # decoder input inverters over columns 4 and 5
    for col, (inp, out, yo) in ((4, ("TAP1", "t1b", yd + 4.4)), (5, ("TAP0", "t0b", yd + 4.9))):
        cx = bw * col
        dc.y[out] = yo
        n = Mos(c, "nmos", 0.3, 0.13, cx + 0.3, ynd)
        p = Mos(c, "pmos", 0.5, 0.13, cx + 0.3, ypd)
        dn.to(inp, *gate(c, n, [0], -1))
        dp.to(inp, *gate(c, p, [0], 1))
        dc.to(out, *sd(c, n, 0, 1))
        dc.to("VSS", *sd(c, n, 1, 1))
        dc.to(out, *sd(c, p, 0, -1), 4)
        dc.to("VDDD", *sd(c, p, 1, -1), 4)
        link(c, cx + 1.5, (dn, out), (dc, out), (dp, out))
    dc.to("VSS", *ptap(c, bw * 4 + 1.9, ynd))
    dc.to("VDDD", *ntap(c, bw * 4 + 1.9, ypd), 4)

    # right end: the select and VDDD verticals (Metal2, drawn by the top level), VSS, FULLO's riser
    xe = bw * len(kinds)
    link(c, xe + TMX["VSS"], (cc, "VSS"), (dc, "VSS"))
    for net, ends in (("TAP1", (dn, dp)), ("TAP0", (dn, dp)), ("VDDD", (dc,))):
        for ch in ends:
            ch.span(net, xe + TMX[net])
            via(c, 2, xe + TMX[net], ch.y[net])
    x = xe + TMX["FULLO"]
    link(c, x, (cc, "FULLO"))
    vwire(c, 2, x, cc.y["FULLO"], OUT_Y)
    stack(c, x, OUT_Y, 2, 4)
    pad(c, 4, x, OUT_Y)

    # tracks and wells
    width = xe + 3.0
    for ch, net in ((cc, "VSS"), (cc, "VDDA")):
        ch.span(net, 0.0)
    cc.span("VSS", width)
    cc.span("VDDA", width)
    dc.span("VSS", 0.0)
    dc.span("VDDD", 0.0)
    for ch in (gn, cc, gp, dn, dc, dp):
        ch.draw()
    rect(c, "nw", 0, YP - 0.6, width, YP + 1.31)
    rect(c, "nw", 0, ypd - 0.6, bw * 7.5, ypd + 1.31)
    return c, width, tapo_x


TMX = {"TAP1": 0.4, "TAP0": 0.9, "VDDD": 1.4, "VSS": 1.9, "FULLO": 2.4}  # columns at the mux's right end


# ---- pd ----

def pd_half(self_col, other_col, ob_col, out_col, valid_n):
    """One half of pd in line P's orientation; the B half has the same devices, mirrored."""
    c = ly.create_cell("pd_half_" + ("a" if valid_n else "b"))
    gn, cc, gp = rows(c)
    gn.y.update(IN=0.5, OB=0.5, OT=1.0, SF=1.5)
    cc.y.update(SF=4.3, OUT=4.8, VALID=5.3, v1=5.3)
    gp.y.update(OT=7.9, SF=8.4, IN=8.9, OB=8.9)  # IN between the two input lines (8.4, 9.4)

    # NMOS row
    n1 = Mos(c, "nmos", 2, 0.3, 0.8, YN, ng=2)     # XMNX (SF OT fx), XMFX (fx IN VSS)
    gn.to("OT", *gate(c, n1, [0], -1))
    gn.to("IN", *gate(c, n1, [1], -1))
    cc.to("SF", *sd(c, n1, 0, 1))
    cc.to("VSS", *sd(c, n1, 2, 1))
    n2 = Mos(c, "nmos", 1, 0.13, 3.0, YN, ng=2)    # XML1c (OUT SF l1), XML1d (l1 OB VSS)
    mid(c, n2, 1)
    gn.to("SF", *gate(c, n2, [0], -1))
    gn.to("OB", *gate(c, n2, [1], -1))
    cc.to("OUT", *sd(c, n2, 0, 1))
    cc.to("VSS", *sd(c, n2, 2, 1))
    n3 = Mos(c, "nmos", 0.5, 0.13, 5.2, YN)        # XMVc (VALID SF v1) / XMVd (v1 SF VSS)
    gn.to("SF", *gate(c, n3, [0], -1))
    cc.to("v1", *sd(c, n3, 0, 1))
    cc.to("VALID" if valid_n else "VSS", *sd(c, n3, 1, 1))

    # PMOS row
    p1 = Mos(c, "pmos", 0.5, 0.13, 0.8, YP)        # XMPX (SF IN VDDA): precharge
    gp.to("IN", *gate(c, p1, [0], 1))
    cc.to("SF", *sd(c, p1, 0, -1), 4)
    cc.to("VDDA", *sd(c, p1, 1, -1), 4)
    p2 = Mos(c, "pmos", 0.5, 0.3, 1.9, YP)         # XMCX (SF OT VDDA): cross-coupled pull-up
    gp.to("OT", *gate(c, p2, [0], 1))
    cc.to("VDDA", *sd(c, p2, 0, -1), 4)
    cc.to("SF", *sd(c, p2, 1, -1), 4)
    p3 = Mos(c, "pmos", 1, 0.13, 3.3, YP, ng=2)    # XML1a (OUT SF VDDA), XML1b (OUT OB VDDA)
    gp.to("SF", *gate(c, p3, [0], 1))
    gp.to("OB", *gate(c, p3, [1], 1))
    cc.to("VDDA", *sd(c, p3, 0, -1), 4)
    cc.to("OUT", *sd(c, p3, 1, -1), 4)
    cc.to("VDDA", *sd(c, p3, 2, -1), 4)
    p5 = Mos(c, "pmos", 0.5, 0.13, 5.2, YP)        # XMVa (VALID SF VDDA)
    gp.to("SF", *gate(c, p5, [0], 1))
    cc.to("VDDA", *sd(c, p5, 0, -1), 4)
    cc.to("VALID", *sd(c, p5, 1, -1), 4)

    # ties
    cc.to("VSS", *ptap(c, 7.0, YN))
    cc.to("VDDA", *ntap(c, 7.0, YP), 4)

    # tracks
    # Each node's tracks run to the farther of its two link columns in both halves, so X and Y, and
    # OUT and OUTB, carry equal wire.
    link(c, 0.3, (gn, "IN"), (gp, "IN"))
    for ch in (gn, gp):
        ch.span("SF", self_col, PD_COL["Y"])
        ch.span("OT", other_col, PD_COL["Y"])
        ch.span("OB", ob_col, PD_COL["OUT"])
    cc.span("SF", self_col, PD_COL["Y"])
    cc.span("OUT", out_col, PD_COL["exit"])
    cc.span("VALID", 10.3)
    cc.span("v1", 4.75)
    cc.span("VSS", 0.0, PD_W)
    cc.span("VDDA", 0.0, PD_W)
    for ch in (gn, cc, gp):
        ch.draw()

    # wells
    rect(c, "nw", 0, YP - 0.6, PD_W, YP + 0.81)
    rect(c, "psd", 0.62, YP - 0.3, 6.19, YP + 0.8)
    return c


PD_W = 11.5
# link columns, mirror-ordered so that X's neighbours are Y's mirrored: OUTB X | Y OUT
PD_COL = {"OUTB": 8.3, "X": 8.8, "Y": 9.3, "OUT": 9.8, "VALID": 10.3, "exit": 10.8, "v1": 4.75}


def pd():
    """pd: the A half above the axis, the B half its mirror image below."""
    c = ly.create_cell("pd")
    a = pd_half(PD_COL["X"], PD_COL["Y"], PD_COL["OUTB"], PD_COL["OUT"], True)
    b = pd_half(PD_COL["Y"], PD_COL["X"], PD_COL["OUT"], PD_COL["OUTB"], False)
    place(c, a, 0, 0)
    place(c, b, 0, 0, mirror=True)

    # cross links, (column, y of each via): X and Y reach the other half's gates, OUT and OUTB likewise
    for col, ys in (("X", (8.4, 4.3, 1.5, -1.0, -7.9)), ("Y", (-8.4, -4.3, -1.5, 1.0, 7.9)),
                    ("OUT", (4.8, -0.5, -8.9)), ("OUTB", (-4.8, 0.5, 8.9)), ("VALID", (5.3, -5.3)),
                    ("v1", (5.3, -5.3))):
        vwire(c, 2, PD_COL[col], min(ys), max(ys))
        for y in ys:
            via(c, 2, PD_COL[col], y)
    for s in (1, -1):  # OUT leaves upward to its track; OUTB gets the mirror-image stub
        vwire(c, 2, PD_COL["exit"], s * 4.8, s * PD_OUT_Y)
        via(c, 2, PD_COL["exit"], s * 4.8)
    return c


PD_OUT_Y = 10.9  # the detectors' output tracks start here, 2 um clear of their gate tracks; OUTB gets a mirror stub


# ---- valid3 ----

def valid3():
    """valid3, on line P's side after the detectors."""
    c = ly.create_cell("valid3")
    gn, cc, gp = rows(c)
    gn.y.update(V1=0.5, vb=0.5, V2=1.0, V3=1.5)
    cc.y.update(vb=4.3, VALID=4.8)
    gp.y.update(V1=7.9, vb=7.9, V2=8.4, V3=8.9)

    # NAND3
    nn = Mos(c, "nmos", 1.8, 0.13, 0.8, YN, ng=3)  # XM1d-f: vb V1 n1, n1 V2 n2, n2 V3 VSS
    pn = Mos(c, "pmos", 1.5, 0.13, 0.8, YP, ng=3)  # XM1a-c in parallel
    for f, net in enumerate(("V1", "V2", "V3")):
        gn.to(net, *gate(c, nn, [f], -1))
        gp.to(net, *gate(c, pn, [f], 1))
    cc.to("vb", *sd(c, nn, 0, 1))
    cc.to("VSS", *sd(c, nn, 3, 1))
    for i, net in enumerate(("VDDA", "vb", "VDDA", "vb")):
        cc.to(net, *sd(c, pn, i, -1), 4)

    # output inverter
    ni = Mos(c, "nmos", 0.5, 0.13, 3.4, YN)         # XM2b
    pi = Mos(c, "pmos", 1.0, 0.13, 3.4, YP)         # XM2a
    gn.to("vb", *gate(c, ni, [0], -1))
    gp.to("vb", *gate(c, pi, [0], 1))
    cc.to("VALID", *sd(c, ni, 0, 1))
    cc.to("VSS", *sd(c, ni, 1, 1))
    cc.to("VDDA", *sd(c, pi, 0, -1), 4)
    cc.to("VALID", *sd(c, pi, 1, -1), 4)

    # links, ties, tracks
    link(c, 4.6, (gn, "vb"), (cc, "vb"), (gp, "vb"))
    link(c, 0.3, (gn, "V1"), (gp, "V1"))
    link(c, 5.5, (gn, "V2"), (gp, "V2"))
    link(c, 6.0, (gn, "V3"), (gp, "V3"))
    cc.to("VSS", *ptap(c, 7.0, YN))
    cc.to("VDDA", *ntap(c, 7.0, YP), 4)
    cc.span("VALID", 6.5)
    cc.span("VSS", 0.0, V3_W)
    cc.span("VDDA", 0.0, V3_W)
    for ch in (gn, cc, gp):
        ch.draw()
    rect(c, "nw", 0, YP - 0.6, V3_W, YP + 1.81)
    return c, {"V1": (0.3, gp.y["V1"]), "V2": (5.5, gp.y["V2"]), "V3": (6.0, gp.y["V3"]), "VALID": (6.5, cc.y["VALID"])}


V3_W = 9.2


# ---- steer ----

def steer(c):
    """steer, drawn in the top cell left of stage 1, in the top cell's coordinates."""
    ch = {}
    c0 = ch["c0"] = Ch(c, VSS=-11.0, VBPN=-10.5, VBPP=-10.0)
    gt = ch["gt"] = Ch(c, VBN=-7.7)
    c1 = ch["c1"] = Ch(c, VSS=-4.5, tl=-4.0, VBPP=-3.5, VBPN=-3.0)
    gm = ch["gm"] = Ch(c, VBPN=3.3, VSS=VSS_Y, VBPP=4.3, CTLP=4.8, CTLN=5.3, VDDA=VDDA_Y)
    # VBPN beside VDDA here as VBPP is beside tl in c1: the bias lines load equally (52.4, 52.3 fF extracted)
    c2 = ch["c2"] = Ch(c, VDDA=10.4, VBPN=10.9, VBPP=11.4)

    # floor sinks
    mfp = Mos(c, "nmos", 1, 8, -25.0, -9.5)   # XMFP floor sink, drain outward
    mfn = Mos(c, "nmos", 1, 8, -12.0, -9.5)   # XMFN, the mirror image
    for m, (s0, s1) in ((mfp, ("VBPP", "VSS")), (mfn, ("VSS", "VBPN"))):
        gt.to("VBN", *gate(c, m, [0], 1))
        c0.to(s0, *sd(c, m, 0, -1))
        c0.to(s1, *sd(c, m, 1, -1))
    c0.to("VSS", *ptap(c, -15.2, -9.5))

    # tail
    mt = Mos(c, "nmos", 10, 4, -25.6, -6.9, ng=5)  # XMT: 5 fingers of the IBIAS diode
    gt.to("VBN", *gate(c, mt, list(range(5)), -1, at=2))
    for i in range(6):
        c1.to("tl" if i % 2 else "VSS", *sd(c, mt, i, 1))

    # pair, D A B B A D (A = XMP, B = XMN)
    units = [("VSS", "VSS", "VSS"), ("VBPP", "CTLP", "tl"), ("tl", "CTLN", "VBPN"),
             ("VBPN", "CTLN", "tl"), ("tl", "CTLP", "VBPP"), ("VSS", "VSS", "VSS")]
    for k, (s0, g, s1) in enumerate(units):  # strip 0, gate, strip 1: the row is its own mirror image
        m = Mos(c, "nmos", 4.5, 2, -23.84 + 3.2 * k, -2.0)
        gm.to(g, *gate(c, m, [0], 1))
        c1.to(s0, *sd(c, m, 0, -1), 4)  # Metal4, past the tail's Metal2
        c1.to(s1, *sd(c, m, 1, -1), 4)
    c1.to("VSS", *ptap(c, -4.6, -2.0))

    # loads, D A B B A D
    loads = [("VDDA", "VDDA", "VDDA"), ("VDDA", "VBPP", "VBPP"), ("VBPN", "VBPN", "VDDA"),
             ("VDDA", "VBPN", "VBPN"), ("VBPP", "VBPP", "VDDA"), ("VDDA", "VDDA", "VDDA")]
    for k, (s0, g, s1) in enumerate(loads):
        m = Mos(c, "pmos", 3, 1, -20.84 + 2.2 * k, 6.6)
        gm.to(g, *gate(c, m, [0], -1))
        c2.to(s0, *sd(c, m, 0, 1), 4)
        c2.to(s1, *sd(c, m, 1, 1), 4)
    c2.to("VDDA", *ntap(c, -7.0, 6.6), 4)
    rect(c, "nw", -21.4, 6.29, -4.0, 9.91)
    rect(c, "psd", -21.02, 6.3, -7.98, 9.9)

    # links at the right side: the two bias lines leave for the lines' gate channels
    for net, ends in (("VBPP", (c0, c1, gm, c2)), ("VBPN", (c0, c1, gm, c2)), ("VSS", (c0, c1, gm)), ("VDDA", (gm, c2))):
        link(c, STEER_X[net], *[(h, net) for h in ends])
    gm.span("CTLP", X_LEFT)
    gm.span("CTLN", X_LEFT)
    gt.span("VBN", X_LEFT)

    # XCP (VBPP to VDDA) above the axis, XCN (VBPN to VDDA) its mirror image below
    for s, top, row in ((1, "VBPP", c2), (-1, "VBPN", c0)):
        y0 = 1.2 if s > 0 else -9.2
        cmim(c, -19.5, y0, 8.0)
        yt = row.y[top]
        tv1(c, -11.35, yt)
        via(c, 3, -11.35, yt)
        row.span(top, -11.35)
        rect(c, "tm1", -12.17, s * 1.14, -10.53, yt + s * 0.63)
        yb = s * VDDA_Y
        stack(c, -15.0, yb, 3, 5)

    for h in ch.values():
        h.draw()
    hwire(c, 3, -VDDA_Y, -15.0, -0.7)  # line N's VDDA track reaches under XCN
    return ch


X_LEFT = -27.4
STEER_X = {"VBPP": -2.2, "VBPN": -1.7, "VSS": -1.2, "VDDA": -0.7}  # the steer's links, left of stage 1


# ---- top cell ----

def label(c, layer, text, x, y):
    n, pin, txt = PIN[layer]
    rect(c, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.shapes(ly.layer(n, pin)).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    c.shapes(ly.layer(n, txt)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def main(path):
    top = ly.create_cell("mikaso_core")

    # the two lines
    # Line P lies above the axis y = 0 and line N is its mirror image below, so every device, wire
    # and via of one line has an equal twin on the other. FIRE runs on the axis.
    s1, sk = stage(True), stage(False)
    for k in range(1, 6):
        for mirror in (False, True):
            place(top, s1 if k == 1 else sk, STAGE_W * (k - 1), 0, mirror)
    x5 = 5 * STAGE_W

    # steer, and the lines' supplies, bias and stage outputs
    ch = steer(top)
    for s in (1, -1):
        hwire(top, 3, s * VSS_Y, STEER_X["VSS"], 0)   # the lines' supplies and bias reach the steer's links
        hwire(top, 3, s * VDDA_Y, STEER_X["VDDA"], 0)
        hwire(top, 3, s * VBP_Y, STEER_X["VBPP" if s > 0 else "VBPN"], 0)
        for k in range(1, 6):  # p1..p5 (n1..n5) from each stage's riser to its mux column
            x = STAGE_W * (k - 1) + 12.3
            via(top, 3, x, s * 4.8)
            vwire(top, 4, x, s * 4.8, s * TAP_Y[k])
            hwire(top, 4, s * TAP_Y[k], x, x5 + 4.0 * (k - 1 if k < 5 else 5) + 0.1, 0.24)
    for net, y0, ys in (("VBPP", ch["c2"].y["VBPP"], (VBP_Y,)), ("VBPN", ch["c2"].y["VBPN"], (-VBP_Y,)),
                        ("VSS", ch["c0"].y["VSS"], (VSS_Y, -VSS_Y)), ("VDDA", ch["c2"].y["VDDA"], (VDDA_Y, -VDDA_Y))):
        vwire(top, 2, STEER_X[net], y0, ys[-1])
        for y in ys:
            via(top, 2, STEER_X[net], y)

    # FIRE from the left edge on Metal4 along the axis, down to the axis track of stage 1
    hwire(top, 4, 0.0, X_LEFT, 0.5)
    via(top, 3, 0.5, 0.0)

    # trim arrays over the stages that carry them
    # NODE rises from the stage's chain track at X_NODE, the plate's VSS from the line's at X_VSS.
    k0, k1 = min(TRIM_STAGES), max(TRIM_STAGES)
    tcs = {k0: trim(True), k1: trim(False)}  # NODE1 (p2, n2) and NODE2 (p4, n4)
    for k in TRIM_STAGES:
        x = STAGE_W * (k - 1)
        for s in (1, -1):
            place(top, tcs[k], x, s * TRIM_Y, s < 0)
            vwire(top, 2, x + X_NODE, s * 4.8, s * (TRIM_Y + TRIM_YA - 2.5))
            via(top, 2, x + X_NODE, s * 4.8)
            vwire(top, 2, x + X_VSS, s * XCF_VIA_Y, s * (TRIM_Y + TRIM_YA - 1.7))
    xa, xl = STAGE_W * (k0 - 1), STAGE_W * (k1 - 1)

    # TRIM4..0
    # Line P's come from the left edge. Line N's are tied to code 13 (01101) at its first array, by
    # Metal2 columns under the plate's left margin, with VDDD on Metal4 under the lower shield row.
    xv = xa + trim_x0() + TIE_X
    xd = xv + 0.5
    yd = TRIM_Y + trim_row(1) + 0.82
    for b in range(5):
        y = TRIM_Y + TRIM_TRACK[b]
        hwire(top, 3, y, X_LEFT, xl + trim_gate_x(b))
        hwire(top, 3, -y, xv, xl + trim_gate_x(b))
        tie = {4: 0, 3: 1, 2: 1, 1: 0, 0: 1}[b]
        via(top, 2, xd if tie else xv, -y)
    ys = [TRIM_Y + t for t in TRIM_TRACK.values()]
    vwire(top, 2, xv, -min(ys), -max(ys))
    vwire(top, 2, xd, -min(ys), -max(ys + [yd]))
    stack(top, xv, -(TRIM_Y + trim_row(4) + 0.82), 2, 5)  # the VSS column to line N's first plate
    stack(top, xd, -yd, 2, 4)

    # tap muxes
    tm, tmw, tapo_x = tapmux()
    place(top, tm, x5, 0)
    place(top, tm, x5, 0, mirror=True)
    xe = x5 + 40.0
    for name, y0 in (("TAP1", -19.1), ("TAP0", -19.6), ("VDDD", -yd)):
        vwire(top, 2, xe + TMX[name], y0, Y_TOP)
        label(top, "m2", name, xe + TMX[name], Y_TOP)
    stack(top, xe + TMX["VDDD"], -yd, 2, 4)
    hwire(top, 4, -yd, xd, xe + TMX["VDDD"])  # VDDD to line N's trim ties

    # detectors on the axis: XDM between the two full lines, then XDU, XDL
    xd = x5 + tmw
    pdc = pd()
    xs = {"M": xd, "U": xd + PD_W, "L": xd + 2 * PD_W}
    for x in xs.values():
        place(top, pdc, x, 0)

    # detector inputs
    # FULLO and TAPO of each mux run on Metal4 to the last detector's column, so both lines see
    # equal lengths and loads, and hop to the A (B) gate track at 8.9.
    xlast = xs["L"] + 0.3
    for s in (1, -1):
        hwire(top, 4, s * OUT_Y, xe + TMX["FULLO"], xlast, 0.24)
        hwire(top, 4, s * TAPO_Y, x5 + tapo_x, xlast, 0.24)
    for s, feeds in ((1, (("M", OUT_Y), ("U", OUT_Y), ("L", TAPO_Y))),
                     (-1, (("M", OUT_Y), ("U", TAPO_Y), ("L", OUT_Y)))):
        for name, y in feeds:
            x = xs[name] + 0.3
            vwire(top, 4, x, s * y, s * 8.9)
            via(top, 3, x, s * 8.9)

    # valid3, and the detectors' outputs
    xv = xs["L"] + PD_W
    v3, vin = valid3()
    place(top, v3, xv, 0)
    xr = xv + V3_W
    outs = {"PM": ("M", 0, "V1"), "PAP": ("U", 1, "V2"), "PAN": ("L", 2, "V3")}
    for name, (d, k, vname) in outs.items():  # OUT to the right edge, VALID down to valid3
        x, yo, yv = xs[d], PD_OUT_Y + 0.5 * k, PD_OUT_Y + 1.5 + 0.5 * k
        vcol, vrow = vin[vname]
        vwire(top, 2, x + PD_COL["exit"], PD_OUT_Y, yo)
        via(top, 2, x + PD_COL["exit"], yo)
        hwire(top, 3, yo, x + PD_COL["exit"], xr)
        label(top, "m3", name, xr, yo)
        vwire(top, 2, x + PD_COL["VALID"], 5.3, yv)
        via(top, 2, x + PD_COL["VALID"], yv)
        hwire(top, 3, yv, x + PD_COL["VALID"], xv + vcol)
        vwire(top, 2, xv + vcol, vrow, yv)
        via(top, 2, xv + vcol, yv)

    # VALID
    yq = PD_OUT_Y + 3.0
    vcol, vrow = vin["VALID"]
    vwire(top, 2, xv + vcol, vrow, yq)
    via(top, 2, xv + vcol, vrow)
    via(top, 2, xv + vcol, yq)
    hwire(top, 3, yq, xv + vcol, xr)
    label(top, "m3", "VALID", xr, yq)

    # XDM's own VALID also leaves for its up-shifter, one track above VALID
    ym, xm = yq + 0.5, xs["M"] + PD_COL["VALID"]
    vwire(top, 2, xm, PD_OUT_Y + 1.5, ym)
    via(top, 2, xm, ym)
    hwire(top, 3, ym, xm, xr)
    label(top, "m3", "VALIDM", xr, ym)

    # supplies: line N's rows run on under valid3, both lines' joined at the right edge
    for y in (-VSS_Y, -VDDA_Y):
        hwire(top, 3, y, xv, xr)
    for x, y in ((xr - 1.0, VSS_Y), (xr - 0.5, VDDA_Y)):
        vwire(top, 2, x, -y, y)
        via(top, 2, x, y)
        via(top, 2, x, -y)
    hwire(top, 3, VSS_Y, xv, xr)
    hwire(top, 3, VDDA_Y, xv, xr)
    label(top, "m3", "VSS", xr, VSS_Y)
    label(top, "m3", "VDDA", xr, VDDA_Y)

    # input labels
    for name, y in (("CTLP", 4.8), ("CTLN", 5.3), ("VBN", -7.7)):
        label(top, "m3", name, X_LEFT, y)
    label(top, "m4", "FIRE", X_LEFT, 0.0)
    for b in range(5):
        label(top, "m3", f"TRIM{b}", X_LEFT, TRIM_Y + TRIM_TRACK[b])

    ly.write(path)
    return top


Y_TOP = TRIM_Y + trim_row(len(TRIM_ROWS)) + 1.0

if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/mikaso_core.gds")
