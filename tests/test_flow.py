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


def work_folder(tmp_path, report, route_log):
    reports = tmp_path / "reports" / flow.RUN_FOLDER
    logs = tmp_path / "logs" / flow.RUN_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, reports / flow.SLACK_REPORT)
    if route_log:
        shutil.copy(CASES / route_log, logs / flow.ROUTE_LOG)
    return tmp_path


def test_known_answer_from_a_routed_run(tmp_path):
    found = flow.figures(work_folder(tmp_path, "slow_worse.rpt", "route_clean.log"))
    assert found == {"setup_slack_ns": 0.5158, "hold_slack_ns": 0.1170, "route_violations": 0}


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


@pytest.mark.parametrize("report, route_log", [
    (None, "route_clean.log"),
    ("slow_worse.rpt", None),
    ("garbled.rpt", "route_clean.log"),
    ("slow_worse.rpt", "route_unfinished.log"),
])
def test_bench_fails_on_missing_or_bad_input(tmp_path, capsys, report, route_log):
    assert flow.main([str(work_folder(tmp_path, report, route_log))]) == 1
    assert capsys.readouterr().out == ""


def test_bench_prints_the_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path, "fast_worse.rpt", "route_left.log"))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.7450",
        "hold_slack_ns = 0.1170",
        "route_violations = 3",
    ]
