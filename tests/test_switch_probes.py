"""Switch discovery and channel probes of the periodic runner"""

from pathlib import Path

import pytest

from rimdrive import runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def by_leg(switches):
    return {(s.leg, s.kind, s.path, s.drain_on_node) for s in switches}


def test_schematic_switches_are_found_by_their_nets():
    switches = runner.find_switches((ROOT / "cells" / "hbridge.spice").read_text())
    assert by_leg(switches) == {("A", "pmos", "xmpa_sw", True), ("A", "nmos", "xmna_sw", True),
                                ("B", "pmos", "xmpb_sw", True), ("B", "nmos", "xmnb_sw", True)}


def test_extracted_style_switches_are_found_by_their_nets():
    switches = runner.find_switches((CASES / "hbridge_ideal_gates_split.spice").read_text())
    print(sorted(by_leg(switches)))
    assert by_leg(switches) == {
        ("A", "pmos", "x0", False), ("A", "pmos", "x1", True), ("A", "pmos", "x2", True), ("A", "pmos", "x3", False),
        ("A", "nmos", "x4", True), ("A", "nmos", "x5", False),
        ("B", "pmos", "x6.x0", False), ("B", "pmos", "x6.x1", True), ("B", "nmos", "x6.x2", False)}


def test_probe_signs_follow_the_nets():
    switches = runner.find_switches((CASES / "hbridge_ideal_gates_split.spice").read_text())
    text = runner.saves_text(switches, "split")
    assert "let ip_a = ip_a - @n.xdut.x0.nsg13_lv_pmos[ids]*@n.xdut.x0.nsg13_lv_pmos[sdint]" in text
    assert "let ip_a = ip_a + @n.xdut.x1.nsg13_lv_pmos[ids]*@n.xdut.x1.nsg13_lv_pmos[sdint]" in text
    assert "let in_a = in_a + @n.xdut.x4.nsg13_lv_nmos[ids]*@n.xdut.x4.nsg13_lv_nmos[sdint]" in text
    assert "let in_b = in_b - @n.xdut.x6.x2.nsg13_lv_nmos[ids]*@n.xdut.x6.x2.nsg13_lv_nmos[sdint]" in text
    assert ".save @n.xdut.x6.x1.nsg13_lv_pmos[ids] @n.xdut.x6.x1.nsg13_lv_pmos[sdint]" in text
    assert "wrdata switches.txt ip_a in_a ip_b in_b" in text


def test_driver_devices_are_not_switches():
    switches = runner.find_switches((ROOT / "cells" / "hbridge.spice").read_text())
    assert not any("_pu" in s.path or "_pd" in s.path for s in switches)


def test_port_order_other_than_the_deck_fails():
    text = (ROOT / "cells" / "hbridge.spice").read_text().replace(
        ".subckt hbridge INA INB OUTA OUTB", ".subckt hbridge INB INA OUTA OUTB")
    with pytest.raises(runner.BenchError, match="ports"):
        runner.find_switches(text)


def test_missing_switch_fails():
    text = "\n".join(line for line in (ROOT / "cells" / "hbridge.spice").read_text().splitlines()
                     if not line.startswith("XMNB_SW"))
    with pytest.raises(runner.BenchError, match="no nmos switch of leg B"):
        runner.find_switches(text)


def test_netlist_without_the_cell_fails():
    with pytest.raises(runner.BenchError, match="no .subckt hbridge"):
        runner.find_switches("* empty\n.subckt other a b\n.ends\n")
