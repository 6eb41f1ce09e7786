# ---------------------------------------------------------------------------
# test_npn_tables.py    fT, re and parsing checks of npn_tables
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import npn_tables as tables  # noqa: E402
from npn_tables import TableError  # noqa: E402

FREQ = np.geomspace(tables.AC_START, tables.AC_STOP, 87)


# ---------------------------------------------------------------------------
# Synthetic device
# ---------------------------------------------------------------------------

def single_pole(ft, beta, freq=FREQ):
    return beta / (1 + 1j * freq * beta / ft)


def hybrid_pi(gm, beta, re, rb, ft, freq=FREQ):
    """h21 and h11 of a hybrid-pi with rb and re, collector shorted."""
    c_pi = gm / (2 * np.pi * ft)
    z_pi = 1 / (gm / beta + 2j * np.pi * freq * c_pi)
    h21 = gm * z_pi
    h11 = rb + z_pi + (1 + h21) * re
    return h21, h11


def synthetic_run(nx=4, beta=500.0, re=7.0, rb=30.0, vce=tables.VCE):
    """Operating points and AC sweeps that pass every check."""
    currents = tables.current_grid(nx)
    ic = currents.copy()
    ib = ic / beta
    ie = ic + ib
    gm = ic / 0.0259
    vbei = 0.0259 * np.log(ic / 1e-17)
    vb = vbei + ie * re + ib * rb
    dtemp = (ic * vce + ib * vb) * tables.thermal_resistance(nx)

    # fT rises with current and collapses above the peak current
    peak = tables.IKF_PER_NX * nx
    ft = 300e9 * (ic / peak) / (1 + (ic / peak) ** 3)

    h21, h11 = zip(*(hybrid_pi(g, beta, re, rb, f) for g, f in zip(gm, ft)))
    op = {"ic": ic, "ib": ib, "ie": -ie, "vb": vb, "vbei": vbei, "gm": gm,
          "dtemp": dtemp}
    return currents, op, np.array(h21), np.array(h11), ft


# ---------------------------------------------------------------------------
# fT extraction
# ---------------------------------------------------------------------------

def test_ft_of_single_pole_is_200_ghz():
    ft = tables.extract_ft(FREQ, single_pole(200e9, 500))
    assert abs(ft - 200e9) < 2e9


@pytest.mark.parametrize("ft_true, beta", [(2e9, 1000), (50e9, 100),
                                           (100e9, 800), (400e9, 300)])
def test_ft_follows_the_device(ft_true, beta):
    ft = tables.extract_ft(FREQ, single_pole(ft_true, beta))
    assert abs(ft / ft_true - 1) < 0.01


def test_ft_is_independent_of_the_sign_convention():
    h21 = single_pole(200e9, 500)
    assert abs(tables.extract_ft(FREQ, -h21) - 200e9) < 2e9
    assert abs(tables.extract_ft(FREQ, np.conj(h21)) - 200e9) < 2e9


def test_ft_refuses_a_two_pole_roll_off():
    h21 = 500 / (1 + 1j * FREQ / 1e9) ** 2
    with pytest.raises(TableError, match="slope"):
        tables.extract_ft(FREQ, h21)


def test_ft_refuses_a_gain_that_never_crosses():
    with pytest.raises(TableError, match="cross"):
        tables.extract_ft(FREQ, np.full(FREQ.shape, 50.0 + 0j))
    with pytest.raises(TableError, match="cross"):
        tables.extract_ft(FREQ, single_pole(1e6, 5))


def test_ft_refuses_broken_sweeps():
    h21 = single_pole(200e9, 500)
    broken = h21.copy()
    broken[40] = np.nan
    with pytest.raises(TableError):
        tables.extract_ft(FREQ, broken)
    with pytest.raises(TableError):
        tables.extract_ft(FREQ[::-1], h21)
    with pytest.raises(TableError):
        tables.extract_ft(FREQ[:-1], h21)


# ---------------------------------------------------------------------------
# Emitter resistance
# ---------------------------------------------------------------------------

