# ---------------------------------------------------------------------------
# test_trim.py    trim measurements against known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import trim


def test_window_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert trim.window_mean(time, value, 0.0, 2.0) == pytest.approx(1.0, rel=1e-6)
    assert trim.window_mean(time, value, 1.5, 2.5) == pytest.approx(2.0)


def test_window_outside_the_run_fails():
    with pytest.raises(trim.TrimError):
        trim.window_mean([0.0, 1.0], [0.0, 0.0], 0.5, 1.5)


def test_code_from_bits_msb_first():
    assert trim.code_from_bits([1.2, 0, 0, 0, 0, 0], 1.2) == 32
    assert trim.code_from_bits([0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert trim.code_from_bits([0, 1.2, 0, 1.2, 1.2, 0], 1.2) == 22


def test_undecided_or_missing_bits_fail():
    with pytest.raises(trim.TrimError):
        trim.code_from_bits([0.6, 0, 0, 0, 0, 0], 1.2)
    with pytest.raises(trim.TrimError):
        trim.code_from_bits([0, 0, 0], 1.2)


def test_model_code_with_falling_offset():
    # 2.5 mV a code, falling, 20 mV at code 32: zero at code 40
    offsets = {code: 0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.linear_model(offsets) == pytest.approx((0.020, -0.0025))
    assert trim.model_code(offsets) == 40


def test_model_code_sign_of_offset():
    offsets = {code: -0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.model_code(offsets) == 24


def test_model_code_clamps_to_the_range():
    assert trim.model_code({16: 0.5, 32: 0.45, 48: 0.4}) == 63
    assert trim.model_code({16: -0.4, 32: -0.45, 48: -0.5}) == 0


def test_flat_or_short_model_fails():
    with pytest.raises(trim.TrimError):
        trim.model_code({32: 0.01})
    with pytest.raises(trim.TrimError):
        trim.model_code({16: 0.01, 32: 0.01, 48: 0.01})


def test_residual_in_codes_keeps_its_sign():
    # 2.5 mV a code, falling
    offsets = {code: 0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.residual_codes(0.001, offsets) == pytest.approx(0.4)
    assert trim.residual_codes(-0.001, offsets) == pytest.approx(-0.4)
    rising = {code: -0.020 + 0.005 * (code - 32) for code in trim.MODEL_CODES}
    assert trim.residual_codes(0.001, rising) == pytest.approx(0.2)


def test_residual_of_a_garbled_offset_fails():
    offsets = {code: 0.020 - 0.0025 * (code - 32) for code in trim.MODEL_CODES}
    with pytest.raises(trim.TrimError):
        trim.residual_codes(float("nan"), offsets)
    with pytest.raises(trim.TrimError):
        trim.residual_codes(0.001, {32: 0.01})
