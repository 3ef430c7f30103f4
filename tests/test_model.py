# ---------------------------------------------------------------------------
# test_model.py  the real-number model through its Icarus runner
# ---------------------------------------------------------------------------
import pytest

from mikaso import model as M

VDDA, K, TAP = 0.8, 0.877, 2
LSB = 2 * VDDA / 1024
# mid-bin codes: both ends, both sides of mid code, each bound-update case at the first comparison
CODES = [0, 1, 2, 17, 100, 255, 256, 389, 495, 496, 505, 511, 512, 513, 520, 528, 529, 696, 767,
         768, 1000, 1021, 1022, 1023]


def mid_bin(code):
    diff = (code + 0.5 - 512) * LSB
    return (VDDA / 2 + diff / 2, VDDA / 2 - diff / 2)


INPUTS = [mid_bin(c) for c in CODES]


def test_ideal_parameters_have_known_values():
    p = M.ideal_params(VDDA, K, TAP)
    assert M.band(TAP) == (10, 15)
    assert p["s_p9"] == pytest.approx(K * VDDA / 2) and p["s_n0"] == pytest.approx(K * VDDA / 1024)
    assert p["aux_pos_mv"] == pytest.approx(17.5 * K * 1.5625) and p["aux_neg_mv"] == -p["aux_pos_mv"]


def test_committed_ideal_file_is_ideal_params():
    assert M.read_params(M.ROOT / "tests/cases/model_ideal_tap2.params") == M.ideal_params(VDDA, K, TAP)


def test_ideal_parameters_convert_exactly(tmp_path):
    codes = [c for c, _, _, _ in M.run(M.ideal_params(VDDA, K, TAP), INPUTS, 1, TAP, tmp_path)]
    assert codes == CODES


def test_over_range_input_clamps(tmp_path):
    inputs = [(VDDA / 2 + 0.45, VDDA / 2 - 0.45), (VDDA / 2 - 0.45, VDDA / 2 + 0.45)]
    assert [c for c, _, _, _ in M.run(M.ideal_params(VDDA, K, TAP), inputs, 1, TAP, tmp_path)] == [1023, 0]


@pytest.mark.parametrize("flip", ["g", "s"])
def test_swapped_sign_is_caught(tmp_path, flip):
    p = M.ideal_params(VDDA, K, TAP)
    for key in p:
        if (flip == "g" and key in ("g_p", "g_n")) or (flip == "s" and key[:3] in ("s_p", "s_n")):
            p[key] = -p[key]
    codes = [c for c, _, _, _ in M.run(p, INPUTS, 1, TAP, tmp_path)]
    assert sum(c != ideal for c, ideal in zip(codes, CODES)) > len(CODES) // 2


def test_band_parser_fails_without_its_table(tmp_path):
    pkg = tmp_path / "sar_pkg.sv"
    pkg.write_text((M.ROOT / "rtl/sar_pkg.sv").read_text().replace("band_b", "band_x"))
    with pytest.raises(M.ModelError):
        M.band(TAP, pkg)


def _ideal_file(tmp_path, edit):
    lines = (M.ROOT / "tests/cases/model_ideal_tap2.params").read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("name, edit", [
    ("missing key", lambda lines: [l for l in lines if not l.startswith("ktc_mv")]),
    ("garbled line", lambda lines: [l.replace("noise_mv 0.0", "noise_mv 0.0x") for l in lines]),
    ("three words", lambda lines: [l.replace("g_n 0.877", "g_n 0.877 1") for l in lines]),
    ("repeated key", lambda lines: lines + ["vdda 0.8"]),
    ("unknown key", lambda lines: lines + ["vref 0.8"]),
])
def test_bad_parameter_file_fails_the_run(tmp_path, name, edit):
    with pytest.raises(M.ModelError):
        M.run(None, INPUTS[:2], 1, TAP, tmp_path, params_file=_ideal_file(tmp_path, edit))


@pytest.mark.parametrize("value", ["nan", "inf", "1_000", "0.0x", "e5", "."])
def test_reader_refuses_what_the_model_refuses(tmp_path, value):
    path = _ideal_file(tmp_path, lambda lines: [l.replace("noise_mv 0.0", f"noise_mv {value}") for l in lines])
    with pytest.raises(M.ModelError):
        M.read_params(path)


