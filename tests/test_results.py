# ---------------------------------------------------------------------------
# test_results.py    datasheet table generator on written sign-off tables
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "results"
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402

EXTRACTED = "transistors, core extracted, other blocks schematic"


def by_name(config, folder):
    found = results.entries(CASES / config, CASES / folder / "spec")
    return {cells[0].split(":")[0]: cells for cells in found}


def test_layout_under_library_reads_as_drawn():
    row = by_name("analog.toml", "analog")["core_bandwidth"]
    assert row[5] == EXTRACTED
    assert row[2:5] == ["8.0247", "GHz", "slow_hot"]


def test_layout_nowhere_reads_as_schematic():
    assert by_name("models.toml", "models")["transimpedance"][5] == "transistors, all schematic"


def test_row_without_limit_gives_its_range():
    row = by_name("models.toml", "models")["offset_untrimmed"]
    assert row[1:5] == ["no limit", "-35.123 to +49.812", "mV", "typ sample 2 to slow_hot sample 1"]


def test_flow_row_gives_the_liberty_corners():
    row = by_name("models.toml", "models")["logic_setup_slack"]
    assert row[4] == "slow and fast Liberty corners"
    assert row[5] == "routed controller, OpenROAD"


def test_rows_with_a_limit_keep_their_worst():
    row = by_name("models.toml", "models")["transimpedance"]
    assert row[1:5] == ["at least 60", "64.27", "dBOhm", "fast_cold"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        results.entries(CASES / "models.toml", tmp_path)


def test_garbled_table_fails():
    with pytest.raises(SystemExit, match="unread line"):
        results.entries(CASES / "models.toml", CASES / "garbled" / "spec")


def test_table_without_a_row_fails():
    with pytest.raises(SystemExit, match="lacks the rows logic_setup_slack"):
        results.entries(CASES / "models.toml", CASES / "short" / "spec")


def test_range_without_values_fails(tmp_path):
    (tmp_path / "table.md").write_text((CASES / "models/spec/table.md").read_text())
    with pytest.raises(SystemExit, match="values.csv does not exist"):
        results.entries(CASES / "models.toml", tmp_path)
