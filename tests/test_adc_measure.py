# ---------------------------------------------------------------------------
# test_adc_measure.py  the adc bench's own measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc  # noqa: E402
import adc_deck  # noqa: E402


def test_ideal_code_known_answers():
    # floor(512 + 1024 frac), clamped
    assert [adc_deck.ideal_code(f) for f in (-0.47, -0.31, -0.12, -0.0007, 0.0013, 0.18, 0.33, 0.47)] == \
        [30, 194, 389, 511, 513, 696, 849, 993]
    assert adc_deck.ideal_code(-0.6) == 0 and adc_deck.ideal_code(0.6) == 1023


def test_capture_margin_known_answer():
    # fire at 100 ns, VALID rises at 250 ns, capture edge at 517 ns: margin 267 ns
    margins, missed = adc.capture_margins([100e-9], [250e-9], [517e-9])
    assert missed == 0 and margins == pytest.approx([267.0])


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_margin_is_found_in_either_order(order):
    fires = [100e-9, 1000e-9]
    clks = [517e-9, 1417e-9]
    valids = [150e-9, 1300e-9] if order == 0 else [450e-9, 1050e-9]
    margins, _ = adc.capture_margins(fires, valids, clks)
    assert min(margins) == pytest.approx(117.0 if order == 0 else 67.0)


def test_a_valid_after_the_capture_edge_is_missed_not_a_margin():
    margins, missed = adc.capture_margins([100e-9], [600e-9], [517e-9])
    assert margins == [] and missed == 1


def test_a_fire_with_no_capturing_edge_fails():
    with pytest.raises(ValueError):
        adc.capture_margins([100e-9], [200e-9], [50e-9])


def test_edges_and_bits():
    t = np.arange(6.0)
    x = np.array([0, 0, 1, 1, 0, 1], dtype=bool)
    assert list(adc.edges(t, x)) == [2.0, 5.0]
    assert list(adc.edges(t, x, rising=False)) == [4.0]
    w = {"a": np.array([1, 0], bool), "b": np.array([0, 1], bool), "c": np.array([1, 1], bool)}
    assert adc.bits(w, ["a", "b", "c"], 0) == 0b101
    assert adc.bits(w, ["a", "b", "c"], 1) == 0b011


def test_cases_file_is_read(tmp_path):
    assert len(adc.read_cases()) == 8
    good = tmp_path / "ok.txt"
    good.write_text("# c\n" + "\n".join(["0.1"] * 8) + "\n")
    assert adc.read_cases(good) == [0.1] * 8


