# ---------------------------------------------------------------------------
# test_flow.py  the flow bench's readers of the tools' reports
# ---------------------------------------------------------------------------
# The cases in tests/cases/flow_* are excerpts of one run's router log, timing report and
# write_sdc output. Only flow_route_drc.rpt is hand-written, in the router's format.
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
STA = (CASES / "flow_sta.rpt").read_text()
SDC = (CASES / "flow_sta.sdc").read_text()
DRC2 = (CASES / "flow_route_drc.rpt").read_text()

END = "[INFO DRT-0198] Complete detail routing.\n"


def route_log(*counts):
    body = "".join(f"[INFO DRT-0195] Start {i}th optimization iteration.\n"
                   f"[INFO DRT-0199]   Number of violations = {n}.\n" for i, n in enumerate(counts))
    return body + END


# ---- route violations ----

def test_route_known_answer_is_the_last_count():
    # 213, 84, 117, 1, 1, 0: the router ended clean
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE, "") == 0


@pytest.mark.parametrize("counts, last", [((1, 5), 5), ((5, 1), 1)])
def test_route_takes_the_end_in_either_order(counts, last):
    assert flow.route_violations(route_log(*counts)) == last


def test_route_two_violations_agree_with_the_drc_report():
    assert flow.route_violations(route_log(40, 2), DRC2) == 2


def test_route_log_and_drc_report_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE, DRC2)


def test_route_log_without_its_end_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE.replace(END, ""))
    # a count after the end line is not the end
    with pytest.raises(flow.FlowError):
        flow.route_violations(END + "[INFO DRT-0199]   Number of violations = 3.\n")


@pytest.mark.parametrize("text", ["", "garbage\n", re.sub(r"violations = \d+", "violations = many", ROUTE)])
def test_route_log_without_counts_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_the_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, str(Path(flow.__file__))], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and " = " not in r.stdout


# ---- slacks ----

def test_slack_known_answer():
    setup, hold = flow.worst_slacks(STA)
    assert setup == pytest.approx(206.8757) and hold == pytest.approx(0.3762)


def test_slack_lines_in_the_other_order_keep_their_meaning():
    text = "worst slack min 0.5\nworst slack max 2.25\n"
    assert flow.worst_slacks(text) == (2.25, 0.5)
    assert flow.worst_slacks("worst slack max 0.5\nworst slack min 2.25\n") == (0.5, 2.25)


def test_negative_slack_is_read_with_its_sign():
    assert flow.worst_slacks("worst slack max -0.1300\nworst slack min -0.0200\n") == (-0.13, -0.02)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",                              # no hold line
    "worst slack min 1.0\n",                              # no setup line
    "worst slack max INF\nworst slack min 1.0\n",         # nothing timed
    "worst slack max 1.0\nworst slack min 1.0ns\n",       # unparsed
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_check_setup_section():
    assert flow.setup_findings(STA) == []
    warned = STA.replace("tns max 0.0000\n", "tns max 0.0000\nWarning: There are 40 output ports missing set_output_delay.\n  code[0]\n")
    assert flow.setup_findings(warned) == ["Warning: There are 40 output ports missing set_output_delay.", "code[0]"]
    with pytest.raises(flow.FlowError):
        flow.setup_findings(STA.replace("tns max", "tns"))


# ---- derate ----

def test_derate_known_answer_from_write_sdc():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)


def test_derate_written_per_type():
    text = ("set_timing_derate -early -cell_delay 0.90\nset_timing_derate -late -cell_delay 1.10\n"
            "set_timing_derate -early -net_delay 0.90\nset_timing_derate -late -net_delay 1.10\n")
    assert flow.derate_pct(text) == pytest.approx(10.0)


@pytest.mark.parametrize("early, late, pct", [(0.97, 1.05, 3.0), (0.95, 1.02, 2.0)])
def test_the_smaller_derate_wins_early_or_late(early, late, pct):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow.derate_pct(text) == pytest.approx(pct)


def test_an_uncovered_delay_counts_as_no_derate():
    cells_only = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    assert flow.derate_pct(cells_only) == 0.0
    late_only = "set_timing_derate -late 1.05\n"
    assert flow.derate_pct(late_only) == 0.0
    data_only = "set_timing_derate -early -data 0.95\nset_timing_derate -late -data 1.05\n"
    assert flow.derate_pct(data_only) == 0.0


def test_a_smaller_derate_on_objects_counts():
    text = SDC + "set_timing_derate -late 1.0100 [get_cells {u1}]\n"
    assert flow.derate_pct(text) == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    "create_clock -name clk -period 833.33 [get_ports clk]\n",   # no derate at all
    "set_timing_derate -late\n",
    "set_timing_derate -late abc\n",
    "set_timing_derate 1.05\n",
    "set_timing_derate -late -sideways 1.05\n",
])
def test_missing_or_garbled_derate_fails(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# ---- the corners' Liberty ----

SLOW = "read_liberty -corner slow /kit/sg13g2_stdcell_slow_1p08V_125C.lib\n"
FAST = "read_liberty -corner fast /kit/sg13g2_stdcell_fast_1p32V_m40C.lib\n"


@pytest.mark.parametrize("text", [SLOW + FAST, FAST + SLOW])
def test_liberty_of_each_corner(text):
    libs = flow.corner_liberty(text)
    assert libs == {"slow": "/kit/sg13g2_stdcell_slow_1p08V_125C.lib",
                    "fast": "/kit/sg13g2_stdcell_fast_1p32V_m40C.lib"}


@pytest.mark.parametrize("text", ["", SLOW, SLOW + SLOW.replace("stdcell", "io") + FAST])
def test_a_missing_or_second_liberty_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_liberty(text)
