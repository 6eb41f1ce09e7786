# ---------------------------------------------------------------------------
# test_eye.py    eye measurement against waveforms with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import eye, prbs

UI = prbs.UI
START = 1e-9
BITS = prbs.prbs7(127)


def waveform(amplitude=0.1, level=0.05, delay=30e-12, rise=20e-12, jitter=0.0, dark=0.0, dip=None):
    """NRZ with linear edges; alternate edges move by +-jitter; dip = (bit, volts) lowers one bit."""
    time = np.arange(0, START + (len(BITS) + 2) * UI, 1e-12)
    value = np.full_like(time, dark)
    edges, previous = [], 0
    for k, bit in enumerate(BITS):
        if bit != previous:
            edges.append((START + k * UI + delay + (jitter if len(edges) % 2 else -jitter), bit))
            previous = bit
    data = np.where(time >= START, level - amplitude / 2, dark)
    for moment, bit in edges:
        ramp = np.clip((time - moment) / rise + 0.5, 0, 1)
        data = data + (amplitude * ramp if bit else -amplitude * ramp) * (time >= START)
    if dip is not None:
        k, volts = dip
        centre = START + (k + 0.5) * UI + delay
        data = data - volts * (np.abs(time - centre) < 0.45 * UI)
    return time, data


def run(time, value, **options):
    return eye.measure(time, value, BITS, START, dark_window=(0.2e-9, 0.8e-9), **options)


def test_clean_eye_has_full_height_and_width():
    result = run(*waveform(amplitude=0.1))
    assert result["height"] == pytest.approx(0.1, abs=1e-4)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.02)
    assert result["open"] == 1


def test_height_scales_with_amplitude():
    assert run(*waveform(amplitude=0.05))["height"] == pytest.approx(0.05, abs=1e-4)


def test_jitter_narrows_width():
    result = run(*waveform(jitter=10e-12))
    assert result["width_ui"] == pytest.approx(0.8, abs=0.02)


def test_shift_is_level_less_dark_with_sign():
    assert run(*waveform(level=0.05, dark=0.01))["shift"] == pytest.approx(0.04, abs=1e-4)
    assert run(*waveform(level=0.01, dark=0.05))["shift"] == pytest.approx(-0.04, abs=1e-4)


def test_latency_found():
    assert run(*waveform(delay=130e-12))["delay"] == pytest.approx(130e-12, abs=3e-12)


def test_worst_bit_sets_height_wherever_it_is():
    ones = [k for k in range(10, 120) if BITS[k] == 1]
    early, late = ones[0], ones[-1]
    for first, second in ((early, late), (late, early)):
        time, value = waveform(dip=(first, 0.03))
        time, other = waveform(dip=(second, 0.01))
        combined = value + other - waveform()[1]
        assert run(time, combined)["height"] == pytest.approx(0.07, abs=1e-3)


def test_inverted_output_is_a_closed_eye():
    time, value = waveform()
    result = run(time, -value)
    assert result["height"] < 0 or result["open"] == 0


def test_closed_by_intersymbol_interference():
    time, value = waveform(amplitude=0.1)
    smeared = np.convolve(value, np.ones(300) / 300, mode="same")
    assert run(time, smeared)["open"] == 0


def test_short_run_fails():
    time, value = waveform()
    keep = time < START + 50 * UI
    with pytest.raises(eye.EyeError):
        run(time[keep], value[keep])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(eye.EyeError):
        eye.load(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-12 x\n")
    with pytest.raises(eye.EyeError):
        eye.load(garbled)
    assert eye.main([str(garbled)]) == 1
