# ---------------------------------------------------------------------------
# test_prbs.py    photocurrent PWL of the eye benches
# ---------------------------------------------------------------------------

import pytest

from measure import prbs


def test_low_gain_drive_holds_its_mean_and_levels():
    bits = prbs.prbs7(127)
    points = prbs.pwl_points(bits, low=266.667e-6, high=533.333e-6)
    currents = [current for _, current in points]
    assert points[1] == (prbs.DARK, 0.0)
    assert currents[2] == pytest.approx(400e-6)
    assert set(round(current * 1e9) for current in currents[4:]) <= {266667, 533333}


def test_a_one_is_the_high_current_in_both_drives():
    for low, high in ((0.0, 100e-6), (266.667e-6, 533.333e-6)):
        points = prbs.pwl_points([1, 0], low=low, high=high)
        after_first = [current for time, current in points if time > prbs.DARK + prbs.EDGE + prbs.PREROLL]
        assert after_first[0] == pytest.approx(high)
        assert after_first[-1] == pytest.approx(low)


@pytest.mark.parametrize("low, high", [(100e-6, 100e-6), (200e-6, 100e-6), (-1e-6, 100e-6)])
def test_levels_out_of_order_fail(low, high):
    with pytest.raises(ValueError):
        prbs.pwl_points([1, 0], low=low, high=high)


def test_generated_low_gain_file_names_its_options(tmp_path):
    output = tmp_path / "prbs7_iph_low.spice"
    assert prbs.main([str(output), "--low", "266.667e-6", "--high", "533.333e-6"]) == 0
    text = output.read_text()
    assert "266.667 to 533.333 uA" in text
    assert "--low 0.000266667 --high 0.000533333" in text