def test_re_from_ac_matches_the_hybrid_pi():
    gm, beta, re, rb = 0.05, 500.0, 7.0, 30.0
    h21, h11 = hybrid_pi(gm, beta, re, rb, 300e9)
    measured = tables.emitter_resistance_ac(FREQ, h11, h21, gm)
    assert measured == pytest.approx(re * (1 + 1 / beta) + rb / beta,
                                     rel=1e-3)


# ---------------------------------------------------------------------------
# Checks on one run
# ---------------------------------------------------------------------------

def test_evaluate_returns_the_synthetic_device():
    currents, op, h21, h11, ft = synthetic_run()
    table = tables.evaluate(4, 27.0, currents, op, FREQ, h21, h11)
    assert np.allclose(table["beta"], 500.0)
    assert np.allclose(table["re"], 7.0 + 30.0 / 501.0, rtol=1e-6)
    assert np.allclose(table["ft"], ft, rtol=0.01)
    ic_peak, ft_peak = tables.ft_peak(table)
    assert ic_peak == pytest.approx(9e-3 / 2 ** (1 / 3), rel=0.05)
    assert ft_peak == pytest.approx(300e9 * 2 ** (-1 / 3) / 1.5, rel=0.01)
    assert tables.value_at(table, "beta", 1.5e-3) == pytest.approx(500.0)


def test_evaluate_refuses_an_off_target_current():
    currents, op, h21, h11, _ = synthetic_run()
    op["ic"] = op["ic"] * 1.01
    with pytest.raises(TableError, match="off target"):
        tables.evaluate(4, 27.0, currents, op, FREQ, h21, h11)


def test_evaluate_refuses_a_missing_self_heating():
    currents, op, h21, h11, _ = synthetic_run()
    op["dtemp"] = op["dtemp"] * 0.5
    with pytest.raises(TableError, match="junction rise"):
        tables.evaluate(4, 27.0, currents, op, FREQ, h21, h11)


def test_evaluate_refuses_a_wrong_re():
    currents, op, h21, h11, _ = synthetic_run()
    op["vbei"] = op["vbei"] + 0.5 * 7.0 * (-op["ie"])
    with pytest.raises(TableError, match="re "):
        tables.evaluate(4, 27.0, currents, op, FREQ, h21, h11)


def test_evaluate_refuses_a_sweep_short_of_the_peak():
    currents, op, h21, h11, _ = synthetic_run()
    keep = currents < 4e-3
    op = {name: values[keep] for name, values in op.items()}
    with pytest.raises(TableError, match="peak"):
        tables.evaluate(4, 27.0, currents[keep], op, FREQ, h21[keep],
                        h11[keep])


# ---------------------------------------------------------------------------
# ngspice output parsing
# ---------------------------------------------------------------------------

OP_HEADER = " c " + " ".join(tables.OP_COLUMNS)
AC_HEADER = " ".join(tables.AC_COLUMNS)


def op_text(rows):
    lines = []
    for row in rows:
        lines += [OP_HEADER, " ".join("%.8e" % x for x in [1.0] + row)]
    return "\n".join(lines) + "\n"


def ac_text(blocks):
    lines = []
    for block in blocks:
        lines.append(AC_HEADER)
        lines += [" ".join("%.8e" % x for x in row) for row in block]
    return "\n".join(lines) + "\n"


def test_parse_op_reads_every_point():
    rows = [[1e-3, 2e-6, -1.002e-3, 0.85, 0.83, 0.03, 11.0],
            [2e-3, 4e-6, -2.004e-3, 0.88, 0.85, 0.06, 22.0]]
    op = tables.parse_op(op_text(rows), 2)
    assert op["ic"].tolist() == [1e-3, 2e-3]
    assert op["dtemp"].tolist() == [11.0, 22.0]


