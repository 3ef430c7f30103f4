# ---------------------------------------------------------------------------
# test_band_fit.py  arithmetic and log reading of the band fit
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import band_fit as F  # noqa: E402


# ---- statistics and band edges ----

def test_stat_known_mean_and_sample_sigma():
    s = F.stat([14.0, 15.0, 16.0])
    assert (s.n, s.mean, s.sigma, s.lo_value, s.hi_value) == (3, 15.0, 1.0, 14.0, 16.0)
    assert (s.lo, s.hi) == (11.0, 19.0)              # mean -/+ 4 sigma
    # sample sigma, n - 1
    assert F.stat([16.0, 14.0]).sigma == pytest.approx(math.sqrt(2))
    assert F.stat([1, 2, 3, 4, 5]).sigma == pytest.approx(math.sqrt(2.5))


def test_stat_needs_two_values():
    with pytest.raises(F.FitError):
        F.stat([3.0])
    with pytest.raises(F.FitError):
        F.stat([])


def test_fit_band_known_set_in_both_orders():
    low = F.stat([14.3, 15.3, 16.3])                 # 11.3 .. 19.3
    high = F.stat([20.2, 20.7, 21.2])                # 18.7 .. 22.7
    for order in ([low, high], [high, low]):
        a, b, lo, hi = F.fit_band(order)
        assert (a, b) == (11, 12)                    # floor(11.3), ceil(22.7) - 11
        assert lo == pytest.approx(11.3) and hi == pytest.approx(22.7)
    with pytest.raises(F.FitError):
        F.fit_band([])


def test_margin_sigma():
    s = F.stat([14.0, 15.0, 16.0])                   # mean 15, sigma 1
    assert F.margin_sigma([s], 10, 12) == pytest.approx(5.0)     # 5 to A = 10, 7 to A + B = 22
    assert F.margin_sigma([s], 12, 12) == pytest.approx(3.0)     # 3 to A = 12
    assert F.margin_sigma([s], 16, 10) == pytest.approx(-1.0)    # the mean lies below A
    other = F.stat([20.0, 21.0, 22.0])               # mean 21: 1 sigma to A + B = 22
    assert F.margin_sigma([s, other], 10, 12) == pytest.approx(1.0)
    assert F.margin_sigma([other, s], 10, 12) == pytest.approx(1.0)


def test_choose_tap_both_orders_and_usable():
    assert F.choose_tap({1: 8.6, 2: 9.1}, {1: True, 2: True}) == 1
    assert F.choose_tap({1: 9.1, 2: 8.6}, {1: True, 2: True}) == 2
    assert F.choose_tap({2: 8.6, 1: 9.1}, {1: True, 2: True}) == 2
    # the fewest comparisons, but A < 1: not usable
    assert F.choose_tap({0: 8.0, 3: 9.0}, {0: False, 3: True}) == 3
    assert F.choose_tap({3: 9.0, 0: 8.0}, {0: False, 3: True}) == 3
    with pytest.raises(F.FitError):
        F.choose_tap({0: 8.0}, {0: False})


# ---- figures, sar_pkg and the count ----

def test_parse_figures_refuses_garbled_lines():
    assert F.parse_figures("a = 1.5\ntrim step 1: TRIM = 16, PM = 0\nb = -2e-3\n") == {"a": 1.5, "b": -0.002}
    for text in ("tap2_pos_lsb = 17.1x\n", "tap2_pos_lsb = nan\n", "a = 1\na = 2\n"):
        with pytest.raises(F.FitError):
            F.parse_figures(text)


def test_sar_pkg_copy_holds_the_candidate_and_nothing_else():
    text = (ROOT / "rtl/sar_pkg.sv").read_text()
    bands = {0: (41, 30), 1: (20, 15), 2: (11, 13), 3: (2, 9)}
    new = F.sar_pkg_with(text, bands)
    assert F.sar_pkg_bands(new) == bands
    assert F.sar_pkg_bands(text) != bands
    assert len(new.splitlines()) == len(text.splitlines())
    changed = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert all("return 10'd" in a for a, b in changed) and len(changed) <= 8


