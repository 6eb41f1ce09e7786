# ---------------------------------------------------------------------------
# test_stress.py    device voltages against netlists with known answers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import stress

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* a two-level macro
.subckt inner A B VSS
XM1  A  B  S  VSS  sg13_lv_nmos w=1u l=0.13u
XR1  S  VSS VSS  rppd w=1u l=2u b=0
.ends inner
.subckt outer IN OUT VCC VSS
XQ1  VCC IN OUT VSS  npn13G2 Nx=1
XI   OUT MID VSS  inner
XM2  MID IN VCC VCC  sg13_lv_pmos w=2u l=0.13u
+ as=0.68p ad=0.68p
.ends outer
XDUT  in out vcc 0  outer
"""


def write_raw(path, names, rows, binary=True):
    """An ngspice raw file of real vectors, one row per point."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())
    else:
        values = "".join(f" {point}\t" + "\n\t".join(repr(float(value)) for value in row) + "\n"
                         for point, row in enumerate(rows))
        Path(path).write_text("\n".join(header) + "\nValues:\n" + values)


@pytest.fixture
def devices(tmp_path):
    netlist = tmp_path / "run.sp"
    netlist.write_text(NETLIST)
    return stress.flatten([netlist])


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_flatten_names_nodes_through_the_hierarchy(devices):
    found = {device.path: device for device in devices}
    assert found["xdut.xi.xm1"].nodes == ("out", "xdut.mid", "xdut.xi.s", "0")
    assert found["xdut.xm2"].nodes == ("xdut.mid", "in", "vcc", "vcc")
    assert found["xdut.xq1"].model == "npn13g2"
    assert [device.path for device in stress.select(devices, stress.THIN_OXIDE, 4)] == ["xdut.xi.xm1", "xdut.xm2"]


def test_includes_are_followed(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.split("XDUT")[0])
    top = tmp_path / "run.sp"
    top.write_text(".include cells.spice\nXDUT in out vcc 0 outer\n")
    assert len(stress.select(stress.flatten([top]), stress.THIN_OXIDE, 4)) == 2


def test_missing_include_fails(tmp_path):
    top = tmp_path / "run.sp"
    top.write_text(".include absent.spice\n")
    with pytest.raises(stress.StressError):
        stress.flatten([top])


def test_wrong_port_count_fails(tmp_path):
    top = tmp_path / "run.sp"
    top.write_text(NETLIST.replace("XDUT  in out vcc 0  outer", "XDUT  in out 0  outer"))
    with pytest.raises(stress.StressError):
        stress.flatten([top])


def test_unclosed_subcircuit_fails(tmp_path):
    top = tmp_path / "run.sp"
    top.write_text(".subckt lone A\nXM1 A A 0 0 sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(stress.StressError):
        stress.flatten([top])


def test_netlist_without_thin_oxide_fails(tmp_path):
    top = tmp_path / "run.sp"
    top.write_text("XM1 a b 0 0 sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(stress.StressError):
        stress.select(stress.flatten([top]), stress.THIN_OXIDE, 4)


@pytest.mark.parametrize("kind", sorted(stress.SAVES))
def test_saves_cover_the_repository_cells(kind):
    name, _, _, models = stress.SAVES[kind]
    cells = sorted((ROOT / "cells").glob("*.spice"))
    expected = stress.saves(stress.select(stress.flatten([ROOT / "benches/fixture.spice", *cells]), models, 4), kind)
    assert (ROOT / "benches" / name).read_text() == expected, \
        f"benches/{name} is stale; regenerate it as its header says"


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)", "v(xdut.b)"], [[0, 1.0, -0.5], [1e-9, 1.25, 0.75]], binary)
    vectors = stress.read_raw(path)
    assert vectors["a"] == pytest.approx([1.0, 1.25])
    assert vectors["xdut.b"] == pytest.approx([-0.5, 0.75])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 1.2]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(stress.StressError):
        stress.read_raw(path)


def test_raw_without_data_or_with_nan_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Variables: 1\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, np.nan]])
    with pytest.raises(stress.StressError):
        stress.read_raw(path)
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "absent.raw")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def voltages(**levels):
    return {node.replace("_", "."): np.asarray(value, dtype=float) for node, value in levels.items()}


