# ---------------------------------------------------------------------------
# test_wiring.py    wiring capacitance sums against a known netlist
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import wiring

CASE = (Path(__file__).parent / "cases/wiring/core.spice").read_text()


def test_sums_every_card_on_each_net_of_the_subcircuit():
    totals = wiring.net_capacitance(CASE, "tia_core", ["IN", "EN"])
    assert totals["IN"] == pytest.approx(6.0e-15, rel=1e-9)
    assert totals["EN"] == pytest.approx(7.0e-15, rel=1e-9)


def test_order_of_nets_does_not_matter():
    assert wiring.net_capacitance(CASE, "tia_core", ["EN", "IN"]) == wiring.net_capacitance(CASE, "tia_core", ["IN", "EN"])


def test_scale_suffixes():
    assert wiring.farads("2.5f") == pytest.approx(2.5e-15)
    assert wiring.farads("1p") == pytest.approx(1e-12)
    assert wiring.farads("3e-15") == pytest.approx(3e-15)


def test_missing_subcircuit_fails():
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(CASE, "followers", ["IN"])


def test_schematic_without_wiring_fails():
    schematic = ".subckt tia_core IN EN\nX7 IN VBN srp VSS sg13_lv_nmos w=5u l=0.5u\n.ends tia_core\n"
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(schematic, "tia_core", ["IN", "EN"])


def test_garbled_value_fails():
    garbled = CASE.replace("Cw2 EN VSS 3f", "Cw2 EN VSS three")
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(garbled, "tia_core", ["IN", "EN"])
