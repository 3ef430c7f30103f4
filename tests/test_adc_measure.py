"""Tests of the adc bench's own measurements: known answers, both orders, garbled inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc  # noqa: E402
import adc_deck  # noqa: E402


def test_ideal_code_known_answers():
    # architecture section 1: floor(512 + 1024 * frac), clamped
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
