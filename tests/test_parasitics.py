"""Parasitic estimate tests."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from rimdrive import area, netlist, parasitics, sizing
from rimdrive.space import sections

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "extracted_small.spice"
THREE_STAGE = CASES / "sizing_three_stage.toml"


def changed(tmp_path, old, new):
    text = EXTRACTED.read_text()
    assert old in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new))
    return path


def test_net_sums_by_hand():
    found = parasitics.estimate(EXTRACTED, sizing.load(THREE_STAGE))
    for kind, entry in found.items():
        print(f"{kind}: {entry['ff_per_um']:.4f} fF/um over {entry['width_um']:g} um, {entry['nets']}")

    # OUTA 20 + 4 + 1 fF, OUTB 20 + 8 + 1 fF over 2 x (16 + 24) um
    assert found["switch_node"]["nets"] == pytest.approx({"OUTA": 25.0, "OUTB": 29.0})
    assert found["switch_node"]["ff_per_um"] == pytest.approx(54 / 80)
    assert found["switch_node"]["switching_ff"] == pytest.approx(2.0)
    assert found["pmos_gate"]["nets"] == pytest.approx({"GPA": 12.0, "GPB": 12.0})
    assert found["pmos_gate"]["ff_per_um"] == pytest.approx(0.5)
    assert found["nmos_gate"]["ff_per_um"] == pytest.approx(0.25)
    assert found["pmos_plate"]["ff_per_um"] == pytest.approx(1.0)
    assert found["nmos_plate"]["ff_per_um"] == pytest.approx(0.1)

    # chain nets over the two stages each joins: PUA1 3 + 6 um, PUA2 6 + 12, PDA1 2 + 4, PDA2 4 + 8
    assert found["chain_net"]["nets"]["PUA1"] == pytest.approx(1.8)
    assert found["chain_net"]["nets"]["PUA2"] == pytest.approx(3.6)
    assert found["chain_net"]["width_um"] == pytest.approx(90.0)
    assert found["chain_net"]["ff_per_um"] == pytest.approx(0.2)
    assert found["chain_net"]["switching_ff"] == pytest.approx(3.6)


def test_coupling_is_counted_once_on_each_net():
    totals = parasitics.net_totals([("OUTA", "GPA", 1e-15), ("OUTA", "VSS", 2e-15), ("GPA", "GPA", 5e-15)])
    assert totals == pytest.approx({"OUTA": 3e-15, "GPA": 6e-15, "VSS": 2e-15})


@pytest.mark.parametrize("old, new, message", [
    ("Cw5 VSS gpa 3e-15", "Cw5 VSS gpa 3e-1x5", r"extracted.spice:\d+: can't read capacitor line 'Cw5 VSS gpa 3e-1x5'"),
    ("Cw5 VSS gpa 3e-15", "Cw5 VSS gpa", r"can't read capacitor line 'Cw5 VSS gpa'"),
    ("Cw5 VSS gpa 3e-15", "Cw5 VSS gpa -3e-15", r"can't read capacitor line"),
    ("Cw9 VSS VSSA 1.6e-15", "", "no capacitance on net VSSA"),
    ("Cw13 VSS pda1 1.2e-15\n", "", "no capacitance on net PDA1"),
    ("w=8u l=0.13u pre_layout=0\nX3", "w=9u l=0.13u pre_layout=0\nX3", "devices on GPA are 25 um wide"),
    ("w=8u l=0.13u pre_layout=0\nX3", "w=8u l=0.13u pre_layout=0 m=2\nX3", "devices on GPA are 32 um wide"),
    ("w=8u l=0.13u pre_layout=0\nX3", "w=8u l=0.13u pre_layout=0 m=1.5\nX3", "m= that is no count"),
])
def test_bad_extraction_fails(tmp_path, old, new, message):
    path = changed(tmp_path, old, new)
    print(f"refusal: {message}")
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.estimate(path, sizing.load(THREE_STAGE))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no such extracted netlist"):
        parasitics.estimate(tmp_path / "hbridge.spice", sizing.load(THREE_STAGE))


def test_extraction_of_another_sizing_fails():
    with pytest.raises(parasitics.ParasiticsError, match="extraction is of another sizing"):
        parasitics.estimate(EXTRACTED, sizing.load(CASES / "sizing_small.toml"))


def test_capacitors_go_inside_the_subcircuit():
    design = sizing.load(THREE_STAGE)
    found = parasitics.estimate(EXTRACTED, design)
    text = parasitics.netlist_with_parasitics(netlist.text(design), design, found)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith("CPAR")))
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1
    assert sum(line.lower().startswith(".ends") for line in lines) == 1
    start, end = lines.index(next(line for line in lines if line.startswith(".subckt"))), lines.index(".ends hbridge")
    added = [index for index, line in enumerate(lines) if line.startswith("CPAR_")]
    assert len(added) == 10 + 8
    assert all(start < index < end for index in added)
    assert "CPAR_OUTA OUTA 0 27f" in lines
    assert "CPAR_GNB GNB 0 4f" in lines
    assert "CPAR_PDA2 PDA2 0 2.4f" in lines
    assert lines[-1] == ".ends hbridge"


def test_netlist_with_two_subcircuits_is_refused():
    design = sizing.load(THREE_STAGE)
    found = parasitics.estimate(EXTRACTED, design)
    with pytest.raises(parasitics.ParasiticsError, match="one subcircuit"):
        parasitics.netlist_with_parasitics(netlist.text(design) * 2, design, found)


def test_committed_netlist_has_no_estimated_capacitors():
    assert "CPAR" not in (ROOT / "cells" / "hbridge.spice").read_text().upper()


def test_file_round_trips_and_keeps_the_area_table(tmp_path):
    path = tmp_path / "parasitics.toml"
    calibration = {"width": [1.0, 2.0, 3.0], "height": [4.0, 5.0, 6.0, 7.0], "nmos_ma_per_um": 0.78,
                   "pmos_ma_per_um": 0.36, "fitted": [("design/hbridge.toml", 21695.0, 21500.0)]}
    cascode = dict(calibration, height=[4.0, 5.0, 6.0, 7.0, 8.0], fitted=[])
    area.write(path, {"single": calibration, "cascode": cascode}, "test fit")
    found = parasitics.estimate(EXTRACTED, sizing.load(THREE_STAGE))
    parasitics.write(path, found, "test extraction")
    print(path.read_text())
    loaded = parasitics.load(path)
    assert loaded["switch_node"]["ff_per_um"] == pytest.approx(0.675)
    assert loaded["chain_net"]["run"] == "test extraction"
    assert area.load(path)["height"] == [4.0, 5.0, 6.0, 7.0]
    assert area.load(path, "cascode")["height"] == [4.0, 5.0, 6.0, 7.0, 8.0]
    assert path.read_text().startswith("# Layout estimates of the hbridge sizing study; the [capacitance.*]")


@pytest.mark.parametrize("old, new, message", [
    ("ff_per_um = 0.675", "", "capacitance.switch_node.ff_per_um must be a number"),
    ("ff_per_um = 0.675", 'ff_per_um = "0.675"', "capacitance.switch_node.ff_per_um must be a number"),
    ("ff_per_um = 0.675", "ff_per_um = nan", "capacitance.switch_node.ff_per_um must be a number"),
    ("[capacitance.nmos_plate]", "[capacitance.nmos_plates]", r"no \[capacitance.nmos_plate\] table"),
    ('run = "test extraction"', 'run = ""', "capacitance.switch_node has no run"),
    ("[capacitance.switch_node]", "[capacitance.switch_node", "not a readable TOML file"),
])
def test_bad_parasitics_file_fails(tmp_path, old, new, message):
    path = tmp_path / "parasitics.toml"
    parasitics.write(path, parasitics.estimate(EXTRACTED, sizing.load(THREE_STAGE)), "test extraction")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.load(path)


def test_missing_parasitics_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no such parasitics file"):
        parasitics.load(tmp_path / "parasitics.toml")


def test_estimate_of_the_real_extraction_matches_a_second_sum():
    # Build the extraction of design/hbridge.toml, because extraction output stays out of the tree
    environment = dict(os.environ, PDK="ihp-sg13g2")
    for command in (["make", "views", "merged"], ["signoff", "run", "signoff/hbridge.toml", "--only", "pex"]):
        print("running", " ".join(command))
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    design = sizing.load(ROOT / "design" / "hbridge.toml")
    found = parasitics.estimate(parasitics.EXTRACTED, design)

    # Sum every capacitor on each net by a plain pattern over the file
    text = parasitics.EXTRACTED.read_text()
    for kind, net in (("switch_node", "OUTA"), ("pmos_gate", "GPB"), ("nmos_gate", "GNA"), ("pmos_plate", "VDDA"),
                      ("nmos_plate", "VSSB"), ("chain_net", "PUA2")):
        pattern = rf"(?mi)^C\S*\s+(?:{net}\s+\S+|\S+\s+{net})\s+(\S+)\s*$"
        total = sum(float(value) for value in re.findall(pattern, text)) * 1e15
        print(f"{net}: {total:.2f} fF by pattern, {found[kind]['nets'][net]:.2f} fF by the estimate")
        assert total > 0
        assert found[kind]["nets"][net] == pytest.approx(total, rel=1e-6)
    width = design.wn_um + design.wp_um
    assert found["switch_node"]["ff_per_um"] * width == pytest.approx(found["switch_node"]["nets"]["OUTA"], rel=0.01)

    # The committed estimate must come from the layout as it stands
    committed = parasitics.load()
    for kind, entry in found.items():
        assert committed[kind]["ff_per_um"] == pytest.approx(entry["ff_per_um"], rel=0.01), kind


# cascode estimates

ESTIMATES = """
[estimate.pmos_inner]
ff_per_um = 0.575
per = "wp of the switch and the cascode"
reason = "test"

