# ---------------------------------------------------------------------------
# test_measure.py  known answers and garbled inputs of mikaso.measure
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from mikaso import measure as M

N = 1024
BIN = 137
IDEAL_SNDR = 6.02 * 10 + 1.76          # 61.96 dB


def quantise(x, transitions=None):
    """Codes of x in LSB, the transition into code k at T_k (ideal: k)."""
    t = np.arange(1, 1024, dtype=float) if transitions is None else transitions
    return np.searchsorted(t, np.asarray(x), side="right")


def sine(amplitude=511.5, bin_=BIN, n=N, offset=512.25, phase=0.3):
    # A generic phase and offset are used because with phase 0 and the offset on a transition the
    # samples pair up, and an ideal quantiser then reads up to 0.4 dB away from 6.02 N + 1.76.
    return M.sine_inputs(n, amplitude, offset, bin_, phase)


# ---- SNDR, SFDR, ENOB, spectrum ----

def test_ideal_quantiser_full_scale_sndr():
    assert M.sndr_db(quantise(sine()), BIN) == pytest.approx(IDEAL_SNDR, abs=0.3)


def test_enob_of_the_ideal_quantiser_is_ten_bits():
    assert M.enob(M.sndr_db(quantise(sine()), BIN)) == pytest.approx(10.0, abs=0.05)
    assert M.enob(55.0) == pytest.approx((55.0 - 1.76) / 6.02)
    for bad in (float("nan"), None, "55", [55.0]):
        with pytest.raises(ValueError):
            M.enob(bad)


@pytest.mark.parametrize("sigma", [1.0, 3.0])
def test_sndr_with_known_gaussian_noise(sigma):
    rng = np.random.default_rng(20240101)
    amp = 480.0                           # no clipping at 4 sigma
    codes = quantise(sine(amp) + rng.normal(0.0, sigma, N))
    expected = 10 * math.log10((amp ** 2 / 2) / (1 / 12 + sigma ** 2))
    assert M.sndr_db(codes, BIN) == pytest.approx(expected, abs=0.5)


def test_halving_the_amplitude_drops_sndr_by_6_db():
    full = M.sndr_db(quantise(sine(511.5)), BIN)
    half = M.sndr_db(quantise(sine(511.5 / 2)), BIN)
    assert full - half == pytest.approx(6.02, abs=0.5)


@pytest.mark.parametrize("given", [136, 138, 274, 411, 1])
def test_a_sine_at_another_bin_than_the_given_one_fails(given):
    with pytest.raises(ValueError, match="not the signal bin"):
        M.sndr_db(quantise(sine()), given)
    with pytest.raises(ValueError, match="not the signal bin"):
        M.sfdr_db(quantise(sine()), given)


def test_swapped_arguments_fail():
    codes = quantise(sine())
    with pytest.raises(ValueError):
        M.sndr_db(BIN, codes)


def test_sfdr_of_a_known_third_harmonic():
    # A third harmonic 40 dB down (4.8 LSB at bin 411) stands far above the quantiser's own spurs.
    # A wrong power or amplitude scale would read 20 or 80 dB.
    x = sine(480.0) + 4.8 * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N + 0.9)
    assert M.sfdr_db(quantise(x), BIN) == pytest.approx(40.0, abs=0.5)


def test_sfdr_takes_the_largest_spur_not_the_sum_of_the_others():
    # A third harmonic 60 dB down (0.48 LSB) under 1 LSB rms of noise. The noise summed over every
    # bin would read about 50 dB.
    rng = np.random.default_rng(7)
    x = sine(480.0) + 0.48 * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N) + rng.normal(0.0, 1.0, N)
    codes = quantise(x)
    assert M.sfdr_db(codes, BIN) == pytest.approx(60.0, abs=1.0)
    noise = 1 / 12 + 1.0 + 0.48 ** 2 / 2          # quantisation, Gaussian, the harmonic (LSB^2)
    assert M.sndr_db(codes, BIN) == pytest.approx(10 * math.log10(480 ** 2 / 2 / noise), abs=0.5)


def test_sfdr_counts_the_nyquist_bin():
    # An alternating +-3 LSB pattern is sampled at its peaks, so its power at bin n/2 is 9 LSB^2,
    # twice that of a 3 LSB sine, and SFDR is 10 log10((480^2 / 2) / 9) = 41.1 dB.
    x = sine(480.0) + 3.0 * (-1.0) ** np.arange(N)
    assert M.sfdr_db(quantise(x), BIN) == pytest.approx(10 * math.log10(480 ** 2 / 2 / 9), abs=0.5)


