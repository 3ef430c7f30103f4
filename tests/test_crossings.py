# ---------------------------------------------------------------------------
# test_crossings.py  the crossing record's log reading and bars
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings as X  # noqa: E402


def test_figures_reads_meas_and_echo_lines():
    text = ("delay_ns            =  3.412e+01\n"
            "rise_s              =  2.1e-08 targ=  1.7e-07 trig=  1.5e-07\n"
            "reset_ns = 11.742\n"
            "reset_ns = 12.5\n"
            "delay_ns_extra = 99\n")
    found = X.figures(text, ["delay_ns", "rise_s", "reset_ns", "absent"])
    assert found == {"delay_ns": [34.12], "rise_s": [2.1e-08], "reset_ns": [11.742, 12.5]}


def test_misses_both_bars_and_a_garbled_value():
    row = {"min": -0.25, "max": 0.25}
    assert not X.misses(row, 0.2)
    assert X.misses(row, 0.3) and X.misses(row, -0.3)
    assert X.misses({"max": 20}, 20.5) and not X.misses({"max": 20}, 19.5)
    assert X.misses({"min": 1}, 0.5) and not X.misses({"min": 1}, 1.5)
    assert X.misses({"max": 20}, float("nan"))


def test_corner_of_takes_the_longest_name_and_the_condition():
    corners = {"ff_0v75_70c": {}, "ff_0v85_70c": {}, "ss_bcs_0v75_0c": {}}
    assert X.corner_of("ss_bcs_0v75_0c_vddd_1.32_sample_7", corners) == ("ss_bcs_0v75_0c", "vddd 1.32", 7)
    assert X.corner_of("ff_0v75_70c_vddd_1.08", corners) == ("ff_0v75_70c", "vddd 1.08", 0)
    assert X.corner_of("ff_0v75_70c", corners) == ("ff_0v75_70c", "", 0)
    with pytest.raises(X.RecordError):
        X.corner_of("tt_sample_1", corners)


def folder(tmp_path, note, log="reset_ns = 11.7\n", status="0"):
    out = tmp_path / "out"
    run = out / "vcdl" / "spec" / "vcdl" / "ss_bcs_0v75_0c"
    run.mkdir(parents=True)
    if log is not None:
        (run / "run.log").write_text(log)
    (out / "vcdl.cmd").write_text("signoff sim benches/crossings.toml vcdl --out build/crossings/vcdl\n")
    (out / "vcdl.status").write_text(status + "\n")
    (out / "vcdl.time").write_text("  exit 0, 31 s\n")
    (out / "vcdl.log").write_text(f"vcdl ss_bcs_0v75_0c: {note}\n")
    return out


def test_read_folder_keeps_a_good_run(tmp_path):
    out = folder(tmp_path, "tf=2.1e-08, reset_ns=11.7")
    command, status, seconds, runs = X.read_folder(out, "vcdl", "vcdl", ["reset_ns"])
    assert command.startswith("signoff sim") and status == 0 and seconds == "31"
    assert runs == {"ss_bcs_0v75_0c": ({"reset_ns": [11.7]}, "")}


def test_read_folder_marks_a_run_that_signoff_voided(tmp_path):
    # the log still holds figures, but signoff voided the run: its reason is kept
    out = folder(tmp_path, "ngspice: doAnalyses: TRAN:  Timestep too small")
    runs = X.read_folder(out, "vcdl", "vcdl", ["reset_ns"])[3]
    assert runs["ss_bcs_0v75_0c"][1].startswith("ngspice: doAnalyses")


@pytest.mark.parametrize("broken", ["no_log", "no_report", "bad_status"])
def test_read_folder_fails_on_what_is_missing(tmp_path, broken):
    out = folder(tmp_path, "reset_ns=11.7", log=None if broken == "no_log" else "reset_ns = 11.7\n",
                 status="x" if broken == "bad_status" else "0")
    if broken == "no_report":
        (out / "vcdl.log").write_text("Not a sign-off.\n")
    command, status, seconds, runs = X.read_folder(out, "vcdl", "vcdl", ["reset_ns"])
    if broken == "bad_status":
        assert status is None
    else:
        assert runs["ss_bcs_0v75_0c"][1]


def test_main_records_and_fails_without_runs(tmp_path):
    doc = tmp_path / "crossings.md"
    code = X.main([str(tmp_path / "empty"), "--doc", str(doc), "--shift-samples", "40", "--band-samples", "8"])
    assert code == 1
    text = doc.read_text()
    assert "vcdl: no runs of vcdl" in text and "band at ss_bcs_0v75_0c at 70 C, VDDD 1.08 V" in text


def test_read_folder_takes_the_mismatch_report_for_each_sample(tmp_path):
    out = tmp_path / "out"
    for run in ("ss_bcs_0v75_0c_vddd_1.08_sample_1", "ss_bcs_0v75_0c_vddd_1.08_sample_2"):
        (out / "mc_shift" / "spec" / "mc_shift" / run).mkdir(parents=True)
        (out / "mc_shift" / "spec" / "mc_shift" / run / "run.log").write_text("delay_ns = 1.7\n")
    (out / "mc_shift.log").write_text("mc_shift ss_bcs_0v75_0c vddd=1.08 mismatch: delay_ns=1.6..1.7\n"
                                      "mc_shift ss_bcs_0v75_0c vddd=1.08 sample 2: ngspice stopped\n")
    runs = X.read_folder(out, "mc_shift", "mc_shift", ["delay_ns"])[3]
    assert runs["ss_bcs_0v75_0c_vddd_1.08_sample_1"] == ({"delay_ns": [1.7]}, "")
    assert runs["ss_bcs_0v75_0c_vddd_1.08_sample_2"][1] == "ngspice stopped"