def test_reader_takes_every_number_form_of_the_model(tmp_path):
    forms = {"noise_mv": "0.", "ktc_mv": ".0", "droop_mv_per_us": "-0e+0"}
    path = _ideal_file(tmp_path, lambda lines: [f"{l.split()[0]} {forms[l.split()[0]]}"
                                                 if l and l.split()[0] in forms else l for l in lines])
    params = M.read_params(path)
    assert [params[k] for k in forms] == [0.0, 0.0, 0.0]


def test_missing_parameter_file_fails_the_run(tmp_path):
    with pytest.raises(M.ModelError):
        M.run(None, INPUTS[:2], 1, TAP, tmp_path, params_file=tmp_path / "none.params")


def test_comments_and_blank_lines_are_read(tmp_path):
    path = _ideal_file(tmp_path, lambda lines: ["", "  # a comment", ""] + [l + "  # why" for l in lines])
    codes = [c for c, _, _, _ in M.run(None, INPUTS[:4], 1, TAP, tmp_path, params_file=path)]
    assert codes == CODES[:4]


def test_noise_follows_the_seed(tmp_path):
    p = M.ideal_params(VDDA, K, TAP)
    p.update(noise_mv=2 * K * 1.5625, ktc_mv=0.5)      # two LSB of noise at the line input
    first = M.run(p, INPUTS, 11, TAP, tmp_path)
    again = M.run(p, INPUTS, 11, TAP, tmp_path)
    other = M.run(p, INPUTS, 12, TAP, tmp_path)
    assert first == again
    assert [c for c, _, _, _ in first] != [c for c, _, _, _ in other]


def test_trim_residue_shifts_codes_by_its_size(tmp_path):
    p = M.ideal_params(VDDA, K, TAP)
    p["off_trim_mv"] = 3 * K * 1.5625                  # the main flip three LSB high
    codes = [c for c, _, _, _ in M.run(p, INPUTS, 1, TAP, tmp_path)]
    assert codes == [max(c - 3, 0) for c in CODES]


def test_ktc_spreads_codes_by_its_rms(tmp_path):
    p = M.ideal_params(VDDA, K, TAP)
    p["ktc_mv"] = 4 * K * 1.5625                        # 4 LSB rms at the converter input
    codes = [c for c, _, _, _ in M.run(p, [mid_bin(600)] * 400, 5, TAP, tmp_path)]
    mean = sum(codes) / len(codes)
    rms = (sum((c - mean) ** 2 for c in codes) / (len(codes) - 1)) ** 0.5
    assert abs(mean - 600) < 0.8 and 3.5 < rms < 4.5    # sqrt(16 + 1/12) = 4.01 LSB


@pytest.mark.parametrize("sign", [1, -1])
def test_droop_moves_codes_its_way(tmp_path, sign):
    p = M.ideal_params(VDDA, K, TAP)
    p["droop_mv_per_us"] = sign * K * 1.5625            # 1 LSB a microsecond, 5-8 LSB by the last comparisons
    codes = [c for c, _, _, _ in M.run(p, INPUTS[4:-4], 1, TAP, tmp_path)]
    shifts = [sign * (c - ideal) for c, ideal in zip(codes, CODES[4:-4])]
    # a bound fixed early holds the code against a later drift (513 at -1 LSB/us ends at 512)
    assert min(shifts) >= 1 and 3.5 < sum(shifts) / len(shifts) < 6.5


def test_prompt_detectors_never_miss(tmp_path):
    results = M.run(M.ideal_params(VDDA, K, TAP), INPUTS, 1, TAP, tmp_path)
    assert all(ninv == 0 and flag == 0 and ncomp <= 10 for _, ncomp, ninv, flag in results)


@pytest.mark.parametrize("valid_ns", [420.0, 600.0])
def test_late_detectors_miss_and_flag(tmp_path, valid_ns):
    # At 420 ns the races within about 5 LSB of the flip outlast the 417 ns window, so a search's
    # last comparisons miss again and again. At 600 ns every race within about 270 LSB misses.
    p = dict(M.ideal_params(VDDA, K, TAP), valid_ns=valid_ns)
    results = M.run(p, INPUTS, 1, TAP, tmp_path)
    flagged = [flag for _, _, _, flag in results]
    assert sum(flagged) >= len(CODES) // 2
    for (code, ncomp, ninv, flag), ideal in zip(results, CODES):
        if flag:
            assert ncomp == 11 and ninv >= 1
        else:
            assert code == ideal