def test_sine_inputs():
    xs = F.sine_inputs()
    assert len(xs) == 1024
    assert xs[0] == (512.0, 512)
    codes = [c for _, c in xs]
    assert min(codes) == 0 and max(codes) == 1023
    assert all(c == min(1023, max(0, math.floor(x))) for x, c in xs)


def test_count_known_answers(tmp_path):
    bands = {t: (10, 12) for t in F.TAPS}
    # traced by hand through the four bound-update cases: D = 512, 768, 640, 704, 688, 696, 700,
    # 702, 701, then LB = UB = 700, so nine comparisons
    rows = F.count(bands, [(2, 16.0, 16.0)], tmp_path / "a", inputs=[(700.5, 700)])
    assert rows[0]["mean"] == 9 and rows[0]["errors"] == 0 and rows[0]["invalid"] == 0
    # a band wider than the range never moves a second bound: ten comparisons for every code
    wide = {t: (500, 500) for t in F.TAPS}
    inputs = [(c + 0.5, c) for c in (0, 1, 300, 511, 512, 1000, 1023)]
    rows = F.count(wide, [(1, 800.0, 800.0)], tmp_path / "b", inputs=inputs)
    assert rows[0]["mean"] == 10 and rows[0]["max"] == 10 and rows[0]["errors"] == 0
    # flips outside the band give wrong codes, and the count says so
    rows = F.count(bands, [(2, 30.0, 30.0)], tmp_path / "c", inputs=[(c + 0.5, c) for c in range(600, 700)])
    assert rows[0]["errors"] > 0


# ---- logs of the runs ----

GOOD = {"vdda_v": 0.75, "vddd_v": 1.08, "temp_c": 0.0, "k": 0.905, "lsb_mv": 1.4648,
        "netlist_extracted": 0, "trim_code": 15, "offset_trimmed_mv": -0.1, "comparisons": 40, "retries": 0}


def band_log(pos, neg, **change):
    f = dict(GOOD, **change)
    for t in F.TAPS:
        f[f"tap{t}_pos_lsb"] = pos + 8 * (2 - t)
        f[f"tap{t}_neg_lsb"] = neg + 8 * (2 - t)
        f[f"tap{t}_pos_flip_mv"] = f[f"tap{t}_pos_lsb"] * 1.3256
        f[f"tap{t}_neg_flip_mv"] = -f[f"tap{t}_neg_lsb"] * 1.3256
        f[f"tap{t}_fraction"] = 0.2 * (t + 1)
    lines = ["netlist: * The cells of bench band", "trim step 1: TRIM = 16, PM = 0"]
    lines += [f"{k} = {v}" for k, v in f.items()]
    lines.append("band: 40 comparisons in 120.0 s, seed 1")
    return "\n".join(lines) + "\n"


def out_folder(tmp_path, logs, status=0):
    out = tmp_path / "out"
    for name, text in logs.items():
        d = out / "spec" / "band" / name
        d.mkdir(parents=True)
        if text is not None:
            (d / "command.log").write_text(text)
    (tmp_path / "out.cmd").write_text("signoff sim signoff/mikaso.toml band --corner ss_0v75_0c ...\n")
    (tmp_path / "out.status").write_text(f"{status}\n")
    return out


COND = ("ss_0v75_0c", 0.0, 1.08)
RUN = "ss_0v75_0c_vddd_1.08_sample_{}"


def test_collect_reads_a_complete_set(tmp_path):
    out = out_folder(tmp_path, {RUN.format(1): band_log(16.0, 17.0), RUN.format(2): band_log(17.0, 18.0)})
    runs, failures, _ = F.collect([out], "band", F.BAND_FIGURES, [COND], 2)
    assert failures == []
    assert runs[(COND, 2)].figures["tap2_neg_lsb"] == 18.0
    assert runs[(COND, 1)].seconds == 120.0


