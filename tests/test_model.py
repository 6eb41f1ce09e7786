# ---------------------------------------------------------------------------
# test_model.py    model fit and Q factor against known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import decks
from benches import model as bench
from measure import model, noise, prbs

FREQUENCY = np.logspace(6, np.log10(50e9), 188)
UI = 100e-12

# both modes of a typ card, the low-gain mode's values set apart from the high-gain mode's
MODES = {"high": dict(zt=1665.6, f0=9.32e9, q=0.80, in_rms=1.63e-6, offset0=-3.45e-3, lsb=-4.64e-3),
         "low": dict(zt=318.0, f0=7.9e9, q=0.62, in_rms=4.1e-6, offset0=5.1e-3, lsb=-0.85e-3)}
PORTS = dict(vin=1.173, rin=27.6, vcm_drop=0.858)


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


def two_pole_bandwidth(f0, q):
    """Frequency at which 1 / (1 + s/(Q w0) + s^2/w0^2) falls 3 dB, from the quadratic in (f/f0)^2."""
    middle = 2 - 1 / q ** 2
    fall = 10 ** 0.3
    return f0 * np.sqrt((middle + np.sqrt(middle ** 2 + 4 * (fall - 1))) / 2)


@pytest.mark.parametrize("mode", ["high", "low"])
def test_fit_recovers_each_mode(mode):
    expected = MODES[mode]
    response = two_pole_response(expected["f0"], expected["q"], expected["zt"])
    found = model.fit(FREQUENCY, response)
    assert found["zt"] == pytest.approx(expected["zt"], rel=1e-3)
    assert found["f0"] == pytest.approx(expected["f0"], rel=2e-3)
    assert found["q"] == pytest.approx(expected["q"], rel=2e-3)
    assert found["bw"] == pytest.approx(two_pole_bandwidth(expected["f0"], expected["q"]), rel=5e-3)


def test_bandwidth_formula_meets_butterworth():
    # |H|^2 = 1 / (1 + x^4) at Q = 1/sqrt(2)
    assert two_pole_bandwidth(8e9, 1 / np.sqrt(2)) == pytest.approx(8e9 * (10 ** 0.3 - 1) ** 0.25, rel=1e-9)


# ---------------------------------------------------------------------------
# Both modes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("model_bw, transistor_bw, error", [(11e9, 10e9, 10.0), (9e9, 10e9, -10.0),
                                                            (10e9, 8e9, 25.0)])
def test_bandwidth_error_is_signed_against_the_transistors(model_bw, transistor_bw, error):
    assert model.bandwidth_error(model_bw, transistor_bw) == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("model_bw, transistor_bw", [(10e9, 0.0), (0.0, 10e9), (float("nan"), 10e9),
                                                     (10e9, float("inf"))])
def test_bandwidth_error_without_a_bandwidth_fails(model_bw, transistor_bw):
    with pytest.raises(model.ModelError):
        model.bandwidth_error(model_bw, transistor_bw)


@pytest.mark.parametrize("errors, worst", [
    ({"high": 1.4, "low": -7.2}, ("low", -7.2)),
    ({"low": -7.2, "high": 1.4}, ("low", -7.2)),
    ({"high": -6.0, "low": 2.0}, ("high", -6.0)),
    ({"low": 2.0, "high": -6.0}, ("high", -6.0)),
    ({"high": 3.0, "low": 8.5}, ("low", 8.5)),
    ({"low": 3.0, "high": 8.5}, ("high", 8.5)),
])
def test_worst_error_is_the_larger_magnitude_in_either_order(errors, worst):
    assert model.worst_error(errors) == worst


@pytest.mark.parametrize("errors", [{}, {"high": 1.0, "low": float("nan")}, {"high": float("inf"), "low": 1.0}])
def test_worst_error_without_two_numbers_fails(errors):
    with pytest.raises(model.ModelError):
        model.worst_error(errors)


@pytest.mark.parametrize("high", [True, False])
def test_gain_at_its_rail_passes(high):
    model.check_gain(1.2 if high else 0.0, 1.2, high)
    model.check_gain(1.1 if high else 0.1, 1.2, high)


