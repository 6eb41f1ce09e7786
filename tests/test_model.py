# ---------------------------------------------------------------------------
# test_model.py    model fit and Q factor against known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import model, prbs

FREQUENCY = np.logspace(6, np.log10(50e9), 188)
UI = 100e-12


def two_pole_response(f0, q, zt=1600.0):
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * f0
    return zt / (1 + s / (q * w0) + (s / w0) ** 2)


def write_complex(path, frequency, response):
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))


# ---------------------------------------------------------------------------
# Transimpedance, bandwidth and the pole fit
# ---------------------------------------------------------------------------

def test_transimpedance_keeps_the_sign():
    response = two_pole_response(9e9, 0.7)
    assert model.transimpedance(FREQUENCY, response) == pytest.approx(1600, rel=1e-3)
    assert model.transimpedance(FREQUENCY, -response) == pytest.approx(-1600, rel=1e-3)


def test_one_pole_bandwidth_is_its_pole():
    response = 1000 / (1 + 1j * FREQUENCY / 6e9)
    assert model.bandwidth(FREQUENCY, np.abs(response), 1000) == pytest.approx(6e9, rel=5e-3)
    assert model.bandwidth(FREQUENCY, np.abs(response), 500) > 2 * 6e9


def test_butterworth_bandwidth_is_f0():
    response = two_pole_response(8e9, 1 / np.sqrt(2))
    assert model.bandwidth(FREQUENCY, np.abs(response), 1600) == pytest.approx(8e9, rel=5e-3)


def test_bandwidth_takes_the_last_fall_after_a_dip():
    magnitude = np.where((FREQUENCY > 1e9) & (FREQUENCY < 2e9), 500.0, 1000.0)
    magnitude = magnitude / np.sqrt(1 + (FREQUENCY / 9e9) ** 2)
    assert model.bandwidth(FREQUENCY, magnitude, 1000) == pytest.approx(9e9, rel=5e-3)


def test_flat_response_has_no_bandwidth():
    with pytest.raises(model.ModelError):
        model.bandwidth(FREQUENCY, np.full_like(FREQUENCY, 1000.0), 1000)


@pytest.mark.parametrize("f0, q", [(9.5e9, 0.84), (5e9, 0.5), (12e9, 1.1)])
def test_pole_fit_recovers_f0_and_q(f0, q):
    response = two_pole_response(f0, q)
    bw = model.bandwidth(FREQUENCY, np.abs(response), 1600)
    found_f0, found_q = model.fit_poles(FREQUENCY, np.abs(response), 1600, bw)
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=2e-3)


def test_pole_fit_with_too_few_points_fails():
    response = two_pole_response(9e9, 0.7)
    with pytest.raises(model.ModelError):
        model.fit_poles(FREQUENCY[:60], np.abs(response[:60]), 1600, 9e9)


def test_ac_file_round_trip(tmp_path):
    response = two_pole_response(9e9, 0.7)
    write_complex(tmp_path / "zt.txt", FREQUENCY, response)
    frequency, loaded = model.load_complex(tmp_path / "zt.txt")
    assert np.allclose(loaded, response)


def test_garbled_ac_file_fails(tmp_path):
    (tmp_path / "zt.txt").write_text("1e6 1600\n2e6 nan 3\n")
    with pytest.raises(model.ModelError):
        model.load_complex(tmp_path / "zt.txt")


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_complex(tmp_path / "absent.txt")


def test_falling_frequencies_fail(tmp_path):
    response = two_pole_response(9e9, 0.7)
    write_complex(tmp_path / "zt.txt", FREQUENCY[::-1], response)
    with pytest.raises(model.ModelError):
        model.load_complex(tmp_path / "zt.txt")


# ---------------------------------------------------------------------------
# Q factor
# ---------------------------------------------------------------------------

def square_eye(bits, high, low, delay, start=1e-9, spread=0.0):
    """Ideal levels switched `delay` after each bit's start, with a known spread on the ones."""
    time = start + np.arange(-10, (len(bits) + 2) * 100) * UI / 100
    index = np.clip(np.floor((time - start - delay) / UI).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[index] == 1, high, low)
    level = level + np.where(np.asarray(bits)[index] == 1, spread * (-1.0) ** index, 0.0)
    return time, level


def test_q_of_clean_levels_is_swing_over_twice_the_noise():
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, 0.0)
    eye = model.q_factor(time, value, bits, 1e-9, UI, 0.005)
    assert eye["q"] == pytest.approx(0.1 / 0.01, rel=1e-3)
    assert eye["mu1"] == pytest.approx(0.1) and eye["mu0"] == pytest.approx(0.0, abs=1e-12)


def test_q_adds_the_eye_spread_to_the_noise():
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, 0.0, spread=0.004)
    eye = model.q_factor(time, value, bits, 1e-9, UI, 0.003)
    assert eye["sigma1"] == pytest.approx(0.005, rel=2e-2)
    assert eye["sigma0"] == pytest.approx(0.003, rel=1e-6)
    assert eye["q"] == pytest.approx((eye["mu1"] - eye["mu0"]) / 0.008, rel=2e-2)


@pytest.mark.parametrize("delay", [30e-12, 160e-12])
def test_q_finds_the_latency(delay):
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, delay)
    eye = model.q_factor(time, value, bits, 1e-9, UI, 0.005)
    assert eye["q"] == pytest.approx(10, rel=1e-3)
    assert abs(eye["delay"] - delay) <= UI / 2 + 1e-15


@pytest.mark.parametrize("clean_half", [0, 1])
def test_q_picks_the_best_phase_in_either_order(clean_half):
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, UI / 2)
    # a spread of 20 mV on every bit in one half of it, none in the other
    within = ((time - 1e-9 - UI / 2) % UI) // (UI / 2)
    index = np.floor((time - 1e-9 - UI / 2) / UI)
    value = value + np.where(within == clean_half, 0.0, 0.02 * (-1.0) ** index)
    eye = model.q_factor(time, value, bits, 1e-9, UI, 0.005)
    assert eye["q"] == pytest.approx(10, rel=1e-3)
    assert eye["delay"] // (UI / 2) == clean_half


def test_inverted_output_has_no_eye():
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.0, 0.1, 0.0)
    assert model.q_factor(time, value, bits, 1e-9, UI, 0.005)["q"] < 0.5


def test_q_without_noise_or_spread_fails():
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, 0.0)
    with pytest.raises(model.ModelError):
        model.q_factor(time, value, bits, 1e-9, UI, 0.0)


def test_q_with_garbled_noise_fails():
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, 0.0)
    with pytest.raises(model.ModelError):
        model.q_factor(time, value, bits, 1e-9, UI, float("nan"))


def test_short_run_fails():
    bits = prbs.prbs7(254)
    time, value = square_eye(bits, 0.1, 0.0, 0.0)
    keep = time < 10e-9
    with pytest.raises(model.ModelError):
        model.q_factor(time[keep], value[keep], bits, 1e-9, UI, 0.005)


# ---------------------------------------------------------------------------
# PRBS15
# ---------------------------------------------------------------------------

def test_prbs15_has_its_period_and_balance():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
