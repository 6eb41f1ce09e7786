# ---------------------------------------------------------------------------
# test_records.py    recorded-run tool on written outputs and a stand-in
# ---------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "records"
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
PRINTED = ["preamp_gain", "preamp_noise_mv", "output_noise_mv"]
KNOWN = {
    "typ":       {"preamp_gain": 12.013, "preamp_noise_mv": 10.091, "output_noise_mv": 0.84},
    "slow_hot":  {"preamp_gain": 8.9034, "preamp_noise_mv": 7.3898, "output_noise_mv": 0.83},
    "slow_cold": {"preamp_gain": 13.62,  "preamp_noise_mv": 11.713, "output_noise_mv": 0.86},
    "fast_cold": {"preamp_gain": 15.277, "preamp_noise_mv": 14.055, "output_noise_mv": 0.92},
}

# stand-in for signoff sim, printing its template at the corner asked for
STAND_IN = """#!{python}
import os, sys
corner = sys.argv[sys.argv.index("--corner") + 1]
open(os.environ["STAND_IN_CALLS"], "a").write(" ".join(sys.argv[1:]) + "\\n")
print(open(os.environ["STAND_IN_OUTPUT"]).read().replace("CORNER", corner), end="")
sys.exit(int(os.environ["STAND_IN_EXIT"]))
"""

GOOD = """comparator_noise CORNER: preamp_gain=12.013, preamp_noise_mv=10.091, output_noise_mv=0.84
Not a sign-off. Schematic of followers; runs in somewhere/spec
"""


def output(name):
    return records.read_saved((CASES / name).read_text())[2]


def entry(case, corner, value, commit="abc1234"):
    return {"case": case, "bench": case, "config": "signoff/deserfront.toml", "corner": corner, "at": "",
            "commit": commit, "changed": [], "date": "2000-01-01T00:00:00Z", "seconds": 1.0,
            "figures": {"figure": value}, "note": f"What {case} shows"}


def stored(path):
    return {(one["case"], one["corner"]): one["figures"]["figure"] for one in records.load_data(path)}


# ---------------------------------------------------------------------------
# Output of signoff sim
# ---------------------------------------------------------------------------

def test_known_output_gives_the_known_figures():
    runs = records.parse_output(output("comparator_noise.txt"), "comparator_noise", CORNERS, PRINTED)
    assert {corner: run["figures"] for corner, run in runs.items()} == KNOWN
    assert list(runs) == CORNERS
    assert all(run["at"] == "" for run in runs.values())


def test_figure_printed_once_a_trial_gives_its_range():
    figures = records.figures_of("t_out=4.05e-08..3.15e-07, errors=0, delay_max_ns=1.0102", "line")
    assert figures == {"t_out": [4.05e-08, 3.15e-07], "errors": 0.0, "delay_max_ns": 1.0102}
    assert records.shown(figures["t_out"]) == "4.05e-08 to 3.15e-07"
    assert records.shown(figures["delay_max_ns"]) == "1.0102"


@pytest.mark.parametrize("text", ["t_out=4e-08..", "t_out=..3e-07", "t_out=4e-08..x", "t_out=4e-08..3e-07..5e-07"])
def test_garbled_range_fails(text):
    with pytest.raises(records.RecordError, match="unread figure"):
        records.figures_of(text, "line")


def test_saved_header_gives_commit_and_changes():
    commit, changed, _ = records.read_saved((CASES / "comparator_noise.txt").read_text())
    assert commit == "5311259"
    assert changed == ["benches/records/comparator_noise.sp", "cells/comparator.spice"]
    assert records.read_saved((CASES / "at_point.txt").read_text())[1] == []


def test_point_of_at_is_kept():
    runs = records.parse_output(output("at_point.txt"), "comparator_noise", ["slow_hot"], PRINTED)
    assert runs["slow_hot"]["at"] == "vdd=2.625"
    assert runs["slow_hot"]["figures"]["output_noise_mv"] == 0.85


def test_printed_names_of_a_deck():
    assert records.printed_names((CASES / "printing.sp").read_text()) == PRINTED


@pytest.mark.parametrize("name, message", [
    ("garbled_figure.txt", "unread figure"),
    ("garbled_line.txt", "unread line: ngspice stopped"),
    ("none_figure.txt", "unread figure 'output_noise_mv=none'"),
    ("failed_run.txt", "unread figure 'ngspice failed"),
    ("truncated.txt", "closing line"),
    ("empty.txt", "no figure line of bench comparator_noise"),
])
def test_unread_output_fails(name, message):
    with pytest.raises(records.RecordError, match=message):
        records.parse_output(output(name), "comparator_noise")