def test_spectrum_dbfs_of_full_and_half_scale_sines():
    s = M.spectrum_dbfs(quantise(sine(511.5)))
    assert len(s) == N // 2 + 1
    assert int(np.argmax(s[1:])) + 1 == BIN
    assert s[BIN] == pytest.approx(20 * math.log10(511.5 / 512), abs=0.05)
    assert M.spectrum_dbfs(quantise(sine(256.0)))[BIN] == pytest.approx(-6.02, abs=0.05)
    # bin 0: the offset from mid-scale 511.5; a constant 767 is 255.5 LSB above it
    assert M.spectrum_dbfs([767] * N)[0] == pytest.approx(20 * math.log10(255.5 / 512), abs=1e-6)


# ---- comparisons and agreement ----

def test_comparisons_mean_known_list():
    assert M.comparisons_mean([9, 8, 10, 7]) == pytest.approx(8.5)
    assert M.comparisons_mean(np.array([1, 10, 10])) == pytest.approx(7.0)
    assert M.comparisons_mean([11, 9]) == pytest.approx(10.0)


def test_count_differences_known_lists():
    d = M.count_differences([9, 8, 10, 7], [9, 9, 8, 7])
    assert d.diffs == [0, -1, 2, 0] and d.mean == pytest.approx(0.25)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_difference_negative_largest_in_both_orders(reverse):
    a = [10, 20, 30, 40, 50]
    b = [11, 23, 30, 38, 50]            # a - b = -1, -3, 0, +2, 0: the worst is -3
    if reverse:
        a, b = a[::-1], b[::-1]
    w = M.worst_difference(a, b)
    assert (w.size, w.signed, w.index) == (3, -3, 3 if reverse else 1)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_difference_positive_largest_either_list_first(swap):
    a = [100, 205, 300, 398]
    b = [100, 200, 302, 400]            # a - b = 0, +5, -2, -2: the worst is +5
    w = M.worst_difference(b, a) if swap else M.worst_difference(a, b)
    assert (w.size, w.index) == (5, 1)
    assert w.signed == (-5 if swap else 5)


# ---- DNL and INL ----

HIST_N = 1 << 17        # about 80 hits a mid-scale code, 0.01 LSB of error
HIST_CYCLES = 4099      # prime, every phase once
HIST_AMP = 520.0        # overdrives both ends by about 8 LSB


def hist_sine():
    return M.sine_inputs(HIST_N, HIST_AMP, 512.0, HIST_CYCLES, 0.3)


def test_dnl_inl_of_an_ideal_quantiser():
    lin = M.dnl_inl_histogram(quantise(hist_sine()))
    assert list(lin.dnl_codes) == list(range(1, 1023))
    assert list(lin.inl_codes) == list(range(1, 1024))
    assert np.max(np.abs(lin.dnl)) < 0.05
    assert np.max(np.abs(lin.inl)) < 0.05
    assert lin.inl[0] == 0.0 and lin.inl[-1] == 0.0
    assert lin.missing == [] and int(lin.hits.sum()) == HIST_N


@pytest.mark.parametrize("code", [300, 700])
def test_one_code_widened_by_half_an_lsb(code):
    t = np.arange(1, 1024, dtype=float)
    t[code] += 0.5                      # the transition into code + 1 half an LSB up
    lin = M.dnl_inl_histogram(quantise(hist_sine(), t))
    dnl = dict(zip(lin.dnl_codes.tolist(), lin.dnl))
    assert dnl[code] == pytest.approx(0.5, abs=0.05)
    assert dnl[code + 1] == pytest.approx(-0.5, abs=0.05)
    others = [v for k, v in dnl.items() if k not in (code, code + 1)]
    assert max(abs(v) for v in others) < 0.05
    inl = dict(zip(lin.inl_codes.tolist(), lin.inl))
    assert inl[code + 1] == pytest.approx(0.5, abs=0.05)   # the moved transition, above the line
    assert lin.inl_codes[int(np.argmax(lin.inl))] == code + 1


def test_a_missing_code_is_reported():
    t = np.arange(1, 1024, dtype=float)
    t[499] += 1.0                       # the transition into code 500 moves onto the one into 501
    lin = M.dnl_inl_histogram(quantise(hist_sine(), t))
    dnl = dict(zip(lin.dnl_codes.tolist(), lin.dnl))
    assert lin.missing == [500]
    assert dnl[500] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[499] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("amp", [500.0, 600.0])
