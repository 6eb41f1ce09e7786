# ---------------------------------------------------------------------------
# test_dynamic_range.py    record of the dynamic range on written logs
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import dynamic_range  # noqa: E402


def sweep_figures(overload_high=150.0, overlap=40.0, switch=120.0):
    figures = {name: 1.0 for name in dynamic_range.sweep_names()}
    figures.update({"sensitivity_high_ua": 23.4, "sensitivity_low_ua": 128.0, "overload_high_ua": overload_high,
                    "overload_low_ua": 800.0, "overlap_ua": overlap, "switch_ua": switch})
    return figures


def write_sweep(folder, corner, figures):
    path = folder / "spec/overload" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


def write_search(folder, corner, samples):
    for number, (before, after, code, model_code) in enumerate(samples, 1):
        path = folder / "spec/trim_low" / f"{corner}_sample_{number}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"offset_before_mv = {before}\noffset_after_mv = {after}\ncode = {code}\n"
                        f"model_code = {model_code}\nlsb_mv = -6.5\n")


def test_figures_are_read_and_checked():
    assert dynamic_range.figures("a = 1.5\nnoise line\nb_mv = -2e-3\n") == {"a": 1.5, "b_mv": -0.002}
    for text in ("a = 1\na = 2\n", "a = nan\n", "a = one\n"):
        with pytest.raises(dynamic_range.RangeError):
            dynamic_range.figures(text)


def test_missing_figure_or_log_fails(tmp_path):
    figures = sweep_figures()
    del figures["overlap_ua"]
    write_sweep(tmp_path, "typ", figures)
    with pytest.raises(dynamic_range.RangeError, match="overlap_ua"):
        dynamic_range.read_sweep(tmp_path, ["typ"])
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.read_sweep(tmp_path, ["slow_hot"])
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.read_search(tmp_path, ["typ"])


def test_mean_current_in_dbm():
    assert dynamic_range.dbm(400.0) == pytest.approx(0.0)
    assert dynamic_range.dbm(40.0) == pytest.approx(-10.0)


def test_document_gives_the_worst_search_sample_in_either_order(tmp_path):
    write_sweep(tmp_path, "typ", sweep_figures())
    write_sweep(tmp_path, "slow_hot", sweep_figures(overload_high=100.0, overlap=-28.0, switch=0.0))
    samples = [(-40.0, 1.2, 30, 30), (95.0, 4.8, 50, 49), (10.0, 0.3, 33, 33)]
    for order in (samples, samples[::-1]):
        folder = tmp_path / f"search_{order[0][0]:+.0f}"
        for corner in dynamic_range.SEARCH_CORNERS:
            write_search(folder, corner, order)
        data = {"commit": "abc1234", "changed": [], "date": "2026-12-20",
                "sweep": dynamic_range.read_sweep(tmp_path), "search": dynamic_range.read_search(folder)}
        text = dynamic_range.render(json.loads(json.dumps(data)))
        assert "-40.0 to +95.0 mV" in text
        assert "4.80 mV" in text
    assert "commit abc1234" in text
    assert "150 uA (-4.3 dBm)" in text
    assert "none, the modes do not overlap" in text
    assert "120 uA (-5.2 dBm)" in text
    assert "192.0 uA" in text
    assert "800 uA (+3.0 dBm), the sweep's end" in text


def test_document_says_when_no_eye_passes(tmp_path):
    for corner in dynamic_range.SWEEP_CORNERS:
        write_sweep(tmp_path, corner, sweep_figures(overload_high=0.0, overlap=-192.0, switch=0.0))
    for corner in dynamic_range.SEARCH_CORNERS:
        write_search(tmp_path, corner, [(1.0, 0.5, 32, 32)])
    data = {"commit": "abc1234", "changed": ["cells/bias.spice"], "date": "2026-12-20",
            "sweep": dynamic_range.read_sweep(tmp_path), "search": dynamic_range.read_search(tmp_path)}
    text = dynamic_range.render(data)
    assert "no eye of the sweep passes" in text
    assert "with cells/bias.spice changed" in text
