# ---------------------------------------------------------------------------
# test_supply.py    tests of the VPD ripple limit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import supply

FREQUENCY = np.logspace(6, 10.5, 181)


def write(path, frequency, transfer):
    path.write_text("".join(f" {f:.10e} {t:.10e} \n" for f, t in zip(frequency, transfer)))
    return path


def test_flat_transfer_gives_the_budget_over_its_gain():
    transfer = np.full_like(FREQUENCY, 6.0206)
    worst, _ = supply.worst_transfer(FREQUENCY, transfer)
    assert worst == pytest.approx(6.0206)
    assert supply.ripple_limit(worst) == pytest.approx(1e-3, rel=1e-4)
    assert supply.ripple_limit(-20.0) == pytest.approx(20e-3, rel=1e-6)


def test_peak_inside_the_band_is_found_in_either_order():
    rising = np.where(FREQUENCY < 3e9, -40.0, 4.0)
    falling = np.where(FREQUENCY < 3e9, 4.0, -40.0)
    assert supply.worst_transfer(FREQUENCY, rising)[0] == 4.0
    assert supply.worst_transfer(FREQUENCY, falling)[0] == 4.0
    assert supply.worst_transfer(FREQUENCY, rising)[1] >= 3e9
    assert supply.worst_transfer(FREQUENCY, falling)[1] < 3e9


def test_peak_below_the_band_is_left_out():
    transfer = np.where(FREQUENCY < 50e6, 10.0, -30.0)
    assert supply.worst_transfer(FREQUENCY, transfer)[0] == -30.0


def test_short_sweep_fails():
    with pytest.raises(supply.SupplyError, match="not"):
        supply.worst_transfer(FREQUENCY[FREQUENCY < 5e9], np.zeros(np.sum(FREQUENCY < 5e9)))


def test_file_gives_the_limit(tmp_path, capsys):
    path = write(tmp_path / "psr_vpd.txt", FREQUENCY, np.where(FREQUENCY > 1e9, 0.0, -50.0))
    assert supply.main([str(path)]) == 0
    assert "vpd_ripple_limit_mv = 2.0000" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "1e6 nan\n2e6 -30\n", "1e6\n2e6\n", "2e6 -30\n1e6 -30\n", "a b\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "psr_vpd.txt"
    path.write_text(text)
    assert supply.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert supply.main([str(tmp_path / "absent.txt")]) == 1