def test_terminal_voltage_is_the_largest_pair_in_either_sign(devices):
    thin = stress.select(devices, stress.THIN_OXIDE, 4)
    # xm1: d=out, g=xdut.mid, s=xdut.xi.s; xm2: d=xdut.mid, g=in, s=b=vcc
    levels = voltages(out=[0.4, 0.2], xdut_mid=[-0.9, 0.1], xdut_xi_s=[0.1, 0.1], **{"in": [1.0, 1.0]}, vcc=[1.2, 1.2])
    worst = stress.largest_terminal_voltage(thin, levels)
    assert worst.value == pytest.approx(2.1)
    assert (worst.device, worst.between, worst.index) == ("xdut.xm2", "d-s", 0)


def test_terminal_voltage_picks_the_worst_in_both_orders(devices):
    thin = stress.select(devices, stress.THIN_OXIDE, 4)
    levels = voltages(out=[1.30], xdut_mid=[0.0], xdut_xi_s=[0.0], **{"in": [0.5]}, vcc=[0.6])
    for order in (thin, thin[::-1]):
        worst = stress.largest_terminal_voltage(order, levels)
        assert worst.value == pytest.approx(1.30)
        assert worst.device == "xdut.xi.xm1"


def test_unsaved_node_fails(devices):
    thin = stress.select(devices, stress.THIN_OXIDE, 4)
    with pytest.raises(stress.StressError):
        stress.largest_terminal_voltage(thin, voltages(out=[1.0], xdut_mid=[0.0]))


def test_vce_keeps_its_sign_and_picks_the_worst_in_both_orders():
    first = stress.Device("x.q1", "npn13g2", ("c1", "b", "e1", "0"))
    second = stress.Device("x.q2", "npn13g2", ("c2", "b", "e2", "0"))
    levels = voltages(c1=[2.0, 1.9], e1=[0.6, 0.6], c2=[0.2, 0.2], e2=[1.9, 1.9], b=[1.0, 1.0])
    for order in ([first, second], [second, first]):
        worst = stress.largest_vce(order, levels)
        assert worst.value == pytest.approx(1.4)
        assert (worst.device, worst.index) == ("x.q1", 0)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

STATES = ("dark", "light", "dark_low", "light_low")

LOGIC_NETLIST = """* a follower from the analog side into a logic inverter
.subckt stage IN OUT VCC VDDL VSS
XMF  VCC IN LAT VSS  sg13_lv_nmos w=1u l=0.13u
XMN  OUT LAT VSS VSS  sg13_lv_nmos w=1u l=0.13u
XMP  OUT LAT VDDL VDDL  sg13_lv_pmos w=2u l=0.13u
.ends stage
XDUT  in out vcc vddl 0  stage
"""

LOGIC_NAMES = ["time", "v(vcc)", "v(in)", "v(xdut.lat)", "v(out)", "v(vddl)", "v(vddls)"]


def logic_devices(tmp_path):
    netlist = tmp_path / "run.sp"
    netlist.write_text(LOGIC_NETLIST)
    return stress.select(stress.flatten([netlist]), stress.THIN_OXIDE, 4)


def test_logic_domain_follows_channels_but_not_ground(tmp_path):
    devices = logic_devices(tmp_path)
    assert [device.path for device in stress.logic_domain(devices)] == ["xdut.xmn", "xdut.xmp"]


def test_excess_over_supply_is_a_known_answer_in_both_orders(tmp_path):
    logic = stress.logic_domain(logic_devices(tmp_path))
    # xmn sees out to ground, 1.3203 V against 1.32 V of supply
    levels = voltages(out=[1.3199, 1.3203], xdut_lat=[0.4, 0.4], vddl=[1.3199, 1.3199], vddls=[1.32, 1.32])
    for order in (logic, logic[::-1]):
        worst = stress.largest_over_supply(order, levels, "vddls")
        assert worst.value == pytest.approx(0.0003)
        assert (worst.device, worst.between, worst.index) == ("xdut.xmn", "d-s", 1)


def test_excess_over_an_unsaved_supply_fails(tmp_path):
    logic = stress.logic_domain(logic_devices(tmp_path))
    with pytest.raises(stress.StressError):
        stress.largest_over_supply(logic, voltages(out=[1.32], xdut_lat=[0.4], vddl=[1.32]), "vddls")


