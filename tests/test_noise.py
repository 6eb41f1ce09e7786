# ---------------------------------------------------------------------------
# test_noise.py    noise integration against spectra with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import noise

FREQUENCY = np.logspace(6, 10, 161)


def test_white_density_integrates_to_root_bandwidth():
    rms = noise.integrated_rms(FREQUENCY, np.full_like(FREQUENCY, 1e-9))
    assert rms == pytest.approx(1e-9 * np.sqrt(7e9 - 1e6), rel=1e-3)


def test_input_referred_divides_by_transimpedance():
    current = noise.input_rms(FREQUENCY, np.full_like(FREQUENCY, 2e-9), 1000.0)
    assert current == pytest.approx(2e-12 * np.sqrt(7e9 - 1e6), rel=1e-3)
    assert noise.input_rms(FREQUENCY, np.full_like(FREQUENCY, 2e-9), 2000.0) == pytest.approx(current / 2, rel=1e-6)


def test_rising_density_weights_the_top_of_the_band():
    density = 1e-9 * FREQUENCY / 1e9
    expected = 1e-9 / 1e9 * np.sqrt((7e9 ** 3 - 1e6 ** 3) / 3)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=2e-3)


def test_noise_outside_the_band_is_left_out():
    density = np.where(FREQUENCY > 7.5e9, 1e-6, 1e-9)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(1e-9 * np.sqrt(7e9 - 1e6), rel=1e-2)


def test_short_spectrum_fails():
    short = FREQUENCY[FREQUENCY < 5e9]
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(short, np.ones_like(short))


def test_bad_transimpedance_fails():
    with pytest.raises(noise.NoiseError):
        noise.input_rms(FREQUENCY, np.ones_like(FREQUENCY), 0.0)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.load(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 nan\n2e6 1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.load(garbled)
    zt = tmp_path / "zt.txt"
    zt.write_text("1e8 1500\n")
    assert noise.main([str(garbled), str(zt)]) == 1


def test_low_gain_mode_prints_its_own_names(tmp_path, capsys):
    frequency = np.logspace(6, 10, 161)
    onoise = tmp_path / "onoise_low.txt"
    onoise.write_text("".join(f"{f:.6e} {1e-8:.6e}\n" for f in frequency))
    zt = tmp_path / "zt_low.txt"
    zt.write_text("1e8 350\n")
    assert noise.main([str(onoise), str(zt), "--mode", "low"]) == 0
    printed = capsys.readouterr().out
    expected = 1e-8 * np.sqrt(7e9 - 1e6) / 350
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["in_rms_low_ua"]) == pytest.approx(expected * 1e6, rel=1e-3)
    assert "zt_low_ohm = 350.00" in printed
    assert "in_rms_ua" not in printed
