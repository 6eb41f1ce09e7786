# ---------------------------------------------------------------------------
# test_tester.py    production tester script on model cards and RTL bugs
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "tester"
sys.path.insert(0, str(ROOT / "tools"))

import tester  # noqa: E402

# offset0 and lsb of the typ cards, in each mode
OFFSET0 = 30.4e-3
LSB = -4.56e-3
HALF_CODE = abs(LSB) / 2
OFFSET0_LOW = 14.5e-3
LSB_LOW = -1.9e-3


@pytest.fixture
def osdi():
    if not tester.decks.OSDI.is_file():
        pytest.fail(f"{tester.decks.OSDI} is missing; run make model")
    return tester.decks.OSDI


def run_tester(tmp_path, card, *options, out="run"):
    command = [sys.executable, str(ROOT / "tools/tester.py"), "--model", str(card), "--out", str(tmp_path / out),
               *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def printed_code(stdout, mode="high"):
    found = re.findall(rf"(?m)^read CODE\s+CODE\[5:0\] ([01]{{6}}) \((\d+)\), GAIN {mode}", stdout)
    assert len(found) == 1, stdout
    assert int(found[0][0], 2) == int(found[0][1])
    return int(found[0][1])


def printed_offsets(stdout, mode="high"):
    found = re.findall(r"(?m)^trimmed offset\s+([-+]\d+\.\d+) mV with RST_N low, ([-+]\d+\.\d+) mV high, "
                       rf"GAIN {mode}", stdout)
    assert len(found) == 1, stdout
    return [float(value) * 1e-3 for value in found[0]]


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "rtl" / "trim_ctrl.sv"
    copy.parent.mkdir()
    shutil.copy(ROOT / "rtl/trim_ctrl.sv", copy)
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(CASES / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


# ---------------------------------------------------------------------------
# Whole procedure on the model
# ---------------------------------------------------------------------------

def test_negative_offset_trims_to_code_25(tmp_path, osdi):
    # null at 32 - 30.4 / 4.56 = 25.33; code 25 leaves 30.4 - 7 * 4.56 = +1.52 mV
    done = run_tester(tmp_path, CASES / "typ_negative.mod", "--corner", "typ")
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed_code(done.stdout) == 25
    for offset in printed_offsets(done.stdout):
        assert offset == pytest.approx(-OFFSET0 + LSB * (25 - 32), abs=0.05e-3)
        assert abs(offset) < HALF_CODE
    # low-gain null at 32 + 14.5 / 1.9 = 39.63; code 40 leaves 14.5 - 8 * 1.9 = -0.7 mV
    assert printed_code(done.stdout, "low") == 40
    for offset in printed_offsets(done.stdout, "low"):
        assert offset == pytest.approx(OFFSET0_LOW + LSB_LOW * (40 - 32), abs=0.05e-3)
    assert "TRIM_DONE high 28 clocks after TRIM_START" in done.stdout
    assert "GAIN low, RST_N fell at 5 ns, outputs known, CODE 32, TRIM_DONE 0" in done.stdout
    assert "FUSE_CODE 011001, FUSE_CODE_LOW 101000" in done.stdout
    assert done.stdout.splitlines()[-1].startswith("PASS  code 25")


def test_capitals_in_the_run_folder_pass(tmp_path, osdi):
    # ngspice lower-cases the d_cosim line, so an absolute path here would
    # name a folder that does not exist
    done = run_tester(tmp_path, CASES / "typ_negative.mod", "--corner", "typ", out="Lot7/Wafer03")
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed_code(done.stdout) == 25
    deck = (tmp_path / "Lot7/Wafer03/search_high.sp").read_text()
    assert 'sim_args=["trim_ctrl.vvp"]' in deck
    assert str(tmp_path) not in deck


def test_supplies_follow_the_corner(tmp_path, osdi):
    done = run_tester(tmp_path, CASES / "wrong_corner.mod", "--corner", "slow_hot")
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"(?m)^supplies\s+VCC 2\.375 V, VDDL 1\.080 V at slow_hot\s+pass$", done.stdout)
    assert printed_code(done.stdout) == 25


def test_positive_offset_trims_above_32(tmp_path, osdi):
    # null at 32 + 30.4 / 4.56 = 38.67; code 39 leaves -1.52 mV
    done = run_tester(tmp_path, CASES / "typ_positive.mod", "--corner", "typ")
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed_code(done.stdout) == 39
    for offset in printed_offsets(done.stdout):
        assert offset == pytest.approx(OFFSET0 + LSB * (39 - 32), abs=0.05e-3)
        assert abs(offset) < HALF_CODE
    # low-gain null at 32 - 14.5 / 1.9 = 24.37; code 24 leaves +0.7 mV
    assert printed_code(done.stdout, "low") == 24
    for offset in printed_offsets(done.stdout, "low"):
        assert offset == pytest.approx(-OFFSET0_LOW + LSB_LOW * (24 - 32), abs=0.05e-3)


def test_fuse_that_ignores_gain_fails_the_low_gain_offset(tmp_path, osdi):
    # the low-gain mode on code 25 leaves 14.5 + 7 * 1.9 = 27.8 mV
    rtl = patched_rtl(tmp_path, "fuse_ignores_gain.patch")
    done = run_tester(tmp_path, CASES / "typ_negative.mod", "--corner", "typ", "--rtl", str(rtl))
    assert done.returncode == 1
    assert printed_offsets(done.stdout)[0] == pytest.approx(-OFFSET0 + LSB * (25 - 32), abs=0.05e-3)
    assert printed_offsets(done.stdout, "low")[0] == pytest.approx(OFFSET0_LOW + LSB_LOW * (25 - 32), abs=0.05e-3)
    assert "with GAIN low exceeds 8 mV" in done.stderr
    assert done.stdout.splitlines()[-1].startswith("FAIL")


def test_offset_beyond_the_range_fails(tmp_path, osdi):
    # code 63 leaves 200 - 31 * 4.56 = 58.6 mV
    done = run_tester(tmp_path, CASES / "out_of_range.mod", "--corner", "typ")
    assert done.returncode == 1
    assert printed_code(done.stdout) == 63
    assert printed_offsets(done.stdout)[0] == pytest.approx(0.2 + LSB * 31, abs=0.05e-3)
    assert done.stdout.splitlines()[-1].startswith("FAIL")


def test_trim_done_that_never_rises_fails(tmp_path, osdi):
    rtl = patched_rtl(tmp_path, "done_never_rises.patch")
    done = run_tester(tmp_path, CASES / "typ_negative.mod", "--corner", "typ", "--rtl", str(rtl))
    assert done.returncode == 1
    assert "TRIM_DONE did not rise within 30 clocks" in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert done.stdout.splitlines()[-1].startswith("FAIL")
    assert "trimmed offset" not in done.stdout


def test_code_that_changes_after_done_fails(tmp_path, osdi):
    rtl = patched_rtl(tmp_path, "code_drifts_after_done.patch")
    done = run_tester(tmp_path, CASES / "typ_negative.mod", "--corner", "typ", "--rtl", str(rtl))
    assert done.returncode == 1
    assert "CODE changed from 25 to 26 4.0 clocks after TRIM_DONE" in done.stderr
    assert done.stdout.splitlines()[-1].startswith("FAIL")
    assert "trimmed offset" not in done.stdout


def test_reset_that_needs_a_clock_fails_the_fused_run(tmp_path, osdi):
    rtl = patched_rtl(tmp_path, "reset_needs_clock.patch")
    done = run_tester(tmp_path, CASES / "typ_negative.mod", "--corner", "typ", "--rtl", str(rtl))
    assert done.returncode == 1
    assert "CODE is 0 and TRIM_DONE 0 from 15 to 25 ns in the fused run, not 32 and 0" in done.stderr
    assert printed_code(done.stdout) == 25
    assert "trimmed offset" not in done.stdout


# ---------------------------------------------------------------------------
# Rejected input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("card, corner, message", [
    ("wrong_corner.mod", "typ", "is for corner slow_hot, not typ"),
    ("typ_negative.mod", "slow_hot", "is for corner typ, not slow_hot"),
    ("missing.mod", "typ", "does not exist"),
    ("garbled_value.mod", "typ", "sets lsb to '-4.56mV/code', which is not a number"),
    ("no_model.mod", "typ", "is not a deserfront .model card"),
])
def test_bad_card_is_rejected(tmp_path, card, corner, message):
    done = run_tester(tmp_path, CASES / card, "--corner", corner)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert message in done.stderr


