"""Switch discovery and channel probes of the periodic runner"""

from pathlib import Path

import pytest

from rimdrive import netlist, runner, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def by_leg(switches):
    return {(s.leg, s.kind, s.path, s.drain_away) for s in switches}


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


# cascode legs

def roles(switches):
    return {(s.leg, s.kind, s.role): sorted(x.path for x in switches if (x.leg, x.kind, x.role) == (s.leg, s.kind, s.role))
            for s in switches}


def cascode_text():
    return netlist.text(sizing.load(CASES / "sizing_cascode.toml"))


def test_single_leg_has_no_cascode():
    switches = runner.find_switches((ROOT / "cells" / "hbridge.spice").read_text())
    assert {s.role for s in switches} == {"switch"}


def test_cascode_stacks_are_traced_from_the_supply_to_the_node():
    switches = runner.find_switches(cascode_text())
    found = {(s.leg, s.kind, s.role, s.path, s.drain_away) for s in switches}
    print(sorted(found))
    assert found == {("A", "pmos", "switch", "xmpa_sw", True), ("A", "pmos", "cascode", "xmpa_cs", True),
                     ("A", "nmos", "switch", "xmna_sw", True), ("A", "nmos", "cascode", "xmna_cs", True),
                     ("B", "pmos", "switch", "xmpb_sw", True), ("B", "pmos", "cascode", "xmpb_cs", True),
                     ("B", "nmos", "switch", "xmnb_sw", True), ("B", "nmos", "cascode", "xmnb_cs", True)}
    inner = {s.path: s.nets for s in switches}
    assert inner["xmpa_sw"] == ("PSA", "GPA", "VDDA", "VDDD") and inner["xmna_cs"] == ("OUTA", "VBN", "NSA", "NSA")


def test_cascode_probes_sum_the_rail_side_devices_only():
    switches = runner.find_switches(cascode_text())
    text = runner.saves_text(switches, "cascode")
    assert "let ip_a = ip_a + @n.xdut.xmpa_sw.nsg13_lv_pmos[ids]*@n.xdut.xmpa_sw.nsg13_lv_pmos[sdint]" in text
    assert "xmpa_cs" not in text and "xmnb_cs" not in text


def test_split_inner_nets_are_merged():
    switches = runner.find_switches((CASES / "hbridge_cascode_split.spice").read_text())
    found = roles(switches)
    print(found)
    assert found[("A", "pmos", "switch")] == ["x0", "x1"] and found[("A", "pmos", "cascode")] == ["x2", "x3"]
    assert found[("A", "nmos", "switch")] == ["x4"] and found[("A", "nmos", "cascode")] == ["x5"]
    assert found[("B", "pmos", "switch")] == ["x6.x0", "x6.x1"] and found[("B", "pmos", "cascode")] == ["x6.x2"]
    assert found[("B", "nmos", "switch")] == ["x6.x3"] and found[("B", "nmos", "cascode")] == ["x6.x4"]
    senses = {s.path: s.drain_away for s in switches if s.role == "switch"}
    assert senses == {"x0": True, "x1": False, "x4": True, "x6.x0": True, "x6.x1": True, "x6.x3": True}


def test_split_nets_read_at_their_named_piece():
    devices = {device.path: device.nodes for device in
               runner.block_devices((CASES / "hbridge_cascode_split.spice").read_text())}
    assert devices["x3"] == ("xdut.psa", "vbp", "outa", "xdut.psa")
    assert devices["x6.x4"] == ("outb", "vbn", "xdut.x6.nsb", "xdut.x6.nsb")


@pytest.mark.parametrize("drop, words", [
    ("XMNB_CS", "the nmos stack of leg B is incomplete: NSB reaches no nmos cascode on OUTB"),
    ("XMPA_SW", "no pmos switch of leg A"),
    ("XMPA_CS", "the pmos stack of leg A is incomplete: PSA reaches no pmos cascode on OUTA"),
])
def test_broken_stack_is_refused(drop, words):
    text = "\n".join(line for line in cascode_text().splitlines() if not line.startswith(drop))
    with pytest.raises(runner.BenchError, match=words):
        runner.find_switches(text)


def test_stack_with_a_second_inner_net_is_refused():
    text = cascode_text().replace("XMPB_SW PSB GPB VDDB", "XMPB_SW PSX GPB VDDB", 1)
    text = text.replace(".ends hbridge", "XMPB_SW2 PSB GPB VDDB VDDD sg13_lv_pmos w=1u l=0.13u ng=1\n.ends hbridge")
    with pytest.raises(runner.BenchError, match="reach PSB, PSX, not one inner net"):
        runner.find_switches(text)


def test_single_device_beside_a_stack_is_refused():
    text = cascode_text().replace(".ends hbridge", "XMNA_EXTRA OUTA GNA VSSA VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
                                                   ".ends hbridge")
    with pytest.raises(runner.BenchError, match="single devices from VSSA to OUTA beside a stack"):
        runner.find_switches(text)


def test_cascode_without_bias_pins_is_refused():
    text = cascode_text().replace(" VBP VBN\n", "\n", 1)
    with pytest.raises(runner.BenchError, match="cascodes, but the block has no bias pins"):
        runner.find_switches(text)


def test_bias_pins_without_cascodes_are_refused():
    text = (ROOT / "cells" / "hbridge.spice").read_text().replace("VSSB VSS\n", "VSSB VSS VBP VBN\n", 1)
    with pytest.raises(runner.BenchError, match="has the bias pins VBP and VBN, but no cascode"):
        runner.find_switches(text)


def test_stray_device_on_the_node_beside_single_devices_is_refused():
    text = (ROOT / "cells" / "hbridge.spice").read_text().replace(
        ".ends hbridge", "XMPA_EXTRA OUTA GPA PSX VDDD sg13_lv_pmos w=1u l=0.13u ng=1\n.ends hbridge")
    with pytest.raises(runner.BenchError, match="xmpa_extra reach OUTA beside the single pmos devices of leg A"):
        runner.find_switches(text)


def test_another_channel_on_the_inner_net_is_refused():
    text = cascode_text().replace(".ends hbridge", "XMNA_LEAK NSA GNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
                                                   ".ends hbridge")
    with pytest.raises(runner.BenchError, match="the nmos stack of leg A is incomplete: xmna_leak also reach NSA"):
        runner.find_switches(text)