def test_parse_op_refuses_garbled_or_short_output():
    rows = [[1e-3, 2e-6, -1.002e-3, 0.85, 0.83, 0.03, 11.0]]
    good = op_text(rows)
    with pytest.raises(TableError):
        tables.parse_op(good, 2)
    with pytest.raises(TableError):
        tables.parse_op(good.replace("8.5", "8#5"), 1)
    with pytest.raises(TableError):
        tables.parse_op(good.replace("1.10000000e+01", ""), 1)
    with pytest.raises(TableError):
        tables.parse_op(good.replace("1.10000000e+01", "nan"), 1)
    with pytest.raises(TableError):
        tables.parse_op("", 1)
    with pytest.raises(TableError):
        tables.parse_op(good.split("\n", 1)[1], 1)


def test_parse_ac_reads_h21_and_h11():
    block = [[f, 3.0, -4.0, 100.0, -50.0] for f in (1e8, 1e9, 1e10, 1e11, 2e11)]
    freq, h21, h11 = tables.parse_ac(ac_text([block, block]), 2)
    assert freq.tolist() == [1e8, 1e9, 1e10, 1e11, 2e11]
    assert h21[1, 2] == 3 - 4j
    assert h11[0, 0] == 100 - 50j


def test_parse_ac_refuses_garbled_or_short_output():
    block = [[f, 3.0, -4.0, 100.0, -50.0] for f in (1e8, 1e9, 1e10, 1e11, 2e11)]
    with pytest.raises(TableError):
        tables.parse_ac(ac_text([block]), 2)
    with pytest.raises(TableError):
        tables.parse_ac(ac_text([block, block[:4]]), 2)
    with pytest.raises(TableError):
        tables.parse_ac(ac_text([block, [row[:4] for row in block]]), 2)
    with pytest.raises(TableError):
        tables.parse_ac(ac_text([block]).replace("3.0000", "x.0000"), 1)


def test_missing_output_file_raises(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.read_file(tmp_path / "op.dat")


# ---------------------------------------------------------------------------
# ngspice run and exit status
# ---------------------------------------------------------------------------

def test_log_errors_keeps_recovered_fallbacks():
    log = "\n".join([
        "Warning: singular matrix:  check node q.x1.qnpn13g2#collCI",
        "Warning: Dynamic gmin stepping failed",
        "Note: True gmin stepping completed",
    ])
    assert tables.log_errors(log) == []
    for line in ("op simulation(s) aborted", "Error: no such vector ic",
                 "Warning: source stepping failed", "Note: Transient op started",
                 "doAnalyses: TRAN:  Timestep too small"):
        assert tables.log_errors(log + "\n" + line) == [line]


def fake_ngspice(monkeypatch, stdout, code=0):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, code, stdout, "")
    monkeypatch.setattr(tables.subprocess, "run", run)


def test_run_ngspice_refuses_a_run_that_stops_early(tmp_path, monkeypatch):
    deck = tmp_path / "deck.cir"
    fake_ngspice(monkeypatch, "Circuit: npn13g2\n")
    with pytest.raises(TableError, match="before the end"):
        tables.run_ngspice(tmp_path, deck, tmp_path)
    fake_ngspice(monkeypatch, "npn_tables_done\n", code=1)
    with pytest.raises(TableError, match="exit code"):
        tables.run_ngspice(tmp_path, deck, tmp_path)
    fake_ngspice(monkeypatch, "ac simulation(s) aborted\nnpn_tables_done\n")
    with pytest.raises(TableError, match="aborted"):
        tables.run_ngspice(tmp_path, deck, tmp_path)
    fake_ngspice(monkeypatch, "npn_tables_done\n")
    assert "npn_tables_done" in tables.run_ngspice(tmp_path, deck, tmp_path)


def test_main_exits_non_zero_when_a_run_fails(tmp_path, monkeypatch):
    def fail(*args):
        raise TableError("nx1_t27: ngspice exit code 1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(tables, "simulate", fail)
    code = tables.main(["--out", str(tmp_path / "out"),
                        "--img", str(tmp_path / "img"),
                        "--build", str(tmp_path / "build")])
    assert code == 1
    assert not (tmp_path / "out" / "npn13g2_table.csv").exists()