def test_card_is_read(tmp_path):
    card = tmp_path / "card.mod"
    card.write_text("* corner = fast_cold\n.model deserfront_model deserfront (zt = 1.6k\n+ offset0=-3m lsb=-4.2e-3\n"
                    "+ zt_low=320 offset0_low=2m lsb_low=-0.9e-3)\n")
    assert tester.read_card(card, "fast_cold") == {"zt": "1.6k", "offset0": "-3m", "lsb": "-4.2e-3", "zt_low": "320",
                                                   "offset0_low": "2m", "lsb_low": "-0.9e-3"}


# both modes' offsets, to which each garbled card below adds its fault
LOW = " offset0_low=2m lsb_low=-1m"


@pytest.mark.parametrize("text", [
    "* corner = typ\n",
    ".model deserfront_model deserfront offset0=0 lsb=-4m" + LOW + "\n",
    "* corner = typ\n* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m" + LOW + "\n",
    "* corner = typ\n.model other deserfront offset0=0 lsb=-4m" + LOW + "\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0" + LOW + "\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m offset0_low=2m\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m lsb_low=-1m\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m offset0_low=2m lsb_low=-1mV/code\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m" + LOW + " gain=2\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m" + LOW + " zt_high=1.6k\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb={-4m}" + LOW + "\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 offset0=1 lsb=-4m" + LOW + "\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0 lsb=-4m" + LOW + " lsb_low=-2m\n",
    "* corner = typ\n.model deserfront_model deserfront offset0=0" + LOW + "\nlsb=-4m\n",
])
def test_garbled_card_fails(tmp_path, text):
    card = tmp_path / "card.mod"
    card.write_text(text)
    with pytest.raises(tester.TesterError):
        tester.read_card(card, "typ")