@pytest.mark.parametrize("bad", ["missing", "no_log", "garbled", "cut", "error", "condition", "status"])
def test_collect_fails_on_a_bad_or_missing_log(tmp_path, bad):
    logs = {RUN.format(1): band_log(16.0, 17.0), RUN.format(2): band_log(17.0, 18.0)}
    status = 0
    if bad == "missing":
        del logs[RUN.format(2)]
    elif bad == "no_log":
        logs[RUN.format(2)] = None
    elif bad == "garbled":
        logs[RUN.format(2)] = logs[RUN.format(2)].replace("tap1_pos_lsb = 25.0", "tap1_pos_lsb = 25.0.1")
    elif bad == "cut":
        logs[RUN.format(2)] = logs[RUN.format(2)][:len(logs[RUN.format(2)]) // 2]
    elif bad == "error":
        logs[RUN.format(2)] += "band error: ngspice failed while tran: Timestep too small\n"
    elif bad == "condition":
        logs[RUN.format(2)] = band_log(17.0, 18.0, temp_c=70.0)
    elif bad == "status":
        status = 1
    out = out_folder(tmp_path, logs, status)
    runs, failures, _ = F.collect([out], "band", F.BAND_FIGURES, [COND], 2)
    assert failures, bad
    if bad not in ("status",):
        assert any("sample 2" in f for f in failures), failures


def test_main_records_and_fails_on_a_failed_sample(tmp_path):
    logs = {RUN.format(1): band_log(16.0, 17.0), RUN.format(2): band_log(17.0, 18.0),
            RUN.format(3): band_log(16.5, 17.5) + "band error: search undecided\n"}
    out = out_folder(tmp_path, logs)
    doc = tmp_path / "band.md"
    code = F.main([str(out), "--samples", "3", "--doc", str(doc), "--work", str(tmp_path / "w"),
                   "--conditions", "ss_0v75_0c:1.08"])
    assert code == 1
    text = doc.read_text()
    assert "sample 3: failed: band error: search undecided" in text
    assert "hand-written schematic" in text
    # the two good samples are still fitted: tap 2, pos 16 and 17 -> mean 16.5, sigma 0.707
    assert "| 16.50 (21.87) | 0.707 |" in text


def test_main_passes_a_complete_trial(tmp_path):
    logs = {RUN.format(1): band_log(16.0, 17.0), RUN.format(2): band_log(17.0, 18.0)}
    out = out_folder(tmp_path, logs)
    doc = tmp_path / "band.md"
    code = F.main([str(out), "--samples", "2", "--doc", str(doc), "--work", str(tmp_path / "w"),
                   "--conditions", "ss_0v75_0c:1.08"])
    assert code == 0, doc.read_text()
    text = doc.read_text()
    # tap 2: pos 16, 17 (sigma 0.707: 13.67 .. 19.33) and neg 17, 18 (14.67 .. 20.33): A = 13, B = 8
    assert "| 10 | 13 | 8 |" in text
    assert "Chosen TAP" in text


def test_crossing_run_folders_take_their_own_condition():
    assert F.condition_of("ss_bcs_0v75_0c_temp_70_vddd_1.32_sample_3", "band") == ("ss_bcs_0v75_0c", 70.0, 1.32, 3)
    assert F.condition_of("ff_wcs_0v85_70c_sample_2", "band") == ("ff_wcs_0v85_70c", 70.0, 1.32, 2)
    assert F.parse_condition("ff_wcs_0v85_70c@0:1.08") == ("ff_wcs_0v85_70c", 0.0, 1.08)
    # the crossings stay out of make band's sweep
    assert all(c[0] not in F.CROSSING_TEMP for c in F.CONDITIONS)
    with pytest.raises(F.FitError):
        F.condition_of("ss_bcs_0v80_0c_sample_1", "band")


def test_main_fits_a_crossing(tmp_path):
    run = "ss_bcs_0v75_0c_temp_70.0_vddd_1.08_sample_{}"
    logs = {run.format(1): band_log(16.0, 17.0, temp_c=70.0), run.format(2): band_log(17.0, 18.0, temp_c=70.0)}
    out = out_folder(tmp_path, logs)
    doc = tmp_path / "band.md"
    code = F.main([str(out), "--samples", "2", "--doc", str(doc), "--work", str(tmp_path / "w"),
                   "--conditions", "ss_bcs_0v75_0c@70:1.08", "--title", "auxiliary band at the crossings"])
    assert code == 0, doc.read_text()
    text = doc.read_text()
    assert text.startswith("# Mikaso: auxiliary band at the crossings")
    assert "the crossings of MOS and passives" in text and "| 10 | 13 | 8 |" in text
