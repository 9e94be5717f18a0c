"""Netlist writer tests."""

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