@pytest.mark.parametrize("voltage, high", [(0.0, True), (0.6, True), (1.2, False), (0.6, False),
                                           (float("nan"), True), (float("nan"), False)])
def test_gain_off_its_rail_fails(voltage, high):
    with pytest.raises(model.ModelError):
        model.check_gain(voltage, 1.2, high)


def test_low_gain_eye_swings_between_its_levels():
    bits = prbs.prbs7(127)
    points = model.photocurrent(bits, 267e-6, 533e-6)
    time, current = np.array(points).T
    preroll = prbs.DARK + prbs.EDGE + prbs.PREROLL / 2
    assert np.interp(preroll, time, current) == pytest.approx(400e-6, rel=1e-9)
    centres = prbs.DARK + prbs.EDGE + prbs.PREROLL + (np.arange(len(bits)) + 0.5) * prbs.UI
    expected = np.where(np.array(bits) == 1, 533e-6, 267e-6)
    assert np.allclose(np.interp(centres, time, current), expected, rtol=0, atol=1e-12)


def test_high_gain_eye_keeps_the_pwl_points():
    bits = prbs.prbs7(127)
    assert model.photocurrent(bits, 0.0, prbs.HIGH) == prbs.pwl_points(bits)


@pytest.mark.parametrize("low, high", [(533e-6, 267e-6), (400e-6, 400e-6), (-1e-6, 100e-6)])
def test_eye_without_a_swing_fails(low, high):
    with pytest.raises(model.ModelError):
        model.photocurrent(prbs.prbs7(127), low, high)


# ---------------------------------------------------------------------------
# Output noise of the eye, 1 MHz to 50 GHz
# ---------------------------------------------------------------------------

# the grid of a .noise run of 40 points a decade from 1 MHz to 100 GHz
NOISE_FREQUENCY = 1e6 * 10 ** (np.arange(201) / 40)


def test_white_noise_integrates_to_50_ghz():
    density = np.full_like(NOISE_FREQUENCY, 20e-9)
    assert model.eye_noise(NOISE_FREQUENCY, density) == pytest.approx(20e-9 * np.sqrt(50e9 - 1e6), rel=1e-3)


def test_noise_beyond_50_ghz_is_left_out():
    density = np.where(NOISE_FREQUENCY > 51e9, 1e-6, 20e-9)
    assert model.eye_noise(NOISE_FREQUENCY, density) == pytest.approx(20e-9 * np.sqrt(50e9 - 1e6), rel=1e-3)


def test_noise_between_10_and_50_ghz_counts():
    density = np.where(NOISE_FREQUENCY > 10e9, 20e-9, 0.0)
    # the trapezoid in log frequency spreads the step over one grid interval
    expected = 20e-9 * np.sqrt(50e9 - 10e9)
    assert model.eye_noise(NOISE_FREQUENCY, density) == pytest.approx(expected, rel=2e-2)


def test_noise_sweep_that_stops_short_of_50_ghz_fails():
    # what .noise gives when it is asked for 1 MHz to 50 GHz at 40 points a decade
    short = NOISE_FREQUENCY[NOISE_FREQUENCY < 50e9]
    assert short[-1] < 48e9
    with pytest.raises(model.ModelError):
        model.eye_noise(short, np.full_like(short, 20e-9))


def test_garbled_noise_fails(tmp_path):
    density = np.full_like(NOISE_FREQUENCY, 20e-9)
    density[50] = -1e-9
    with pytest.raises(model.ModelError):
        model.eye_noise(NOISE_FREQUENCY, density)
    (tmp_path / "onoise.txt").write_text("1e6 2e-8\n2e6 nan\n")
    with pytest.raises(noise.NoiseError):
        noise.load(tmp_path / "onoise.txt")


# ---------------------------------------------------------------------------
# The compiled model in both modes
# ---------------------------------------------------------------------------

def card_parameters():
    parameters = dict(PORTS)
    for mode, values in MODES.items():
        parameters.update({name + ("" if mode == "high" else "_low"): value for name, value in values.items()})
    return parameters


