# ---------------------------------------------------------------------------
# test_rules.py  drawn cases of the kit's two rules
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

ACTIV, PSD, METAL1, METAL3, TOPMETAL2 = (1, 0), (14, 0), (8, 0), (30, 0), (134, 0)


# ---- Drawing ----------------------------------------------------------------

def draw(path, shapes, child=()):
    """Top cell 'top' with (layer, x0, y0, x1, y1) boxes in um, and a child cell 'block' if given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def put(cell, boxes):
        for layer, *box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    put(top, shapes)
    if child:
        block = layout.create_cell("block")
        put(block, child)
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(0, 30))))
    layout.write(str(path))
    return path


def tie(x, y):
    """A substrate tie and a narrow Metal1 wire, which every drawn cell holds."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (METAL1, x, y + 3, x + 10, y + 3.2)]


def base():
    """One N+ area 5 um from its tie and a narrow Metal1 wire: a clean cell."""
    return tie(0, 0) + [(ACTIV, 5, 0, 6, 1)]


def lines(layer, width, space, run, y=10):
    return [(layer, 0, y, run, y + width), (layer, 0, y + width + space, run, y + 2 * width + space)]


# ---- Running the script -----------------------------------------------------

def rules(path):
    done = subprocess.run([PYTHON, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def worst(output, rule):
    """(figure text, bar, cell, result) from the script's closing table."""
    for line in output.splitlines():
        m = re.match(rf"^  {re.escape(rule)}\s+\S+\s+(.+?)\s+([<>]= \S+)\s+(\S*)\s*(pass|FAIL)$", line)
        if m:
            return m[1], m[2], m[3], m[4]
    raise AssertionError(f"no {rule} line in:\n{output}")


def figure(output, rule):
    return float(worst(output, rule)[0])


# ---- LU.b -------------------------------------------------------------------

def test_clean_cell_passes(tmp_path):
    code, out = rules(draw(tmp_path / "clean.gds", base()))
    assert code == 0, out
    assert figure(out, "LU.b") == pytest.approx(5.0, abs=0.01)
    assert worst(out, "M1.e")[0] == "no line > 0.3"
    assert out.rstrip().endswith("rules: pass")


def test_nplus_25um_from_the_only_tie_fails(tmp_path):
    code, out = rules(draw(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, 20, 0, 26, 1)]))
    assert code == 1, out
    assert figure(out, "LU.b") == pytest.approx(25.0, abs=0.01)
    assert worst(out, "LU.b")[3] == "FAIL"


def test_nplus_15um_from_its_tie_passes(tmp_path):
    code, out = rules(draw(tmp_path / "near.gds", tie(0, 0) + [(ACTIV, 10, 0, 16, 1)]))
    assert code == 0, out
    assert figure(out, "LU.b") == pytest.approx(15.0, abs=0.01)


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 30, 0, 31, 1), ((31, 0), 29, -1, 32, 2)]
    code, out = rules(draw(tmp_path / "nwell.gds", shapes))
    assert code == 0, out
    assert worst(out, "LU.b")[0] == "no N+ active"


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farthest_area_in_either_order(tmp_path, order):
    areas = [(ACTIV, 12, 0, 13, 1), (ACTIV, 0, 17, 1, 19)][::order]
    code, out = rules(draw(tmp_path / "two.gds", tie(0, 0) + areas))
    assert code == 0, out
    assert figure(out, "LU.b") == pytest.approx(18.0, abs=0.01)


def test_a_child_cell_is_measured_on_its_own(tmp_path):
    # the child's N+ is 8 um from the parent's tie, but the child alone holds no tie
    code, out = rules(draw(tmp_path / "child.gds", base(), child=[(ACTIV, 0, -22, 1, -21)]))
    assert code == 1
    assert "cannot measure" in out and "no substrate tie" in out


# ---- Wide-line spacing ----------------------------------------------------