def lv_folder(tmp_path, state="light", vcc=1.2, out=1.3199):
    """Four quiet transients; in one of them the follower's drain reaches vcc and the inverter's output out."""
    (tmp_path / "run.sp").write_text(LOGIC_NETLIST)
    quiet = [0, 1.2, 1.0, 0.4, 1.3199, 1.3199, 1.32]
    for name in STATES:
        second = [1e-6, vcc, 1.0, 0.4, out, 1.3199, 1.32] if name == state else [1e-6, *quiet[1:]]
        write_raw(tmp_path / f"stress_{name}.raw", LOGIC_NAMES, [quiet, second])
    return tmp_path


def test_lv_prints_both_figures(tmp_path, capsys):
    assert stress.main(["lv", str(lv_folder(tmp_path, vcc=1.2345))]) == 0
    printed = capsys.readouterr().out
    assert "lv_stress_v = 1.2345" in printed
    assert "lv_stress_vddl_margin_mv = 0.100" in printed
    assert "xdut.xmf, d-b, light," in printed


@pytest.mark.parametrize("state", STATES)
def test_lv_picks_the_worst_state(tmp_path, capsys, state):
    assert stress.main(["lv", str(lv_folder(tmp_path, state, vcc=1.3012, out=1.3205))]) == 0
    printed = capsys.readouterr().out
    assert "lv_stress_v = 1.3012" in printed
    assert "lv_stress_vddl_margin_mv = -0.500" in printed
    assert printed.count(f" {state},") == 2


@pytest.mark.parametrize("state", STATES)
def test_lv_without_a_raw_file_fails(tmp_path, state):
    folder = lv_folder(tmp_path)
    (folder / f"stress_{state}.raw").unlink()
    assert stress.main(["lv", str(folder)]) == 1


def test_lv_without_the_logic_source_fails(tmp_path):
    folder = lv_folder(tmp_path)
    rows = [[0, 1.2, 1.0, 0.4, 1.3199, 1.3199], [1e-6, 1.2, 1.0, 0.4, 1.3199, 1.3199]]
    write_raw(folder / "stress_dark_low.raw", LOGIC_NAMES[:-1], rows)
    assert stress.main(["lv", str(folder)]) == 1


def test_lv_with_a_garbled_raw_file_fails(tmp_path):
    folder = lv_folder(tmp_path)
    (folder / "stress_light.raw").write_text("Title: test\nNo. Variables: 7\nNo. Points: 2\nVariables:\n\t0\ttime\n")
    assert stress.main(["lv", str(folder)]) == 1


def test_lv_needs_devices_on_and_off_the_logic_supply(tmp_path):
    folder = lv_folder(tmp_path)
    (folder / "run.sp").write_text(NETLIST)
    assert stress.main(["lv", str(folder)]) == 1


def op_folder(tmp_path, sweep_out=(1.3, 1.0, 0.8)):
    """Operating points at 0, 100 and 200 uA and a low-gain sweep of three currents."""
    (tmp_path / "run.sp").write_text(NETLIST)
    names = ["v(vcc)", "v(out)", "v(in)"]
    for light, out in (("0", 1.2), ("100u", 1.1), ("200u", 0.9)):
        write_raw(tmp_path / f"op_{light}.raw", names, [[2.5, out, 1.9]])
    rows = [[current, 2.5, out, 1.9] for current, out in zip((0.0, 5e-4, 1e-3), sweep_out)]
    write_raw(tmp_path / "op_low.raw", ["i(i-sweep)"] + names, rows)
    return tmp_path