def test_missing_osdi_asks_for_make_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tester.decks, "OSDI", tmp_path / "deserfront.osdi")
    assert tester.main(["--model", str(CASES / "typ_negative.mod"), "--corner", "typ", "--out", str(tmp_path)]) == 2
    assert "run make model" in capsys.readouterr().err


@pytest.mark.parametrize("corner, vdd, vdd_logic", [
    ("typ", 2.5, 1.2),
    ("slow_hot", 2.375, 1.08),
    ("slow_cold", 2.375, 1.08),
    ("fast_cold", 2.625, 1.32),
])
def test_corner_supplies_from_the_limits(corner, vdd, vdd_logic):
    assert tester.corner_supplies(corner) == (vdd, vdd_logic)


def test_unknown_corner_is_rejected(tmp_path):
    card = tmp_path / "card.mod"
    card.write_text("* corner = slow\n.model deserfront_model deserfront offset0=0 lsb=-4m" + LOW + "\n")
    done = run_tester(tmp_path, card, "--corner", "slow")
    assert done.returncode == 2
    assert done.stdout == ""
    assert "corner slow is not one of typ, slow_hot, slow_cold, fast_cold" in done.stderr


@pytest.mark.parametrize("text", [
    "[[corner]]\nname = \"typ\"\nvdd = 2.5\n",
    "[[corner]]\nname = \"typ\"\nvdd = \"high\"\nparams = { vdd_logic = 1.2 }\n",
    "[[corner]]\nname = \"typ\"\nvdd = 0\nparams = { vdd_logic = 1.2 }\n",
    "[[corner]\nname = \"typ\"\n",
])
def test_garbled_corner_fails(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(tester.TesterError):
        tester.corner_supplies("typ", limits)


@pytest.mark.parametrize("log, message", [
    ("Circuit: x\n/tmp/lot7/run/trim_ctrl.vvp: Unable to open input file.\n", "Unable to open input file"),
    ("Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0.\n", "mismatched"),
    ("trim_ctrl.vvp:12: syntax error\n", "syntax error"),
    ("Circuit: x\nInitial Transient Solution\nNo. of Data Rows : 2251\n", None),
])
def test_load_messages_are_found(log, message):
    found = tester.load_message(log)
    assert (found is None) if message is None else (message in found)


def test_controller_that_does_not_load_is_an_error(tmp_path, monkeypatch, capsys, osdi):
    # ngspice goes on with every controller output at 0 and exits cleanly
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho '/tmp/lot7/run/trim_ctrl.vvp: Unable to open input file.'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    code = tester.main(["--model", str(CASES / "typ_negative.mod"), "--corner", "typ", "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 2
    assert "the controller did not load in the search_high run" in captured.err
    assert "Unable to open input file" in captured.err
    assert "PASS" not in captured.out and "FAIL" not in captured.out


def test_ngspice_failure_is_an_error(tmp_path, monkeypatch, capsys, osdi):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such device'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    code = tester.main(["--model", str(CASES / "typ_negative.mod"), "--corner", "typ", "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 2
    assert "ngspice failed in search_high" in captured.err
    assert f"(run folder {tmp_path / 'run'}, kept)" in captured.err
    assert "PASS" not in captured.out and "FAIL" not in captured.out


@pytest.mark.parametrize("where", ["card", "out"])
def test_path_with_white_space_is_rejected_up_front(tmp_path, capsys, where):
    spaced = tmp_path / "a folder"
    spaced.mkdir()
    card = CASES / "typ_negative.mod"
    if where == "card":
        card = spaced / "typ.mod"
        shutil.copy(CASES / "typ_negative.mod", card)
    out = spaced / "run" if where == "out" else tmp_path / "run"
    code = tester.main(["--model", str(card), "--corner", "typ", "--out", str(out)])
    captured = capsys.readouterr()
    assert code == 2
    assert "white space" in captured.err
    assert not out.exists()


# ---------------------------------------------------------------------------
# Figures on drawn waveforms
# ---------------------------------------------------------------------------

VDD_LOGIC = 1.2
TIME = np.arange(0, 600e-9, 50e-12)


def square(rises, falls):
    level = np.zeros_like(TIME)
    for rise, fall in zip(rises, falls):
        level[(TIME >= rise) & (TIME < fall)] = VDD_LOGIC
    return level


def drawn_run(done_at, final=25, changed_at=None, done_falls=np.inf):
    """Clock from 5 ns, TRIM_START at 41 ns and CODE from 32 to `final` with TRIM_DONE."""
    rises = 5e-9 + 10e-9 * np.arange(60)
    wave = {"time": TIME, "clk": square(rises, rises + 5e-9),
            "start": square([41e-9], [np.inf]), "rst_n": square([22e-9], [np.inf]),
            "done": square([done_at], [done_falls]), "vdiff": np.zeros_like(TIME)}
    code = np.where(TIME < done_at, 32, final)
    if changed_at is not None:
        code = np.where(TIME >= changed_at, final + 1, code)
    for index, bit in enumerate(tester.CODE_BITS):
        wave[bit] = VDD_LOGIC * ((code >> (5 - index)) & 1)
    return wave


def test_crossings_by_direction():
    wave = drawn_run(315.1e-9)
    rises = tester.crossings(TIME, wave["clk"], VDD_LOGIC / 2)
    falls = tester.crossings(TIME, wave["clk"], VDD_LOGIC / 2, rising=False)
    assert rises[:2] == pytest.approx([4.975e-9, 14.975e-9], abs=1e-12)
    assert falls[:2] == pytest.approx([9.975e-9, 19.975e-9], abs=1e-12)


def test_done_counts_rising_clock_edges():
    # 318 ns lies after the rising edge at 315 ns, which falling edges would not count
    wave = drawn_run(318e-9)
    start, phase = tester.start_phase(wave, VDD_LOGIC)
    assert start == pytest.approx(41e-9, abs=0.1e-9)
    assert phase == pytest.approx(6e-9, abs=0.1e-9)
    done, count = tester.done_rise(wave, start, VDD_LOGIC)
    assert done == pytest.approx(318e-9, abs=0.1e-9)
    assert count == 28


def test_late_or_missing_done_fails():
    # the 31st rising edge after 41 ns is at 345 ns
    with pytest.raises(tester.DeviceFail, match="31 clocks after TRIM_START, more than 30"):
        tester.done_rise(drawn_run(346e-9), 41e-9, VDD_LOGIC)
    tester.done_rise(drawn_run(336e-9), 41e-9, VDD_LOGIC)
    with pytest.raises(tester.DeviceFail, match="did not rise"):
        tester.done_rise(drawn_run(np.inf), 41e-9, VDD_LOGIC)


def test_code_before_and_after_done():
    wave = drawn_run(315.1e-9)
    release, code, done = tester.reset_state(wave, VDD_LOGIC)
    assert (code, done) == (32, 0)
    assert release == pytest.approx(22e-9, abs=0.1e-9)
    assert tester.read_code(wave, 315.1e-9, VDD_LOGIC) == 25
    tester.check_hold(wave, 315.1e-9, 25, VDD_LOGIC)


def test_wrong_state_after_reset_fails():
    wave = drawn_run(315.1e-9)
    wave["code0"] = np.where(TIME < 315.1e-9, VDD_LOGIC, 0.0)
    with pytest.raises(tester.DeviceFail, match="CODE is 33 and TRIM_DONE 0"):
        tester.reset_state(wave, VDD_LOGIC)
    with pytest.raises(tester.DeviceFail, match="CODE is 32 and TRIM_DONE 1"):
        tester.reset_state(drawn_run(30e-9, final=32), VDD_LOGIC)


def test_undecided_code_fails():
    wave = drawn_run(315.1e-9)
    wave["code3"] = np.full_like(TIME, VDD_LOGIC / 2)
    with pytest.raises(tester.DeviceFail, match="undecided"):
        tester.read_code(wave, 315.1e-9, VDD_LOGIC)


def test_code_or_done_that_moves_fails():
    with pytest.raises(tester.DeviceFail, match="from 25 to 26 4.0 clocks"):
        tester.check_hold(drawn_run(315.1e-9, changed_at=355.1e-9), 315.1e-9, 25, VDD_LOGIC)
    with pytest.raises(tester.DeviceFail, match="TRIM_DONE fell"):
        tester.check_hold(drawn_run(315.1e-9, done_falls=330e-9), 315.1e-9, 25, VDD_LOGIC)


def fused_run(unknown=None, code=32, done=0):
    """Clock stopped, every controller output held, one of them at the bridges' unknown level."""
    wave = {"time": TIME, "vdiff": np.zeros_like(TIME)}
    for signal in tester.OUTPUTS:
        wave[signal] = np.zeros_like(TIME)
    for index, bit in enumerate(tester.CODE_BITS):
        wave[bit] = np.full_like(TIME, VDD_LOGIC * ((code >> (5 - index)) & 1))
    wave["done"] = np.full_like(TIME, VDD_LOGIC * done)
    wave["dh"] = np.full_like(TIME, VDD_LOGIC)
    if unknown:
        wave[unknown] = np.full_like(TIME, VDD_LOGIC / 2)
    return wave


def test_fused_state_with_every_output_known():
    tester.fused_state(fused_run(), VDD_LOGIC)


@pytest.mark.parametrize("signal", ["swap", "strobe", "done", "code2", "d0"])
def test_unknown_output_in_the_fused_run_fails(signal):
    with pytest.raises(tester.DeviceFail, match=f"{signal.upper()} is unknown from 15 to 25 ns"):
        tester.fused_state(fused_run(signal), VDD_LOGIC)


def test_fused_run_out_of_reset_fails():
    with pytest.raises(tester.DeviceFail, match="CODE is 25 and TRIM_DONE 1"):
        tester.fused_state(fused_run(code=25, done=1), VDD_LOGIC)


def test_fused_offsets_by_window():
    wave = drawn_run(315.1e-9)
    wave["vdiff"] = np.where(TIME < 35e-9, 2e-3, -5e-3)
    assert tester.fused_offsets(wave) == pytest.approx((2e-3, -5e-3))


def test_worst_offset_in_either_order():
    assert tester.worst((2e-3, -5e-3)) == -5e-3
    assert tester.worst((-5e-3, 2e-3)) == -5e-3
    assert tester.worst((6e-3, -1e-3)) == 6e-3


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "search.txt").write_text("0 1 0 2\n1e-9 nan 1e-9 2\n")
    with pytest.raises(tester.TesterError):
        tester.load_run(tmp_path, "search", 1e-9)
    with pytest.raises(tester.TesterError):
        tester.load_run(tmp_path, "missing", 1e-9)