def run_compiled(folder, mode):
    """|Zt|, output noise density and dark offset of the compiled model in one mode, code 32, DH high."""
    if not decks.OSDI.is_file():
        pytest.fail(f"{decks.OSDI} is missing; run make model")
    card = bench.write_card(folder, "typ", card_parameters())
    analyses = "op\nlet offset = v(outp) - v(outn)\nprint offset\n" + bench.SMALL_SIGNAL.format(suffix="")
    deck = bench.MODEL.format(what=f"test, GAIN {mode}", corner="typ", vdd=2.5, vdd_logic=1.2, card=card,
                              osdi=decks.OSDI, source="IPH    VCC IN dc 0 ac 1", analyses=analyses,
                              gain="{vdd_logic}" if mode == "high" else "0")
    log = decks.run(deck, folder, "model")
    frequency, response = model.load_complex(folder / "zt_model.txt")
    noise_frequency, density = noise.load(folder / "onoise_model.txt")
    return frequency, response, noise_frequency, density, decks.printed(log, "offset")


@pytest.mark.parametrize("mode", ["high", "low"])
def test_compiled_model_follows_its_mode(tmp_path, mode):
    expected = MODES[mode]
    frequency, response, noise_frequency, density, offset = run_compiled(tmp_path, mode)

    # two poles, then the 50 ohm sides into the 100 ohm load and its 50 fF pads
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * expected["f0"]
    pads = 1 / (1 + s * 25 * 50e-15)
    answer = expected["zt"] * pads / (1 + s / (expected["q"] * w0) + (s / w0) ** 2)
    assert np.allclose(response, answer, rtol=1e-3, atol=expected["zt"] * 1e-4)

    # white input noise, stated over 1 MHz to 7 GHz, at the foot of the band
    assert density[0] == pytest.approx(expected["zt"] * expected["in_rms"] / np.sqrt(7e9 - 1e6), rel=1e-3)
    assert noise_frequency[-1] >= 50e9

    assert offset == pytest.approx(expected["offset0"], abs=1e-6)


@pytest.mark.parametrize("mode", ["high", "low"])
def test_compiled_model_runs_the_eye_source(tmp_path, mode):
    # the eye's own source and steps, whose A device sets trtol to 1; a ddt
    # scaled outside its argument stopped here with a timestep too small
    expected = MODES[mode]
    if not decks.OSDI.is_file():
        pytest.fail(f"{decks.OSDI} is missing; run make model")
    card = bench.write_card(tmp_path, "typ", card_parameters())
    low, high = bench.MODES[mode]["eye"]
    points = model.photocurrent(prbs.prbs7(16), low, high)
    (tmp_path / "photocurrent.txt").write_text("".join(f"{time:.6e} {current:.6e}\n" for time, current in points))
    deck = bench.MODEL.format(what=f"eye test, GAIN {mode}", corner="typ", vdd=2.5, vdd_logic=1.2, card=card,
                              osdi=decks.OSDI, source=bench.EYE_SOURCE.format(suffix=""),
                              analyses=bench.EYE.format(stop=points[-1][0], suffix=""),
                              gain="{vdd_logic}" if mode == "high" else "0")
    decks.run(deck, tmp_path, "eye")
    time, value = np.loadtxt(tmp_path / "eye_model.txt", ndmin=2)[:, :2].T
    assert time[-1] == pytest.approx(points[-1][0])
    assert value[0] == pytest.approx(expected["offset0"] + expected["zt"] * low, abs=1e-6)
    settled = prbs.DARK + prbs.EDGE + prbs.PREROLL - 0.1e-9
    assert np.interp(settled, time, value) == pytest.approx(expected["offset0"] + expected["zt"] * (low + high) / 2,
                                                            rel=1e-3)


def test_card_without_a_low_gain_parameter_fails(tmp_path):
    parameters = card_parameters()
    del parameters["q_low"]
    with pytest.raises(KeyError):
        bench.write_card(tmp_path, "typ", parameters)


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