def test_op_prints_every_vce_figure(tmp_path, capsys):
    assert stress.main(["op", str(op_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.4000" in printed
    assert "vce_max_all_v = 1.6000" in printed
    assert "vce_max_low_v = 1.7000" in printed
    assert "at 1000 uA" in printed


def test_op_low_gain_picks_the_worst_point_in_both_orders(tmp_path, capsys):
    for sweep_out, current in (((1.3, 1.0, 0.8), 1000), ((0.8, 1.0, 1.3), 0)):
        assert stress.main(["op", str(op_folder(tmp_path, sweep_out))]) == 0
        printed = capsys.readouterr().out
        assert "vce_max_low_v = 1.7000" in printed
        assert f"at {current} uA" in printed


def test_op_low_gain_needs_a_sweep(tmp_path):
    folder = op_folder(tmp_path)
    write_raw(folder / "op_low.raw", ["v(vcc)", "v(out)", "v(in)"], [[2.5, 1.3, 1.9]])
    assert stress.main(["op", str(folder)]) == 1
    (folder / "op_low.raw").unlink()
    assert stress.main(["op", str(folder)]) == 1


def test_op_with_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    for light in ("0", "100u", "200u"):
        (tmp_path / f"op_{light}.raw").write_text("Title: nothing useful\n")
    assert stress.main(["op", str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# Reference held low or late
# ---------------------------------------------------------------------------

REFERENCE_NETLIST = LOGIC_NETLIST + "XQ1  col b emit 0  npn13G2 Nx=1\n"
REFERENCE_NAMES = ["v(vcc)", "v(in)", "v(xdut.lat)", "v(out)", "v(vddl)", "v(col)", "v(b)", "v(emit)"]
REFERENCE_RUNS = [(run, state) for run in ("held", "powerup") for state in stress.REFERENCE_STATES]


def reference_folder(tmp_path, peak=("held", "dark_high"), vce=1.6, oxide=1.25):
    """Eight runs of three points each, quiet but for the middle point of the peak run, where the
    HBT's VCE and the follower's drain take the given values."""
    (tmp_path / "run.sp").write_text(REFERENCE_NETLIST)
    quiet = [1.2, 1.0, 0.4, 1.2, 1.2, 1.5, 1.0, 0.2]
    for run, state in REFERENCE_RUNS:
        scale, names = ([1e-4, 1e-5, 0.0], ["i(i-sweep)"]) if run == "held" else ([0.0, 1e-6, 2e-6], ["time"])
        rows = [[point, *quiet] for point in scale]
        if (run, state) == peak:
            rows[1][1] = oxide
            rows[1][6] = 0.2 + vce
        write_raw(tmp_path / f"reference_{run}_{state}.raw", names + REFERENCE_NAMES, rows)
    return tmp_path


def test_reference_prints_both_figures_and_where(tmp_path, capsys):
    assert stress.main(["reference", str(reference_folder(tmp_path, vce=1.6789, oxide=1.2345))]) == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.6789" in printed
    assert "lv_stress_v = 1.2345" in printed
    assert "xdut.xmf, d-b, dark_high, IREF 10 uA held" in printed
    assert "xq1, dark_high, IREF 10 uA held" in printed


@pytest.mark.parametrize("peak", REFERENCE_RUNS)
def test_reference_picks_the_worst_run(tmp_path, capsys, peak):
    assert stress.main(["reference", str(reference_folder(tmp_path, peak, vce=1.5012, oxide=1.3012))]) == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.5012" in printed
    assert "lv_stress_v = 1.3012" in printed
    point = "IREF 10 uA held" if peak[0] == "held" else "1000 ns into the power-up"
    assert printed.count(f" {peak[1]}, {point},") == 2


def test_reference_quiet_runs_give_the_quiet_figures(tmp_path, capsys):
    assert stress.main(["reference", str(reference_folder(tmp_path, vce=0.1, oxide=0.1))]) == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.3000" in printed
    assert "lv_stress_v = 1.2000" in printed


@pytest.mark.parametrize("run, state", REFERENCE_RUNS)
def test_reference_without_a_raw_file_fails(tmp_path, run, state):
    folder = reference_folder(tmp_path)
    (folder / f"reference_{run}_{state}.raw").unlink()
    assert stress.main(["reference", str(folder)]) == 1


def test_reference_held_run_must_sweep_the_reference(tmp_path):
    folder = reference_folder(tmp_path)
    rows = [[0.0, 1.2, 1.0, 0.4, 1.2, 1.2, 1.5, 1.0, 0.2]]
    write_raw(folder / "reference_held_light_low.raw", ["time"] + REFERENCE_NAMES, rows)
    assert stress.main(["reference", str(folder)]) == 1


def test_reference_with_a_garbled_raw_file_fails(tmp_path):
    folder = reference_folder(tmp_path)
    (folder / "reference_powerup_dark_low.raw").write_text("Title: test\nNo. Variables: 9\nNo. Points: 3\n")
    assert stress.main(["reference", str(folder)]) == 1


def test_reference_without_an_hbt_fails(tmp_path):
    folder = reference_folder(tmp_path)
    (folder / "run.sp").write_text(LOGIC_NETLIST)
    assert stress.main(["reference", str(folder)]) == 1

