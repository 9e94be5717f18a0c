"""Cascode well test cell: the bulk net of each device after extraction."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = "OUT NS PS VBN VBP GP GN VDDA VDDD VSSA VSS"


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH; this test draws the cell with KLayout and extracts it with signoff")
    return found


def extracted(tmp_path):
    """The cell drawn into tmp_path and extracted by signoff: {gate net: [(model, bulk net)]}."""
    klayout, signoff = tool("klayout"), tool("signoff")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set; KLayout needs the kit's PCells from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    gds = tmp_path / "well_cell.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    drawn = subprocess.run([klayout, "-zz", "-rd", f"out={gds}", "-r", "layout/well_cell.py"], cwd=ROOT,
                           env=environment, capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0 and gds.exists(), f"layout/well_cell.py drew no cell:\n{drawn.stderr}"

    config = tmp_path / "well_cell.toml"
    config.write_text(f'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["well_cell"]\n'
                      f'layout = "{gds}"\nschematic = "tests/cases/{{cell}}.spice"\n\n'
                      f'[[cell]]\nname = "well_cell"\nports = "{PORTS}"\n')
    done = subprocess.run([signoff, "extract", str(config), "--out", str(tmp_path / "signoff"),
                           "--to", str(tmp_path / "extracted")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    netlist = tmp_path / "extracted" / "well_cell.spice"
    assert done.returncode == 0 and netlist.exists(), f"signoff extract failed:\n{done.stdout}\n{done.stderr}"

    devices = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5:
            _, drain, gate, source, bulk, model = words[:6]
            devices.setdefault(gate, []).append((model, bulk))
    print(f"extracted devices by gate: {devices}")
    return devices


def bulks(devices, gate, model):
    found = devices.get(gate, [])
    assert found, f"no device with its gate on {gate} in the extracted netlist"
    assert {kind for kind, _ in found} == {model}, f"the device on {gate} extracted as {found}"
    return {bulk for _, bulk in found}


def test_cascode_bulks_are_their_inner_nets(tmp_path):
    devices = extracted(tmp_path)
    nmos_cascode = bulks(devices, "VBN", "sg13_lv_nmos")
    pmos_cascode = bulks(devices, "VBP", "sg13_lv_pmos")
    print(f"NMOS cascode bulk {nmos_cascode}, PMOS cascode bulk {pmos_cascode}")
    assert nmos_cascode == {"NS"}, (f"the isolated NMOS cascode's bulk extracted as {nmos_cascode}, not NS: "
                                    "its p-well is not isolated from the substrate")
    assert pmos_cascode == {"PS"}, f"the PMOS cascode's bulk extracted as {pmos_cascode}, not its own well's PS"
    # and the rail-side switches keep theirs: the PMOS n-well on VDDD, the NMOS in the substrate
    assert bulks(devices, "GP", "sg13_lv_pmos") == {"VDDD"}
    assert bulks(devices, "GN", "sg13_lv_nmos") == {"VSS"}