def test_a_sine_that_misses_an_end_fails(amp):
    x = M.sine_inputs(HIST_N, amp, 512.0 if amp < 512 else 800.0, HIST_CYCLES, 0.3)
    with pytest.raises(ValueError, match="overdrive"):
        M.dnl_inl_histogram(quantise(x))


# ---- missing and garbled inputs ----

GOOD = quantise(sine()).tolist()
BAD_CODE_LISTS = {
    "empty": [],
    "none": None,
    "string": "1 2 3",
    "nan": GOOD[:-1] + [float("nan")],
    "fraction": GOOD[:-1] + [511.5],
    "negative": GOOD[:-1] + [-1],
    "above the range": GOOD[:-1] + [1024],
    "a word": GOOD[:-1] + ["512"],
    "a bool": GOOD[:-1] + [True],
    "short": GOOD[:-1],
}


@pytest.mark.parametrize("name", sorted(BAD_CODE_LISTS))
def test_garbled_codes_fail_sndr_sfdr_spectrum(name):
    bad = BAD_CODE_LISTS[name]
    with pytest.raises(ValueError):
        M.sndr_db(bad, BIN)
    with pytest.raises(ValueError):
        M.sfdr_db(bad, BIN)
    if name != "short":                  # an odd length of 1023 is not a spectrum either
        with pytest.raises(ValueError):
            M.spectrum_dbfs(bad)
    with pytest.raises(ValueError):
        M.spectrum_dbfs(GOOD[:-1])


@pytest.mark.parametrize("bin_", [0, 512, 513, -137, 137.0, None, True])
def test_a_bin_outside_1_to_n_half_minus_1_fails(bin_):
    with pytest.raises(ValueError):
        M.sndr_db(GOOD, bin_)


def test_a_constant_input_fails():
    with pytest.raises(ValueError):
        M.sndr_db([512] * N, BIN)


@pytest.mark.parametrize("bad", [[], None, [9, 0], [9, 12], [9, 8.5], [9, float("nan")], ["9"], [True]])
def test_garbled_counts_fail(bad):
    with pytest.raises(ValueError):
        M.comparisons_mean(bad)
    with pytest.raises(ValueError):
        M.count_differences(bad, [9] * (len(bad) if bad else 1))


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError, match="lengths differ"):
        M.worst_difference([1, 2, 3], [1, 2])
    with pytest.raises(ValueError, match="lengths differ"):
        M.count_differences([9, 9], [9, 9, 9])


@pytest.mark.parametrize("bad", [[], [1, 1024], [1, -1], [1, float("nan")], [1, 2.5], None])
def test_garbled_codes_fail_worst_difference_and_histogram(bad):
    with pytest.raises(ValueError):
        M.worst_difference(bad, [1] * (len(bad) if bad else 1))
    with pytest.raises(ValueError):
        M.dnl_inl_histogram(bad)


# ---- a run's file and the stimulus ----

def test_read_conversions(tmp_path):
    f = tmp_path / "run.txt"
    f.write_text("# code ncomp ninv\n511 9 0\n\n1023 10 1  # the top\n0 1 0\n")
    r = M.read_conversions(f)
    assert r.codes == [511, 1023, 0] and r.ncomp == [9, 10, 1] and r.ninv == [0, 1, 0]


@pytest.mark.parametrize("text", ["", "# nothing\n", "511 9\n", "511 9 0 4\n", "511 nine 0\n",
                                  "511.5 9 0\n", "1024 9 0\n", "511 12 0\n", "511 0 0\n", "511 3 4\n",
                                  "511 9 0\nnan 9 0\n"])
def test_garbled_run_file_fails(tmp_path, text):
    f = tmp_path / "run.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        M.read_conversions(f)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        M.read_conversions(tmp_path / "absent.txt")


def test_sine_inputs_known_values():
    x = M.sine_inputs(8, 2.0, 1.0, 1)
    assert x == pytest.approx([1.0, 1 + math.sqrt(2), 3.0, 1 + math.sqrt(2), 1.0,
                               1 - math.sqrt(2), -1.0, 1 - math.sqrt(2)])
    for bad in [(0, 1.0, 0.0, 1), (8, float("nan"), 0.0, 1), (8, 1.0, 0.0, 0), (8, -1.0, 0.0, 1)]:
        with pytest.raises(ValueError):
            M.sine_inputs(*bad)