[estimate.nmos_inner]
ff_per_um = 0.86
per = "wn of the switch and the cascode"
reason = "test"

[estimate.pmos_bias]
ff_per_um = 0.454
per = "wp"
reason = "test"

[estimate.nmos_bias]
ff_per_um = 0.403
per = "wn"
reason = "test"
"""


def with_estimates(tmp_path, text=ESTIMATES):
    path = tmp_path / "parasitics.toml"
    path.write_text(text)
    parasitics.write(path, parasitics.estimate(EXTRACTED, sizing.load(THREE_STAGE)), "test extraction")
    return path


def test_estimate_tables_survive_a_rewrite_and_load(tmp_path):
    path = with_estimates(tmp_path)
    loaded = parasitics.load(path)
    print(sorted(loaded))
    assert loaded["nmos_inner"]["ff_per_um"] == 0.86 and loaded["switch_node"]["run"] == "test extraction"


def test_cascode_nets_get_their_estimates(tmp_path):
    design = sizing.load(ROOT / "tests" / "cases" / "sizing_cascode.toml")
    found = parasitics.capacitances(design, parasitics.load(with_estimates(tmp_path)))
    print(found)
    # switch 24 um and cascode 25 um on PSx, switch 12 um and cascode 15 um on NSx, cascodes on the node
    assert found["PSA"] == pytest.approx(0.575 * 49) and found["NSB"] == pytest.approx(0.86 * 27)
    assert found["OUTA"] == pytest.approx(parasitics.load(with_estimates(tmp_path))["switch_node"]["ff_per_um"] * 40)
    assert found["VBP"] == pytest.approx(0.454 * 50) and found["VBN"] == pytest.approx(0.403 * 30)


def test_cascode_without_estimates_is_refused(tmp_path):
    design = sizing.load(ROOT / "tests" / "cases" / "sizing_cascode.toml")
    with pytest.raises(parasitics.ParasiticsError, match="no pmos_inner entry, which net PSA needs"):
        parasitics.capacitances(design, parasitics.load(with_estimates(tmp_path, "")))


@pytest.mark.parametrize("old, new, message", [
    ("[estimate.pmos_bias]", "[estimate.pmos_gate_bias]", "estimate.pmos_gate_bias] is no net kind"),
    ('ff_per_um = 0.86', 'ff_per_um = -0.1', "estimate.nmos_inner.ff_per_um must be a number of at least 0"),
    ('ff_per_um = 0.86\nper = "wn of the switch and the cascode"\nreason = "test"',
     'ff_per_um = 0.86\nper = "wn of the switch and the cascode"', "estimate.nmos_inner has no reason"),
])
def test_bad_estimate_tables_are_refused(tmp_path, old, new, message):
    assert old in ESTIMATES
    path = with_estimates(tmp_path, ESTIMATES.replace(old, new))
    with pytest.raises(parasitics.ParasiticsError, match=re.escape(message)):
        parasitics.load(path)


# the cascode leg's own tables

CASCODE = ROOT / "tests" / "cases" / "sizing_cascode.toml"


def cascode_result(scale=1.0):
    """A hand-made estimate of every cascode net kind, each kind its own value."""
    kinds = {**parasitics.KINDS, **parasitics.CASCODE_KINDS}
    result = {}
    for index, (kind, (per, _)) in enumerate(kinds.items()):
        value = scale * (0.3 + 0.05 * index)
        result[kind] = {"per": per, "nets": {f"{kind.upper()}A": 10 * value}, "width_um": 10.0,
                        "switching_ff": 0.0, "ff_per_um": value}
    return result


def both_styles(tmp_path, order):
    path = tmp_path / "parasitics.toml"
    for style in order:
        if style == "single":
            parasitics.write(path, parasitics.estimate(EXTRACTED, sizing.load(THREE_STAGE)), "single extraction")
        else:
            parasitics.write(path, cascode_result(), "cascode extraction", "cascode")
    return path


@pytest.mark.parametrize("order", [("single", "cascode"), ("cascode", "single")])
def test_each_style_loads_its_own_tables(tmp_path, order):
    path = both_styles(tmp_path, order)
    print(f"written {' then '.join(order)}")
    for style in (*order, *reversed(order)):
        loaded = parasitics.load(path, style)
        print(f"{style}: switch_node {loaded['switch_node']['ff_per_um']:g} fF/um ({loaded['switch_node']['run']})")
        if style == "single":
            assert loaded["switch_node"]["ff_per_um"] == pytest.approx(0.675)
            assert loaded["chain_net"]["run"] == "single extraction"
            assert "nmos_inner" not in loaded
        else:
            assert loaded["switch_node"]["ff_per_um"] == pytest.approx(0.3)
            assert loaded["chain_net"]["ff_per_um"] == pytest.approx(0.55)
            assert loaded["nmos_bias"]["ff_per_um"] == pytest.approx(0.75)
            assert loaded["chain_net"]["run"] == "cascode extraction"


def test_cascode_tables_leave_the_other_tables_alone(tmp_path):
    path = with_estimates(tmp_path)
    calibration = {"width": [1.0, 2.0, 3.0], "height": [4.0, 5.0, 6.0, 7.0], "nmos_ma_per_um": 0.78,
                   "pmos_ma_per_um": 0.36, "fitted": []}
    area.write(path, {"single": calibration, "cascode": dict(calibration, height=[4.0, 5.0, 6.0, 7.0, 8.0])},
               "test fit")
    before = path.read_text()
    parasitics.write(path, cascode_result(), "first cascode extraction", "cascode")
    parasitics.write(path, cascode_result(2.0), "second cascode extraction", "cascode")
    after = path.read_text()
    print(after)

    # every table but the cascode's reads as before, and the cascode's once each
    others = [section for section in sections(after) if not (section[0] or "").startswith("capacitance.cascode")]
    assert others == sections(before)
    assert after.count("[capacitance.cascode.switch_node]") == 1
    assert parasitics.load(path, "cascode")["switch_node"]["ff_per_um"] == pytest.approx(0.6)
    assert parasitics.load(path)["nmos_inner"]["ff_per_um"] == 0.86
    assert area.load(path, "cascode")["height"] == [4.0, 5.0, 6.0, 7.0, 8.0]


def test_junction_is_added_once(tmp_path):
    path = tmp_path / "parasitics.toml"
    for run in ("first", "second"):
        parasitics.write(path, cascode_result(), run, "cascode")
    loaded = parasitics.load(path, "cascode")
    design = sizing.load(CASCODE)
    found = parasitics.capacitances(design, loaded)
    print({net: round(value, 3) for net, value in found.items() if net[:2] in ("PS", "NS", "VB")})

    # the file keeps the extracted wiring apart from the hand junction
    pmos_wiring, nmos_wiring = cascode_result()["pmos_inner"]["ff_per_um"], cascode_result()["nmos_inner"]["ff_per_um"]
    assert loaded["nmos_inner"]["ff_per_um"] == pytest.approx(nmos_wiring)
    assert loaded["nmos_inner"]["junction_ff_per_um"] == 0.65 and loaded["pmos_inner"]["junction_ff_per_um"] == 0.08
    assert "junction_ff_per_um" not in loaded["nmos_bias"]

    # switch 24 um and cascode 25 um on PSx, switch 12 um and cascode 15 um on NSx
    assert found["PSA"] == pytest.approx(pmos_wiring * 49 + 0.08 * 25)
    assert found["NSB"] == pytest.approx(nmos_wiring * 27 + 0.65 * 15)
    assert found["VBN"] == pytest.approx(loaded["nmos_bias"]["ff_per_um"] * 30)
    text = parasitics.netlist_with_parasitics(netlist.text(design), design, loaded)
    assert text.count("CPAR_NSB ") == 1 and f"CPAR_NSB NSB 0 {found['NSB']:.4g}f" in text


def test_cascode_style_without_its_tables_fails(tmp_path):
    path = with_estimates(tmp_path)
    with pytest.raises(parasitics.ParasiticsError,
                       match=re.escape("no [capacitance.cascode.*] tables, so the capacitance of a cascode sizing "
                                       "can't be estimated")):
        parasitics.load(path, "cascode")


def test_unknown_style_fails(tmp_path):
    path = both_styles(tmp_path, ("single", "cascode"))
    for call in (lambda: parasitics.load(path, "stacked"),
                 lambda: parasitics.write(path, cascode_result(), "run", "stacked")):
        with pytest.raises(parasitics.ParasiticsError, match="no capacitance tables for the leg style 'stacked'"):
            call()


@pytest.mark.parametrize("old, new, message", [
    ("[capacitance.cascode.nmos_bias]", "[capacitance.cascode.nmos_biases]",
     r"no [capacitance.cascode.nmos_bias] table"),
    ("junction_ff_per_um = 0.65", 'junction_ff_per_um = "0.65"',
     "capacitance.cascode.nmos_inner.junction_ff_per_um must be a number of at least 0"),
    ("junction_ff_per_um = 0.65", "", "capacitance.cascode.nmos_inner.junction_ff_per_um must be a number"),
    ('junction_per = "wp of the cascode"', 'junction_per = "wp of the switch and the cascode"',
     "capacitance.cascode.pmos_inner.junction_per must be 'wp of the cascode'"),
    ("junction_reason = ", "reason = ", "capacitance.cascode.pmos_inner has no junction_reason"),
    ('run = "cascode extraction"', 'run = " "', "capacitance.cascode.switch_node has no run"),
])
def test_bad_cascode_tables_fail(tmp_path, old, new, message):
    path = both_styles(tmp_path, ("single", "cascode"))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    print(f"refusal: {message}")
    with pytest.raises(parasitics.ParasiticsError, match=re.escape(message)):
        parasitics.load(path, "cascode")
    assert parasitics.load(path)["switch_node"]["ff_per_um"] == pytest.approx(0.675)


def test_cascode_estimate_of_the_real_extraction_matches_the_committed_tables():
    # Build the cascode's extraction and its merged form, because extraction output stays out of the tree
    environment = dict(os.environ, PDK="ihp-sg13g2")
    print("running make cascode-merged")
    done = subprocess.run(["make", "cascode-merged"], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    design = sizing.load(ROOT / "design" / "hbridge_cascode.toml")
    found = parasitics.estimate(ROOT / "build" / "cascode" / "magic" / "extracted" / "hbridge.spice", design)

    # The merged extraction carries each device's fingers with m, and must give the same estimate
    merged = parasitics.estimate(ROOT / "build" / "cascode" / "merged" / "hbridge.spice", design)
    for kind, entry in found.items():
        assert merged[kind]["ff_per_um"] == pytest.approx(entry["ff_per_um"], rel=1e-9), kind

    # The committed cascode tables must come from the cascode layout as it stands
    committed = parasitics.load(style="cascode")
    assert sorted(found) == sorted({**parasitics.KINDS, **parasitics.CASCODE_KINDS})
    for kind, entry in found.items():
        print(f"{kind}: {entry['ff_per_um']:.4f} fF/um extracted, {committed[kind]['ff_per_um']:.4f} committed")
        assert committed[kind]["ff_per_um"] == pytest.approx(entry["ff_per_um"], rel=0.01), kind
    assert found["nmos_inner"]["nets"]["NSA"] > 0 and found["pmos_bias"]["nets"]["VBP"] > 0