def test_missing_corner_line_fails():
    with pytest.raises(records.RecordError, match="no figure line for corner slow_hot"):
        records.parse_output(output("missing_corner.txt"), "comparator_noise", CORNERS, PRINTED)


def test_missing_printed_figure_fails():
    with pytest.raises(records.RecordError, match="output_noise_mv, which the line of fast_cold lacks"):
        records.parse_output(output("missing_figure.txt"), "comparator_noise", CORNERS, PRINTED)


def test_empty_output_fails():
    for text in ("", "\n\n"):
        with pytest.raises(records.RecordError, match="no figure line"):
            records.parse_output(text, "comparator_noise")


def test_other_bench_fails():
    with pytest.raises(records.RecordError, match="unread line: comparator_noise typ"):
        records.parse_output(output("comparator_noise.txt"), "dummy_ac")


def test_sweep_fails():
    text = output("at_point.txt")
    line = text.splitlines()[0]
    with pytest.raises(records.RecordError, match="two lines for corner slow_hot"):
        records.parse_output(line.replace("2.625", "2.375") + "\n" + text, "comparator_noise")


# ---------------------------------------------------------------------------
# Store
# ---------------------------------------------------------------------------

def test_rerun_replaces_only_its_own_case_and_corner(tmp_path):
    first = [entry("settling", "typ", 1.0), entry("dummy_ac", "typ", 2.0), entry("dummy_ac", "slow_hot", 3.0)]
    for order in (first, first[::-1]):
        path = tmp_path / f"{len(order)}_{order[0]['case']}.json"
        for one in order:
            records.record(path, [one])
        records.record(path, [entry("dummy_ac", "typ", 20.0)])
        assert stored(path) == {("settling", "typ"): 1.0, ("dummy_ac", "typ"): 20.0, ("dummy_ac", "slow_hot"): 3.0}


def test_stored_order_does_not_depend_on_run_order(tmp_path):
    runs = [entry("settling", "typ", 1.0), entry("dummy_ac", "slow_hot", 3.0), entry("dummy_ac", "typ", 2.0)]
    records.record(tmp_path / "forward.json", runs)
    for one in runs[::-1]:
        records.record(tmp_path / "backward.json", [one])
    assert (tmp_path / "forward.json").read_text() == (tmp_path / "backward.json").read_text()
    assert [(one["case"], one["corner"]) for one in records.load_data(tmp_path / "forward.json")] == [
        ("dummy_ac", "typ"), ("dummy_ac", "slow_hot"), ("settling", "typ")]


def test_empty_run_is_never_recorded(tmp_path):
    with pytest.raises(records.RecordError, match="empty run"):
        records.record(tmp_path / "records.json", [])
    assert not (tmp_path / "records.json").exists()


def test_records_file_says_it_is_generated(tmp_path):
    records.record(tmp_path / "records.json", [entry("settling", "typ", 1.0)])
    assert json.loads((tmp_path / "records.json").read_text())["generated"].startswith("Generated by tools/records.py")


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def test_render_names_commit_generator_and_note():
    text = records.render([entry("settling", "typ", 0.2165, commit="5311259")])
    head = text.splitlines()[:12]
    assert any("generated by tools/records.py" in line for line in head)
    assert any("tools/records.py wrote it from doc/records.json" in line for line in head)
    table = text[text.index(".. list-table::"):]
    assert "     - 5311259" in table and "     - 0.2165" in table and "   * - typ" in table
    assert "What settling shows." in text


def test_render_of_nothing_fails():
    with pytest.raises(records.RecordError, match="no recorded run"):
        records.render([])


# ---------------------------------------------------------------------------
# Commands, with a stand-in for signoff
# ---------------------------------------------------------------------------

@pytest.fixture
def stand_in(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(STAND_IN.format(python=sys.executable))
    (folder / "signoff").chmod(0o755)
    (tmp_path / "output.txt").write_text(GOOD)
    cases = tmp_path / "cases.toml"
    cases.write_text('[[case]]\nname = "noise"\nbench = "comparator_noise"\nconfig = "tests/cases/records/records.toml"\n'
                     'corners = ["typ", "fast_cold"]\nnote = "decision noise"\n\n'
                     '[[case]]\nname = "flow_run"\nbench = "flow"\nconfig = "tests/cases/records/records.toml"\n'
                     'corners = ["typ"]\nnote = "a command bench"\n\n'
                     '[[case]]\nname = "missing"\nbench = "nothing"\nconfig = "tests/cases/records/records.toml"\n'
                     'corners = ["typ"]\nnote = "no such bench"\n\n'
                     '[[case]]\nname = "noise_before"\nbench = "comparator_noise"\nbefore_fix = "the fix"\n'
                     'note = "made before the fix"\n')
    environment = os.environ | {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}", "STAND_IN_EXIT": "0",
                                "STAND_IN_OUTPUT": str(tmp_path / "output.txt"),
                                "STAND_IN_CALLS": str(tmp_path / "calls.txt")}
    return tmp_path, environment


