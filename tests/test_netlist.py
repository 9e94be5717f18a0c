"""Netlist writer tests."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rimdrive import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_writer(design, out):
    return subprocess.run([sys.executable, "-m", "rimdrive.cli", "netlist", "--design", str(design), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def instances(text):
    """{name: (drain, gate, source, bulk, model, parameters)} of every X line."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (*words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_committed_netlist_is_rebuilt(tmp_path):
    print("writing the netlist from design/hbridge.toml")
    done = run_writer(ROOT / "design/hbridge.toml", tmp_path / "hbridge.spice")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "hbridge.spice").read_text().replace(str(ROOT) + "/", "") == (ROOT / "cells/hbridge.spice").read_text()


@pytest.mark.parametrize("case, message", [
    ("sizing_even_stages.toml", "odd stage count"),
    ("sizing_unequal_stages.toml", "same stage count"),
    ("sizing_garbled.toml", "not a readable TOML file"),
    ("sizing_negative_width.toml", "wn_um must be above 0"),
    ("sizing_missing.toml", "no such sizing file"),
])
def test_writer_refuses(tmp_path, case, message):
    print(f"refusal: {case}")
    out = tmp_path / "hbridge.spice"
    done = run_writer(CASES / case, out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_stage_count_must_match_ratio_lists(tmp_path):
    text = (CASES / "sizing_small.toml").read_text().replace("stages = 1", "stages = 3")
    (tmp_path / "three.toml").write_text(text)
    with pytest.raises(sizing.SizingError, match="lists 1 stage ratios"):
        sizing.load(tmp_path / "three.toml")


def test_connections_follow_the_architecture():
    text = netlist.text(sizing.load(ROOT / "design/hbridge.toml"))
    devices = instances(text)
    header = re.search(r"(?m)^\.subckt hbridge (.*)$", text)[1].split()
    assert header == list(netlist.PORTS)
    for leg in "AB":
        drain, gate, source, bulk, model, _ = devices[f"XMP{leg}_SW"]
        assert (drain, gate, source, bulk, model) == (f"OUT{leg}", f"GP{leg}", f"VDD{leg}", "VDDD", "sg13_lv_pmos")
        drain, gate, source, bulk, model, _ = devices[f"XMN{leg}_SW"]
        assert (drain, gate, source, bulk, model) == (f"OUT{leg}", f"GN{leg}", f"VSS{leg}", "VSS", "sg13_lv_nmos")
    for name, (drain, gate, source, bulk, model, parameters) in devices.items():
        assert model in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert "m" not in parameters
        assert parameters["l"] == "0.13u"
        if model == "sg13_lv_pmos":
            assert bulk == "VDDD", name
        else:
            assert bulk == "VSS", name
        if not name.endswith("_SW"):
            assert source == bulk, name


def test_chains_taper_to_the_switch_gates():
    design = sizing.load(CASES / "sizing_small.toml")
    devices = instances(netlist.text(design))
    # one stage each: the taper is the switch gate width over the first stage width
    assert design.pull_up.taper == pytest.approx(24.0 / (1.0 * 5.0))
    assert design.pull_down.taper == pytest.approx(12.0 / (1.0 * 1.5))
    assert devices["XMNA_PU1"][:3] == ("GPA", "INA", "VSS")
    assert devices["XMPA_PU1"][5]["w"] == "4u"
    assert devices["XMNA_PU1"][5]["w"] == "1u"
    assert devices["XMPA_PD1"][5]["w"] == "0.5u"
    assert devices["XMPA_SW"][5] == {"w": "24u", "l": "0.13u", "ng": "5"}


def test_fingers_stay_on_grid_and_under_the_limit():
    for width in (0.15, 3.33, 10.0, 10.01, 145.35, 999.99):
        ng, finger = sizing.fingers(width, 10.0)
        assert finger <= 10.0 + 1e-9
        assert abs(finger * 100 - round(finger * 100)) < 1e-6
        assert abs(finger * ng - width) <= ng * 0.005 + 1e-9


def test_fault_patch_is_fresh_and_applies(tmp_path):
    print("checking tests/faults/equal_driver_ratio.patch against design/hbridge.toml")
    done = subprocess.run([sys.executable, "tests/faults/make_patches.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    shutil.copytree(ROOT / "design", tmp_path / "design")
    patch = (ROOT / "tests/faults/equal_driver_ratio.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-s"], input=patch, cwd=tmp_path, text=True, check=True)
    faulty = sizing.load(tmp_path / "design/hbridge.toml")
    assert faulty.pull_up.ratios == faulty.pull_down.ratios
    clean = sizing.load(ROOT / "design/hbridge.toml")
    assert clean.pull_up.ratios != clean.pull_down.ratios


def make_patches(*options):
    return subprocess.run([sys.executable, "tests/faults/make_patches.py", *options], cwd=ROOT, capture_output=True,
                          text=True)


def test_single_leg_patch_turns_the_cascode_sizing_single(tmp_path):
    print("making the single_leg patch from design/hbridge_cascode.toml")
    done = make_patches("--cascode", "design/hbridge_cascode.toml", "--only", "single_leg", "--out",
                        str(tmp_path / "patches"))
    assert done.returncode == 0, done.stderr
    assert [path.name for path in (tmp_path / "patches").iterdir()] == ["single_leg.patch"]
    patch = (tmp_path / "patches" / "single_leg.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")

    # apply it to a copy and read the result
    shutil.copytree(ROOT / "design", tmp_path / "copy" / "design")
    shutil.copytree(ROOT / "signoff", tmp_path / "copy" / "signoff")
    subprocess.run(["patch", "-p1", "-s"], input=patch, cwd=tmp_path / "copy", text=True, check=True)
    ports = re.search(r'(?m)^ports = "(.*)"$', (tmp_path / "copy" / "signoff" / "hbridge_cascode.toml").read_text())[1]
    assert ports.split() == list(netlist.PORTS)
    faulty = sizing.load(tmp_path / "copy" / "design" / "hbridge_cascode.toml")
    clean = sizing.load(ROOT / "design" / "hbridge_cascode.toml")
    assert (clean.style, faulty.style, faulty.cascode) == ("cascode", "single", None)
    assert (faulty.wn_um, faulty.wp_um) == (clean.wn_um, clean.wp_um)
    assert (faulty.pull_up, faulty.pull_down) == (clean.pull_up, clean.pull_down)
    assert "[cascode]" not in (tmp_path / "copy" / "design" / "hbridge_cascode.toml").read_text()


@pytest.mark.parametrize("old, new, message", [
    ('[leg]\nstyle = "cascode"\n', "", "the sizing file has no [leg] table"),
    ('style = "cascode"', 'style = "single"', "the sizing file's leg style is already single"),
    ('[leg]\nstyle = "cascode"', '[leg\nstyle = "cascode"', "not a readable TOML file"),
])
def test_single_leg_patch_is_refused_for_a_file_it_cannot_change(tmp_path, old, new, message):
    text = (ROOT / "design" / "hbridge_cascode.toml").read_text()
    assert old in text
    design = tmp_path / "hbridge.toml"
    design.write_text(text.replace(old, new, 1))
    done = make_patches("--cascode", str(design), "--only", "single_leg", "--out", str(tmp_path / "patches"))
    print(done.stderr)
    assert done.returncode == 1
    assert f"make_patches: single_leg: {design}: {message}" in done.stderr
    assert not (tmp_path / "patches").exists()


def test_patch_generator_refuses_a_missing_file_or_an_unknown_fault(tmp_path):
    done = make_patches("--cascode", str(tmp_path / "none.toml"), "--only", "single_leg", "--out", str(tmp_path))
    print(done.stderr)
    assert done.returncode == 1 and f"make_patches: single_leg: can't read {tmp_path / 'none.toml'}" in done.stderr
    done = make_patches("--only", "double_leg", "--out", str(tmp_path))
    print(done.stderr)
    assert done.returncode == 2 and "make_patches: no planted fault double_leg" in done.stderr


# cascode leg

def cascode_case(tmp_path, old="", new=""):
    text = (CASES / "sizing_cascode.toml").read_text()
    assert old in text
    path = tmp_path / "cascode.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_cascode_connections_follow_the_architecture():
    design = sizing.load(CASES / "sizing_cascode.toml")
    text = netlist.text(design)
    devices = instances(text)
    header = re.search(r"(?m)^\.subckt hbridge (.*)$", text)[1].split()
    assert header == list(netlist.PORTS) + ["VBP", "VBN"]
    for leg in "AB":
        assert devices[f"XMP{leg}_SW"][:5] == (f"PS{leg}", f"GP{leg}", f"VDD{leg}", "VDDD", "sg13_lv_pmos")
        assert devices[f"XMN{leg}_SW"][:5] == (f"NS{leg}", f"GN{leg}", f"VSS{leg}", "VSS", "sg13_lv_nmos")
        assert devices[f"XMP{leg}_CS"][:5] == (f"OUT{leg}", "VBP", f"PS{leg}", f"PS{leg}", "sg13_lv_pmos")
        assert devices[f"XMN{leg}_CS"][:5] == (f"OUT{leg}", "VBN", f"NS{leg}", f"NS{leg}", "sg13_lv_nmos")
        assert devices[f"XMP{leg}_CS"][5]["w"] == "25u" and devices[f"XMN{leg}_CS"][5]["w"] == "15u"
    assert devices["XMP_DCP"][:5] == ("VDDD", "VBP", "VDDD", "VDDD", "sg13_lv_pmos")
    assert devices["XMN_DCN"][:5] == ("VSS", "VBN", "VSS", "VSS", "sg13_lv_nmos")
    assert devices["XMP_DCP"][5] == {"w": "20u", "l": "1u", "ng": "4"}
    assert all("m" not in parameters for *_, parameters in devices.values())
    # the chains still taper onto the rail-side switches
    assert design.pull_up.taper == pytest.approx(24.0 / (1.0 * 5.0))


@pytest.mark.parametrize("old, new, message", [
    ("vbp = 0.25\n", "", "has no bias value vbp"),
    ("vbn = 0.95\n", "", "has no bias value vbn"),
    ("vbn = 0.95", "vbn = 1.081", "cascode.vbn = 1.081 V lies outside the rails at corner ss_hot (0 to 1.08 V)"),
    ("vbp = 0.25", "vbp = 0.0", "cascode.vbp = 0 V lies outside the rails at corner tt"),
    ("vbp = 0.25", "vbp = -0.01", "cascode.vbp = -0.01 V lies outside the rails"),
    ("vbp = 0.25", 'vbp = "low"', "cascode.vbp must be a number of volts"),
    ('style = "cascode"', 'style = "folded"', "leg.style is 'folded', a style rimdrive does not know"),
    ('style = "cascode"', 'style = "single"', "a [cascode] table goes with leg.style"),
    ("decap_l_um = 1.0\n", "", "cascode.decap_l_um must be a number"),
])
def test_cascode_writer_refuses(tmp_path, old, new, message):
    path = cascode_case(tmp_path, old, new)
    out = tmp_path / "hbridge.spice"
    done = run_writer(path, out)
    print(f"{new.strip() or 'without ' + old.strip()}: {done.stderr.strip()}")
    assert done.returncode == 2
    assert message in done.stderr
    assert not out.exists()


def test_bias_just_inside_the_lowest_supply_is_taken(tmp_path):
    design = sizing.load(cascode_case(tmp_path, "vbn = 0.95", "vbn = 1.079"))
    assert design.cascode.vbn == 1.079


def test_cascode_without_its_table_is_refused(tmp_path):
    text = (CASES / "sizing_cascode.toml").read_text()
    path = tmp_path / "bare.toml"
    path.write_text(text[:text.index("[cascode]")])
    with pytest.raises(sizing.SizingError, match="a cascode leg needs a \\[cascode\\] table"):
        sizing.load(path)


def test_bias_is_checked_against_the_given_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "low"\nvdd = 0.9\n')
    with pytest.raises(sizing.SizingError, match="at corner low"):
        sizing.load(CASES / "sizing_cascode.toml", limits)
    limits.write_text("kind = \"analog\"\n")
    with pytest.raises(sizing.SizingError, match="no \\[\\[corner\\]\\]"):
        sizing.load(CASES / "sizing_cascode.toml", limits)


def test_single_leg_patch_needs_the_bias_ports_in_the_configuration(tmp_path):
    config = tmp_path / "hbridge_cascode.toml"
    config.write_text((ROOT / "signoff" / "hbridge_cascode.toml").read_text().replace(" VBP VBN", ""))
    spec = importlib.util.spec_from_file_location("make_patches", ROOT / "tests" / "faults" / "make_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    print(f"making single_leg against {config}, whose ports lack VBP and VBN")
    with pytest.raises(module.PatchError, match="found 0 port lists that end in VBP VBN, expected 1"):
        module.patch("single_leg", "design/hbridge.toml", "design/hbridge_cascode.toml", config)