@pytest.mark.parametrize("text", ["0.1\n" * 7, "0.1\n" * 7 + "x\n", ""])
def test_garbled_or_short_cases_fail(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(SystemExit):
        adc.read_cases(bad)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        adc.read_cases(tmp_path / "none.txt")


# ---- top-node gain k (design review R4) ----

def test_top_gain_known_answer():
    # TOPN - TOPP rises by 0.9 * 16 mV for a +16 mV input step
    assert adc.top_gain(0.010, 0.010 + 0.9 * 0.016, 16.0) == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("y0, y1, step", [
    (0.010, 0.010 - 0.9 * 0.016, 16.0),     # swapped sign
    (0.010, 0.010 + 0.9 * 0.032, 16.0),     # step read as half its size: k 1.8
    (0.010, 0.010 + 0.9 * 0.008, 16.0),     # step read as twice its size: k 0.45
    (0.010, 0.010, 16.0),                   # no response
])
def test_top_gain_rejects_a_wrong_sign_or_a_factor_of_two(y0, y1, step):
    with pytest.raises(ValueError):
        adc.top_gain(y0, y1, step)


@pytest.mark.parametrize("step", [0.0, -16.0, float("nan")])
def test_top_gain_needs_a_positive_step(step):
    with pytest.raises(ValueError):
        adc.top_gain(0.0, 0.0144, step)


# ---- trim range and step, a linear estimate (F8) ----

def test_range_from_skews_known_answer():
    # 1.5 ns/mV gain; TRIM 0 and 31 skews 18 ns and -18 ns apart: range 24 mV, step 24/31 mV
    rng, step, gain = adc.range_from_skews(18.0, -18.0, 0.3, 0.3 + 1.5 * 4, 4.0)
    assert gain == pytest.approx(1.5)
    assert rng == pytest.approx(24.0)
    assert step == pytest.approx(24.0 / 31)


def test_range_from_skews_is_the_same_either_way_round():
    a = adc.range_from_skews(18.0, -18.0, 0.0, 6.0, 4.0)
    b = adc.range_from_skews(-18.0, 18.0, 0.0, 6.0, 4.0)
    assert a == pytest.approx(b)


@pytest.mark.parametrize("g0, g1", [(6.0, 0.0), (1.0, 1.0)])
def test_range_from_skews_rejects_a_gain_that_is_not_positive(g0, g1):
    with pytest.raises(adc.NgspiceError):
        adc.range_from_skews(18.0, -18.0, g0, g1, 4.0)


# ---- VDDA droop and its code error (design review R7) ----

def _droop_case(dips):
    """Two comparisons with VDDA dips of the given volts inside the races.

    The 5 mV dip between the comparisons and the 4 mV dips after each decision must not count.
    """
    t = np.arange(0, 1500e-9, 1e-9)
    dv = np.zeros_like(t)
    dv[300] = -dips[0]
    dv[1200] = -dips[1]
    dv[700] = -5e-3
    dv[450] = dv[1350] = -4e-3
    return t, dv, [100e-9, 1000e-9], [400e-9, 1300e-9], [517e-9, 1417e-9]


def test_droop_errors_known_answer():
    t, dv, fires, valids, clks = _droop_case([0.2e-3, 0.1e-3])
    droops, means, peaks = adc.droop_errors(t, dv, fires, valids, clks, [993, 512], 0.8)
    assert droops == pytest.approx([0.2, 0.1])
    # 0.2 mV * |2*993 - 1023| / (2 * 0.8 V) = 0.1204 LSB; at D = 512 the DAC term is 1/1024 of VDDA
    assert peaks == pytest.approx([0.2e-3 * 963 / 1.6, 0.1e-3 * 1 / 1.6])
    # a 1 ns triangle of 0.2 mV in a 300 ns race: mean 0.2 mV * 1 ns / 300 ns
    assert means == pytest.approx([0.2e-3 / 300 * 963 / 1.6, 0.1e-3 / 300 * 1 / 1.6], rel=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_droop_errors_worst_in_either_order(order):
    dips = [0.3e-3, 0.1e-3] if order == 0 else [0.1e-3, 0.3e-3]
    t, dv, fires, valids, clks = _droop_case(dips)
    droops, means, peaks = adc.droop_errors(t, dv, fires, valids, clks, [993, 993], 0.8)
    assert max(droops) == pytest.approx(0.3)
    assert max(peaks) == pytest.approx(0.3e-3 * 963 / 1.6)
    assert max(means) == pytest.approx(0.3e-3 / 300 * 963 / 1.6, rel=0.01)


def test_droop_after_the_decision_or_between_comparisons_is_not_counted():
    t, dv, fires, valids, clks = _droop_case([0.0, 0.0])
    droops, means, peaks = adc.droop_errors(t, dv, fires, valids, clks, [993, 30], 0.8)
    assert droops == [0.0, 0.0] and means == [0.0, 0.0] and peaks == [0.0, 0.0]


def test_without_valid_the_window_runs_to_the_capture():
    t, dv, fires, valids, clks = _droop_case([0.0, 0.0])
    droops, _, _ = adc.droop_errors(t, dv, fires, [], clks, [993, 30], 0.8)
    assert droops == pytest.approx([4.0, 4.0])


def test_a_rise_of_vdda_is_no_droop_but_still_an_error():
    t, dv, fires, valids, clks = _droop_case([-0.2e-3, 0.0])     # VDDA 0.2 mV high in the first race
    droops, means, peaks = adc.droop_errors(t, dv, fires, valids, clks, [993, 512], 0.8)
    assert droops[0] == 0.0 and peaks[0] == pytest.approx(0.2e-3 * 963 / 1.6)
    assert means[0] == pytest.approx(0.2e-3 / 300 * 963 / 1.6, rel=0.01)


def test_a_sustained_droop_counts_in_full_in_the_mean():
    t, dv, fires, valids, clks = _droop_case([0.0, 0.0])
    dv[100:401] -= 0.4e-3                       # VDDA 0.4 mV low through the whole first race
    droops, means, peaks = adc.droop_errors(t, dv, fires, valids, clks, [993, 993], 0.8)
    assert means[0] == pytest.approx(0.4e-3 * 963 / 1.6, rel=0.01) and peaks[0] == pytest.approx(means[0])
    assert means[1] == 0.0


def test_droop_errors_fail_on_missing_inputs():
    t, dv, fires, valids, clks = _droop_case([0.1e-3, 0.1e-3])
    with pytest.raises(ValueError):
        adc.droop_errors(t, dv, fires, valids, clks, [993], 0.8)            # a code short
    with pytest.raises(ValueError):
        adc.droop_errors(t, dv, fires, valids, [50e-9], [993, 993], 0.8)    # no capturing edge
    with pytest.raises(ValueError):
        adc.droop_errors(t[:50], dv[:50], fires, valids, clks, [993, 993], 0.8)   # no sample in a race


# ---- operating point to .ic ----

RAW = """Title: * test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(xa.topp)\tvoltage
\t2\tvdda#branch\tcurrent
\t3\tv(n.xa.xm1.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t8.000000000000000e-01
\t4.700000000000000e-01
\t-1.5e-06
\t1.2e+00
"""


def test_operating_point_known_answer():
    op = adc_deck.read_operating_point(RAW)
    assert op == {"vdda": 0.8, "xa.topp": 0.47, "n.xa.xm1.nsg13_lv_nmos#gp": 1.2}
    lines = adc_deck.ic_lines(op)
    assert lines.startswith(".ic ") and "v(xa.topp)=0.47" in lines and "v(vdda)=0.8" in lines
    assert "branch" not in lines


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    RAW.replace("No. Points: 1", "No. Points: 2"),        # not one point
    RAW.replace("\t4.700000000000000e-01\n", ""),         # a value missing
    RAW.replace("\t1\tv(xa.topp)\tvoltage", "\t1 v(xa.topp)"),   # a garbled variable line
    RAW.replace("Values:", "Valuez:"),                    # no values
])
def test_garbled_operating_point_fails(text):
    with pytest.raises(ValueError):
        adc_deck.read_operating_point(text)


def test_ic_lines_hold_every_node_eight_a_line():
    op = {f"n{i}": i * 0.1 for i in range(20)}
    lines = adc_deck.ic_lines(op).splitlines()
    assert len(lines) == 3 and all(l.startswith(".ic ") for l in lines)
    assert sum(l.count("=") for l in lines) == 20


# ---- development subset and bias ----

def test_subset_known_answers():
    assert adc.parse_subset(None) == list(range(8))
    assert adc.parse_subset("") == list(range(8))
    assert adc.parse_subset("7,0,7") == [0, 7]


@pytest.mark.parametrize("text", ["8", "-1", "a", "1,,2", ","])
def test_garbled_subset_fails(text):
    with pytest.raises(SystemExit):
        adc.parse_subset(text)


def test_ibias_setting_known_answers():
    assert adc.ibias_setting("30n") == "30n" and adc.ibias_setting(" 3.2e-8 ") == "3.2e-8"


@pytest.mark.parametrize("text", ["", "30", "30 nA", "-30n", "0.5n", "2u", "30m", "n"])
def test_garbled_or_out_of_range_ibias_fails(text):
    with pytest.raises(SystemExit):
        adc.ibias_setting(text)