def records_command(tmp_path, environment, *arguments):
    command = [sys.executable, str(ROOT / "tools/records.py"), "--data", str(tmp_path / "records.json"), *arguments]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)


def run_command(tmp_path, environment, *names):
    return records_command(tmp_path, environment, "run", *names, "--cases", str(tmp_path / "cases.toml"),
                           "--out", str(tmp_path / "out"))


def test_run_records_every_corner_with_commit(stand_in):
    tmp_path, environment = stand_in
    result = run_command(tmp_path, environment, "noise")
    assert result.returncode == 0, result.stderr
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    found = records.load_data(tmp_path / "records.json")
    assert [one["corner"] for one in found] == ["typ", "fast_cold"]
    assert all(one["commit"] == head.strip() and one["seconds"] is not None for one in found)
    assert found[0]["figures"] == KNOWN["typ"]
    calls = (tmp_path / "calls.txt").read_text().splitlines()
    assert all("-j 1" in call and "--corner" in call for call in calls) and len(calls) == 2


def test_failed_run_records_nothing(stand_in):
    tmp_path, environment = stand_in
    result = run_command(tmp_path, environment | {"STAND_IN_EXIT": "1"}, "noise")
    assert result.returncode != 0 and "exited with 1" in result.stderr
    assert not (tmp_path / "records.json").exists()


def test_missing_figure_records_nothing(stand_in):
    tmp_path, environment = stand_in
    (tmp_path / "output.txt").write_text(GOOD.replace(", output_noise_mv=0.84", ""))
    result = run_command(tmp_path, environment, "noise")
    assert result.returncode != 0 and "output_noise_mv" in result.stderr
    assert not (tmp_path / "records.json").exists()


@pytest.mark.parametrize("name, message", [
    ("missing", "declares no bench nothing"),
    ("flow_run", "bench flow is not a deck"),
    ("noise_before", "made before a fix"),
    ("unlisted", "lists no case unlisted"),
])
def test_case_that_cannot_run_fails_before_running(stand_in, name, message):
    tmp_path, environment = stand_in
    result = run_command(tmp_path, environment, name)
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "calls.txt").exists()


def test_all_leaves_out_the_runs_made_before_a_fix(stand_in):
    tmp_path, environment = stand_in
    text = (tmp_path / "cases.toml").read_text()
    kept = [block for block in text.split("\n\n") if '"noise"' in block or '"noise_before"' in block]
    (tmp_path / "cases.toml").write_text("\n\n".join(kept))
    assert list(records.load_cases(tmp_path / "cases.toml")) == ["noise", "noise_before"]
    result = records_command(tmp_path, environment, "run", "--all", "--cases", str(tmp_path / "cases.toml"),
                             "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert {one["case"] for one in records.load_data(tmp_path / "records.json")} == {"noise"}
    assert len((tmp_path / "calls.txt").read_text().splitlines()) == 2


def test_ingest_keeps_the_saved_commit_and_changes(stand_in):
    tmp_path, environment = stand_in
    result = records_command(tmp_path, environment, "ingest", str(CASES / "comparator_noise.txt"), "--case",
                             "noise_before", "--bench", "comparator_noise", "--note", "before the fix",
                             "--config", "tests/cases/records/records.toml")
    assert result.returncode == 0, result.stderr
    found = records.load_data(tmp_path / "records.json")
    assert [one["corner"] for one in found] == CORNERS
    assert {one["commit"] for one in found} == {"5311259"}
    assert found[0]["changed"] == ["benches/records/comparator_noise.sp", "cells/comparator.spice"]
    assert found[0]["seconds"] is None
    assert {one["corner"]: one["figures"] for one in found} == KNOWN


def test_ingest_of_garbled_output_records_nothing(stand_in):
    tmp_path, environment = stand_in
    result = records_command(tmp_path, environment, "ingest", str(CASES / "garbled_line.txt"), "--case", "noise",
                             "--bench", "comparator_noise", "--note", "garbled",
                             "--config", "tests/cases/records/records.toml")
    assert result.returncode != 0 and "unread line" in result.stderr
    assert not (tmp_path / "records.json").exists()
