# ---------------------------------------------------------------------------
# test_supply.py    tests of ripple rejection and ripple limits
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import supply

FREQUENCY = np.logspace(6, np.log10(50e9), 188)
VCC_BAND = supply.SOURCES["vcc"]["band"]
VPD_BAND = supply.SOURCES["vpd"]["band"]


def peak(at, height=0.0, floor=-60.0):
    """A transfer at the floor with one point raised at the sweep point nearest a frequency."""
    transfer = np.full_like(FREQUENCY, floor)
    transfer[np.argmin(np.abs(np.log(FREQUENCY / at)))] = height
    return transfer


def write(path, frequency, transfer):
    path.write_text("".join(f" {f:.10e} {t:.10e} \n" for f, t in zip(frequency, transfer)))
    return path


def write_run(folder, transfers, nulls=None):
    for code in supply.CODES:
        (folder / f"null_c{code}.txt").write_text((nulls or {}).get(code, "-8.2E-05 -8.1E-08\n"))
    for source in supply.SOURCES:
        for code in supply.CODES:
            write(folder / f"psr_{source}_c{code}.txt", FREQUENCY, transfers.get((source, code), peak(1e9, -60.0)))


def figures(folder, capsys):
    assert supply.main([str(folder)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: value for name, value in lines}


def test_flat_transfer_gives_the_budget_over_its_gain():
    transfer = np.full_like(FREQUENCY, 6.0206)
    worst, _ = supply.worst_transfer(FREQUENCY, transfer, VCC_BAND)
    assert worst == pytest.approx(6.0206)
    assert supply.ripple_limit(worst) == pytest.approx(1e-3, rel=1e-4)
    assert supply.ripple_limit(-20.0) == pytest.approx(20e-3, rel=1e-6)


def test_band_edges_of_vcc():
    assert supply.worst_transfer(FREQUENCY, peak(200e6), VCC_BAND)[0] == 0.0
    assert supply.worst_transfer(FREQUENCY, peak(20e9), VCC_BAND)[0] == -60.0
    assert supply.worst_transfer(FREQUENCY, peak(1.5e6), VCC_BAND)[0] == 0.0


def test_band_edges_of_vpd():
    assert supply.worst_transfer(FREQUENCY, peak(50e6), VPD_BAND)[0] == 0.0
    assert supply.worst_transfer(FREQUENCY, peak(200e6), VPD_BAND)[0] == -60.0


def test_peak_inside_the_band_is_found_in_either_order():
    rising = np.where(FREQUENCY < 3e9, -40.0, 4.0)
    falling = np.where(FREQUENCY < 3e9, 4.0, -40.0)
    assert supply.worst_transfer(FREQUENCY, rising, VCC_BAND)[0] == 4.0
    assert supply.worst_transfer(FREQUENCY, falling, VCC_BAND)[0] == 4.0
    assert supply.worst_transfer(FREQUENCY, rising, VCC_BAND)[1] >= 3e9
    assert supply.worst_transfer(FREQUENCY, falling, VCC_BAND)[1] < 3e9


def test_worst_code_is_picked_in_either_order():
    low, high = (FREQUENCY, peak(1e9, -30.0)), (FREQUENCY, peak(1e9, -12.0))
    assert supply.worst_over_codes({31: low, 32: high}, VCC_BAND)[:2] == (-12.0, 32)
    assert supply.worst_over_codes({31: high, 32: low}, VCC_BAND)[:2] == (-12.0, 31)
    with pytest.raises(supply.SupplyError):
        supply.worst_over_codes({}, VCC_BAND)


def test_short_sweep_fails():
    short = FREQUENCY < 5e9
    with pytest.raises(supply.SupplyError, match="not"):
        supply.worst_transfer(FREQUENCY[short], np.zeros(np.sum(short)), VCC_BAND)


def test_run_gives_each_source_its_worst_code_and_limit(tmp_path, capsys):
    write_run(tmp_path, {("vcc", 31): peak(200e6, -15.6), ("vcc", 63): peak(20e9, 10.0),
                         ("vpd", 0): peak(50e6, -33.0), ("vpd", 63): peak(3e9, 0.0),
                         ("gnd", 32): peak(10e6, -20.0), ("gnd", 0): peak(9e9, -6.0206)})
    found = figures(tmp_path, capsys)
    assert found["psr_vcc_db"] == "-15.600" and found["psr_vcc_code"] == "31"
    assert found["psr_vcc_c63_db"] == "-60.000"
    assert found["psr_vpd_db"] == "-33.000" and found["psr_vpd_code"] == "0"
    assert found["vpd_ripple_limit_mv"] == "2.0000" and found["vpd_transfer_above_100m_db"] == "0.000"
    assert found["psr_gnd_db"] == "-20.000" and found["psr_gnd_code"] == "32"
    assert found["gnd_ripple_limit_mv"] == "4.0000"


@pytest.mark.parametrize("text", ["", "1e6 nan\n2e6 -30\n", "1e6\n2e6\n", "2e6 -30\n1e6 -30\n", "a b\n"])
def test_garbled_file_fails(tmp_path, text):
    write_run(tmp_path, {})
    (tmp_path / "psr_gnd_c31.txt").write_text(text)
    assert supply.main([str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "psr_vpd_c63.txt").unlink()
    assert supply.main([str(tmp_path)]) == 1


def test_null_current_is_printed(tmp_path, capsys):
    write_run(tmp_path, {}, {63: "8.3683E-05 9.6E-08\n", 31: "-1.5E-06 2E-07\n"})
    found = figures(tmp_path, capsys)
    assert found["null_c63_ua"] == "83.683" and found["null_c31_ua"] == "-1.500"


@pytest.mark.parametrize("text", ["8.3E-05 0.6E-03\n", "8.3E-05 -0.6E-03\n", "nan 1E-07\n", "8.3E-05\n", "", "x y\n"])
def test_null_that_left_an_offset_or_garbled_fails(tmp_path, text):
    write_run(tmp_path, {}, {32: text})
    assert supply.main([str(tmp_path)]) == 1


def test_missing_null_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "null_c0.txt").unlink()
    assert supply.main([str(tmp_path)]) == 1