def test_metal1_wide_lines_at_0u2_fail(tmp_path):
    code, out = rules(draw(tmp_path / "m1.gds", base() + lines(METAL1, 0.4, 0.2, 2.0)))
    assert code == 1, out
    assert figure(out, "M1.e") == pytest.approx(0.2, abs=0.001)
    assert worst(out, "M1.e")[1:] == (">= 0.22", "top", "FAIL")


def test_metal1_wide_lines_at_0u25_pass(tmp_path):
    code, out = rules(draw(tmp_path / "m1ok.gds", base() + lines(METAL1, 0.4, 0.25, 2.0)))
    assert code == 0, out
    assert figure(out, "M1.e") == pytest.approx(0.25, abs=0.001)


def test_metal1_narrow_lines_or_a_short_run_pass(tmp_path):
    narrow = lines(METAL1, 0.28, 0.2, 2.0)
    short = lines(METAL1, 0.4, 0.2, 0.9, y=20)
    code, out = rules(draw(tmp_path / "m1short.gds", base() + narrow + short))
    assert code == 0, out


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_takes_the_closest_pair_in_either_order(tmp_path, order):
    pairs = [lines(METAL1, 0.4, 0.3, 2.0, y=10), lines(METAL1, 0.4, 0.24, 2.0, y=20)][::order]
    code, out = rules(draw(tmp_path / "pairs.gds", base() + pairs[0] + pairs[1]))
    assert code == 0, out
    assert figure(out, "M1.e") == pytest.approx(0.24, abs=0.001)


def test_metal3_11um_lines_at_0u5_fail(tmp_path):
    code, out = rules(draw(tmp_path / "m3.gds", base() + lines(METAL3, 11.0, 0.5, 12.0)))
    assert code == 1, out
    assert figure(out, "M3.f") == pytest.approx(0.5, abs=0.001)
    assert worst(out, "M3.f")[3] == "FAIL"
    assert worst(out, "M3.e")[3] == "pass"


def test_metal3_11um_lines_at_0u7_pass(tmp_path):
    code, out = rules(draw(tmp_path / "m3ok.gds", base() + lines(METAL3, 11.0, 0.7, 12.0)))
    assert code == 0, out
    assert figure(out, "M3.f") == pytest.approx(0.7, abs=0.001)


def test_topmetal2_6um_lines_at_4um_fail(tmp_path):
    code, out = rules(draw(tmp_path / "tm2.gds", base() + lines(TOPMETAL2, 6.0, 4.0, 60.0)))
    assert code == 1, out
    assert figure(out, "TM2.bR") == pytest.approx(4.0, abs=0.001)
    assert worst(out, "TM2.bR")[3] == "FAIL"


def test_topmetal2_6um_lines_at_5u5_pass(tmp_path):
    code, out = rules(draw(tmp_path / "tm2ok.gds", base() + lines(TOPMETAL2, 6.0, 5.5, 60.0)))
    assert code == 0, out
    assert figure(out, "TM2.bR") == pytest.approx(5.5, abs=0.001)


def test_a_violation_in_a_child_cell_is_named(tmp_path):
    code, out = rules(draw(tmp_path / "childm1.gds", base(), child=base() + lines(METAL1, 0.4, 0.2, 2.0)))
    assert code == 1, out
    assert worst(out, "M1.e")[3] == "FAIL"
    block = next(line for line in out.splitlines() if line.startswith("block "))
    assert "M1.e 0.200" in block and block.endswith("FAIL")


# ---- What cannot be measured ------------------------------------------------

def test_missing_file_fails(tmp_path):
    code, out = rules(tmp_path / "absent.gds")
    assert code != 0 and "cannot measure" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    code, out = rules(path)
    assert code != 0 and "cannot measure" in out


def test_missing_layer_fails(tmp_path):
    code, out = rules(draw(tmp_path / "metal_only.gds", [(METAL1, 0, 0, 5, 0.2)]))
    assert code != 0 and "holds no Activ, pSD" in out


def test_nplus_without_any_tie_fails(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, 10, 10, 11, 11), (METAL1, 0, 3, 5, 3.2)]
    code, out = rules(draw(tmp_path / "untied.gds", shapes))
    assert code != 0 and "no substrate tie" in out
