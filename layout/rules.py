# ---------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------
import math
import sys

import klayout.db as db

# ---- Layers (the kit's layer map) ----------------------------------------

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": (8, 0)}

# ---- Rules ------------------------------------------------------------------

LU_B = 20.0

#           rule      layer        (gds)       wider  run   bar
SPACING = [("M1.e",   "Metal1",    (8, 0),     0.30,  1.0,  0.22),
           ("M1.f",   "Metal1",    (8, 0),     10.0,  10.0, 0.60),
           ("M2.e",   "Metal2",    (10, 0),    0.39,  1.0,  0.24),
           ("M2.f",   "Metal2",    (10, 0),    10.0,  10.0, 0.60),
           ("M3.e",   "Metal3",    (30, 0),    0.39,  1.0,  0.24),
           ("M3.f",   "Metal3",    (30, 0),    10.0,  10.0, 0.60),
           ("M4.e",   "Metal4",    (50, 0),    0.39,  1.0,  0.24),
           ("M4.f",   "Metal4",    (50, 0),    10.0,  10.0, 0.60),
           ("M5.e",   "Metal5",    (67, 0),    0.39,  1.0,  0.24),
           ("M5.f",   "Metal5",    (67, 0),    10.0,  10.0, 0.60),
           ("TM2.bR", "TopMetal2", (134, 0),   5.0,   50.0, 5.00)]

# Neighbours are searched out to twice the bar, so that a passing cell still shows its figure.
WINDOW = 2.0
STEP = 0.005
CIRCLE = 256


class Unmeasurable(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ---- LU.b -------------------------------------------------------------------

def circle(radius, dbu):
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * i / CIRCLE)),
                                round(r * math.sin(2 * math.pi * i / CIRCLE))) for i in range(CIRCLE)])


def tie_distance(layout, cell):
    """Largest distance in um from N+ active outside n-well to the nearest substrate tie, or None."""
    activ = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise Unmeasurable("N+ active outside n-well and no substrate tie")

    def covered(distance):
        return (nplus - ties.minkowski_sum(circle(distance, layout.dbu))).is_empty()

    # The circle is inscribed, so the figure errs high by less than 0.002 um at 20 um.
    low, high = 0.0, cell.dbbox().perimeter()
    if covered(low):
        return 0.0
    if not covered(high):
        raise Unmeasurable("N+ active beyond the cell's own size from every tie")
    while high - low > STEP:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# ---- Wide-line spacing ----------------------------------------------------

def wide_spacing(layout, cell, layer, wider, run, bar):
    """(smallest spacing in um beside a wide line within WINDOW x bar or None, whether any wide line)."""
    metal = region(layout, cell, layer).merged()
    half = round(wider / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, False
    # Unshielded, because a wide line's own edge in both layers would hide its neighbour.
    pairs = metal.separation_check(wide, round(WINDOW * bar / layout.dbu), False, db.Region.Euclidian,
                                   None, round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return None, True
    return min(pair.distance() for pair in pairs) * layout.dbu, True


# ---- Report -------------------------------------------------------------------

def drawn_cells(layout):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unmeasurable(f"{len(tops)} top cells, expected one")
    found, stack = [], [tops[0]]
    while stack:
        cell = stack.pop()
        # Kit PCells and library cells are measured inside the cells that place them.
        if cell.is_proxy() or cell in found or cell.bbox().empty():
            continue
        found.append(cell)
        stack += [layout.cell(i) for i in cell.each_child_cell()]
    return found[:1] + sorted(found[1:], key=lambda c: c.name)


def measure(path):
    """Rows (cell, rule, layer, figure or None, text, bar, failed) of every drawn cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}") from None
    present = {(info.layer, info.datatype) for info in
               (layout.get_info(i) for i in layout.layer_indexes())}
    missing = [name for name, layer in REQUIRED.items() if layer not in present]
    if missing:
        raise Unmeasurable(f"{path} holds no {', '.join(missing)}")

    cells = drawn_cells(layout)
    rows = []
    for cell in cells:
        distance = tie_distance(layout, cell)
        text = "no N+ active" if distance is None else f"{distance:.2f}"
        rows.append((cell.name, "LU.b", "Activ", distance, text, LU_B,
                     distance is not None and distance > LU_B))
        for rule, name, layer, wider, run, bar in SPACING:
            if layout.find_layer(*layer) is None:
                rows.append((cell.name, rule, name, None, "not drawn", bar, False))
                continue
            spacing, any_wide = wide_spacing(layout, cell, layer, wider, run, bar)
            if not any_wide:
                text = f"no line > {wider:g}"
            elif spacing is None:
                text = f"none < {WINDOW * bar:g}"
            else:
                text = f"{spacing:.3f}"
            rows.append((cell.name, rule, name, spacing, text, bar,
                         spacing is not None and spacing < bar - 1e-9))
    return cells[0].name, rows


def worst(rows):
    """The worst row: the largest tie distance, or the spacing least over its bar."""
    measured = [r for r in rows if r[3] is not None]
    if not measured:
        return None
    if measured[0][1] == "LU.b":
        return max(measured, key=lambda r: r[3])
    return min(measured, key=lambda r: r[3] / r[5])


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        top, rows = measure(argv[1])
    except Unmeasurable as error:
        print(f"rules: cannot measure: {error}")
        return 1
    cells = list(dict.fromkeys(r[0] for r in rows))
    failed = [r for r in rows if r[6]]

    print(f"rules: {argv[1]}, top cell {top}, {len(cells)} drawn cells, figures in um")
    width = max(len(c) for c in cells) + 2
    print(f"{'cell':<{width}}{'LU.b (<= 20)':>14}    closest space beside a wide line")
    for cell in cells:
        own = [r for r in rows if r[0] == cell]
        tie = own[0]
        space = worst([r for r in own if r[1] != "LU.b"])
        close = f"{space[1]} {space[4]} (>= {space[5]:g})" if space else "none within 2x bar"
        bad = " FAIL" if any(r[6] for r in own) else ""
        print(f"{cell:<{width}}{tie[4]:>14}    {close}{bad}")

    print("worst over every cell:")
    print(f"  {'rule':<8}{'layer':<11}{'figure':>14}  {'bar':<9}{'cell':<{width}}result")
    for rule in ["LU.b"] + [s[0] for s in SPACING]:
        group = [r for r in rows if r[1] == rule]
        row = worst(group) or group[0]
        sign = "<=" if rule == "LU.b" else ">="
        where = row[0] if row[3] is not None else ""
        result = "FAIL" if any(r[6] for r in group) else "pass"
        print(f"  {rule:<8}{row[2]:<11}{row[4]:>14}  {sign + ' ' + format(row[5], 'g'):<9}{where:<{width}}{result}")

    print(f"rules: FAIL, {len(failed)} violation(s)" if failed else "rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
