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


# ---------------------------------------------------------------------------
# Model parameter table
# ---------------------------------------------------------------------------

CARD = """* corner = {corner}
.model deserfront_model deserfront
+ zt=1665.6 f0=9.32e9 q=0.7985 in_rms=1.634e-6 offset0=-3.45e-3 lsb=-4.645e-3
+ zt_low={zt_low} f0_low=8.1e9 q_low=0.62 in_rms_low=4.9e-6 offset0_low=1.2e-3 lsb_low=-0.85e-3
+ vin=1.173 rin=27.65 vcm_drop=0.858
"""


def write_cards(runs, text=CARD):
    for index, corner in enumerate(results.CORNERS):
        folder = runs / "deserfront/spec/model" / corner
        folder.mkdir(parents=True)
        (folder / "deserfront.mod").write_text(text.format(corner=corner, zt_low=320 + index))


def table_rows(lines):
    """Cells of each row of a list-table, by its first cell."""
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = rows.setdefault(line[len("   * - "):], [])
        elif line.startswith("     - ") and current is not None:
            current.append(line[len("     - "):])
    return rows


def test_parameters_give_both_modes_by_corner(tmp_path):
    write_cards(tmp_path)
    rows = table_rows(results.parameters(tmp_path, "a test run"))
    assert rows["zt"] == ["ohm", "1665.6", "1665.6", "1665.6", "1665.6"]
    assert rows["zt_low"] == ["ohm", "320.0", "321.0", "322.0", "323.0"]
    assert rows["f0_low"][1] == "8.100" and rows["offset0_low"][1] == "+1.20" and rows["lsb_low"][1] == "-0.850"
    assert rows["lsb"][1] == "-4.645" and rows["in_rms_low"][1] == "4.900"
    assert list(rows)[1:] == [name for name, *_ in results.PARAMETERS]


def test_card_without_a_low_gain_parameter_fails(tmp_path):
    write_cards(tmp_path, CARD.replace(" f0_low=8.1e9", ""))
    with pytest.raises(SystemExit, match="does not set f0_low"):
        results.parameters(tmp_path, "a test run")


def test_card_with_a_garbled_low_gain_value_fails(tmp_path):
    write_cards(tmp_path, CARD.replace("lsb_low=-0.85e-3", "lsb_low=-0.85mV"))
    with pytest.raises(SystemExit, match="lsb_low"):
        results.parameters(tmp_path, "a test run")
