# ---------------------------------------------------------------------------
# test_flow.py    flow report reader against written report excerpts
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def slacks(name):
    return flow.group_slacks((CASES / name).read_text())


def work_folder(tmp_path, report, route_log, inputs="tester_inputs.rpt"):
    reports = tmp_path / "reports" / flow.RUN_FOLDER
    logs = tmp_path / "logs" / flow.RUN_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, reports / flow.SLACK_REPORT)
    if route_log:
        shutil.copy(CASES / route_log, logs / flow.ROUTE_LOG)
    if inputs:
        shutil.copy(CASES / inputs, reports / flow.INPUT_REPORT)
    return tmp_path


def test_known_answer_from_a_routed_run(tmp_path):
    found = flow.figures(work_folder(tmp_path, "slow_worse.rpt", "route_clean.log"))
    assert found == pytest.approx({"setup_slack_ns": 0.5158, "hold_slack_ns": 0.1170, "route_violations": 0,
                                   "trim_start_setup_ns": 0.1659, "trim_start_hold_ns": 0.3204,
                                   "rst_n_setup_ns": 0.2002, "rst_n_hold_ns": 0.1376}, abs=1e-9)


def test_every_group_is_read():
    read = slacks("slow_worse.rpt")
    assert read[("slow", "setup")] == {"asynchronous": 2.1309, "clk": 0.5158}
    assert read[("fast", "hold")] == {"asynchronous": 0.3387, "clk": 0.1170}


def test_worst_is_slow_setup_and_fast_hold():
    read = slacks("slow_worse.rpt")
    assert flow.worst_slack(read, "setup") == 0.5158
    assert flow.worst_slack(read, "hold") == 0.1170


def test_worst_is_fast_setup_and_slow_hold():
    read = slacks("fast_worse.rpt")
    assert flow.worst_slack(read, "setup") == 0.7450
    assert flow.worst_slack(read, "hold") == 0.1170


def test_worst_does_not_depend_on_corner_order():
    read = slacks("fast_worse.rpt")
    assert flow.worst_slack(read, "setup", ("fast", "slow")) == flow.worst_slack(read, "setup", ("slow", "fast"))


def test_negative_slack_stays_negative(tmp_path):
    found = flow.figures(work_folder(tmp_path, "negative.rpt", "route_clean.log"))
    assert found["setup_slack_ns"] == -0.4321
    assert found["hold_slack_ns"] == -0.0250


def test_last_iteration_count_is_taken_not_the_least():
    assert flow.route_violations((CASES / "route_clean.log").read_text()) == 0
    assert flow.route_violations((CASES / "route_left.log").read_text()) == 3


def test_unfinished_routing_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "route_unfinished.log").read_text())


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        slacks("garbled.rpt")


def test_corner_without_paths_fails():
    with pytest.raises(flow.FlowError):
        slacks("missing_fast_hold.rpt")


def test_missing_corner_fails():
    read = slacks("slow_worse.rpt")
    del read[("fast", "setup")]
    with pytest.raises(flow.FlowError):
        flow.worst_slack(read, "setup")


# ---------------------------------------------------------------------------
# Setup and hold of the tester inputs at the pins
# ---------------------------------------------------------------------------

def test_pin_timing_by_hand():
    # slow max: capture edge at the CLK pin 10.0162, TRIM_START at its pin
    # 6.4145 with 3.4812 of slack; slow min: 6.3744 less 6.0361 of slack,
    # after the edge at the CLK pin at 0.0179
    timing = flow.pin_timing((CASES / "tester_inputs.rpt").read_text())
    assert len(timing) == 8
    assert timing[("trim_start", "setup", "slow")] == pytest.approx(10.0162 - (6.4145 + 3.4812), abs=1e-9)
    assert timing[("trim_start", "hold", "slow")] == pytest.approx(6.3744 - 6.0361 - 0.0179, abs=1e-9)
    assert timing[("trim_start", "setup", "fast")] == pytest.approx(10.0072 - (6.1694 + 3.6719), abs=1e-9)
    assert timing[("rst_n", "hold", "fast")] == pytest.approx(7.1534 - 7.0550 - 0.0079, abs=1e-9)


def test_worst_pin_timing_is_the_larger_corner():
    timing = flow.pin_timing((CASES / "tester_inputs.rpt").read_text())
    assert flow.worst_pin_timing(timing, "trim_start", "setup") == pytest.approx(0.1659, abs=1e-9)
    assert flow.worst_pin_timing(timing, "trim_start", "hold") == pytest.approx(0.3204, abs=1e-9)


def test_missing_input_path_fails():
    timing = flow.pin_timing((CASES / "tester_inputs_no_fast_removal.rpt").read_text())
    with pytest.raises(flow.FlowError, match="no hold of rst_n at corner fast"):
        flow.worst_pin_timing(timing, "rst_n", "hold")


def test_input_path_without_slack_fails():
    with pytest.raises(flow.FlowError, match="slack missing"):
        flow.pin_timing((CASES / "tester_inputs_garbled.rpt").read_text())


def test_input_path_given_twice_fails():
    text = (CASES / "tester_inputs.rpt").read_text()
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.pin_timing(text + text)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("report, route_log, inputs", [
    (None, "route_clean.log", "tester_inputs.rpt"),
    ("slow_worse.rpt", None, "tester_inputs.rpt"),
    ("garbled.rpt", "route_clean.log", "tester_inputs.rpt"),
    ("slow_worse.rpt", "route_unfinished.log", "tester_inputs.rpt"),
    ("slow_worse.rpt", "route_clean.log", None),
    ("slow_worse.rpt", "route_clean.log", "tester_inputs_no_fast_removal.rpt"),
    ("slow_worse.rpt", "route_clean.log", "tester_inputs_garbled.rpt"),
])
def test_bench_fails_on_missing_or_bad_input(tmp_path, capsys, report, route_log, inputs):
    assert flow.main([str(work_folder(tmp_path, report, route_log, inputs))]) == 1
    assert capsys.readouterr().out == ""


def test_bench_prints_the_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path, "fast_worse.rpt", "route_left.log"))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.7450",
        "hold_slack_ns = 0.1170",
        "route_violations = 3",
        "trim_start_setup_ns = 0.1659",
        "trim_start_hold_ns = 0.3204",
        "rst_n_setup_ns = 0.2002",
        "rst_n_hold_ns = 0.1376",
    ]
