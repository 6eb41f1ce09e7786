# ---------------------------------------------------------------------------
# test_overload.py    dynamic range of the two gain modes
# ---------------------------------------------------------------------------

import math

import pytest

from measure import overload


def test_levels_at_3_db_extinction():
    zero, one = overload.levels(400e-6)
    assert zero == pytest.approx(266.667e-6, rel=1e-5)
    assert one == pytest.approx(533.333e-6, rel=1e-5)
    assert (zero + one) / 2 == pytest.approx(400e-6)


@pytest.mark.parametrize("mean, extinction", [(0.0, 2.0), (-1e-6, 2.0), (1e-4, 1.0), (math.nan, 2.0)])
def test_levels_without_a_signal_fail(mean, extinction):
    with pytest.raises(overload.OverloadError):
        overload.levels(mean, extinction)


def test_sensitivity_is_twice_q_times_the_noise():
    assert overload.sensitivity(1.67e-6) == pytest.approx(23.38e-6)
    assert overload.sensitivity(1.0e-6, q=3.5) == pytest.approx(7e-6)
    with pytest.raises(overload.OverloadError):
        overload.sensitivity(0.0)


SWEEP = [(25e-6, 0.03, 0.97), (50e-6, 0.07, 0.96), (100e-6, 0.09, 0.80), (200e-6, 0.05, 0.70),
         (400e-6, 0.02, 0.3)]


def test_overload_is_the_last_point_of_the_passing_run_in_either_order():
    assert overload.overload(SWEEP) == 100e-6
    assert overload.overload(SWEEP[::-1]) == 100e-6


def test_overload_fails_on_width_alone_and_stops_at_the_first_miss():
    sweep = [(25e-6, 0.2, 0.9), (50e-6, 0.2, 0.6), (100e-6, 0.2, 0.9)]
    assert overload.overload(sweep) == 25e-6
    assert overload.overload([(25e-6, 0.05, 0.9), (50e-6, 0.2, 0.9)]) == 50e-6
    assert overload.overload([(25e-6, 0.05, 0.9), (50e-6, 0.2, 0.5)]) is None


@pytest.mark.parametrize("points", [[(25e-6, 0.1, 0.9)], [(25e-6, 0.1, 0.9), (25e-6, 0.1, 0.9)],
                                    [(25e-6, math.nan, 0.9), (50e-6, 0.1, 0.9)]])
def test_garbled_sweep_fails(points):
    with pytest.raises(overload.OverloadError):
        overload.overload(points)


def test_overlap_and_switching_point():
    span, switch = overload.overlap(40e-6, 160e-6)
    assert span == pytest.approx(120e-6)
    assert switch == pytest.approx(80e-6)
    span, switch = overload.overlap(160e-6, 40e-6)
    assert span == pytest.approx(-120e-6)
    assert switch is None


def test_largest_safe_current():
    currents = [0, 1e-3, 2e-3, 3e-3]
    assert overload.largest_safe(currents, [1.0, 1.1, 1.33, 1.2]) == 1e-3
    assert overload.largest_safe(currents, [1.0, 1.1, 1.2, 1.3]) == 3e-3
    assert overload.largest_safe(currents, [1.4, 1.1, 1.2, 1.3]) is None
    with pytest.raises(overload.OverloadError):
        overload.largest_safe([0, 2e-3, 1e-3], [1.0, 1.0, 1.0])
    with pytest.raises(overload.OverloadError):
        overload.largest_safe(currents, [1.0, math.nan, 1.0, 1.0])
