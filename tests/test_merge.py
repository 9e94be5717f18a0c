"""Finger merge tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rimdrive import bench, merge

ROOT = Path(__file__).resolve().parents[1]
FINGERS = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (tuple(words[1:6]), dict(word.split("=") for word in words[6:]))
    return found


def changed(tmp_path, old, new):
    text = FINGERS.read_text()
    assert old in text
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


def test_fingers_by_hand():
    text, count, kept = merge.merge(FINGERS.read_text(), FINGERS)
    print(text)
    assert (count, kept) == (7, 4)
    found = devices(text)

    # X0 to X2 are one PMOS of three fingers, and X1's drain is the others' source
    terminals, params = found["X0"]
    assert terminals == ("OUT", "in_g", "VDD", "VDD", "sg13_lv_pmos")
    assert params["m"] == "3" and params["w"] == "10u" and params["l"] == "0.13u"
    # drain OUT takes 1 + 3 + 1 pF and 10 + 30 + 10 um, source VDD 2 + 4 + 2 pF and 20 + 40 + 20 um
    assert params["ad"] == "1.66666667p" and params["as"] == "2.66666667p"
    assert params["pd"] == "16.6666667u" and params["ps"] == "26.6666667u"

    # the NMOS fingers: two of 10 um, and the 8 um and the computed-diffusion ones apart
    assert found["X3"][1]["m"] == "2"
    assert found["X5"][1]["m"] == "1" and found["X5"][1]["w"] == "8u"
    assert found["X6"][1]["m"] == "1" and found["X6"][1]["as"] == "0p"

    # the wiring is kept as it was
    assert "Cw0 IN VSS 1e-15" in text and "Rw0 IN in_g 2.5" in text
    assert text.startswith("* parallel fingers merged by rimdrive merge: 7 devices into 4\n* pair, extracted by Magic")


def test_drain_side_in_both_orders(tmp_path):
    # the flipped finger first: the merged drain is still the sorted terminal, with its own areas
    flipped_first = changed(tmp_path, "X0 OUT in_g VDD VDD", "X0 VDD in_g OUT VDD")
    text, _, _ = merge.merge(flipped_first.read_text(), flipped_first)
    terminals, params = devices(text)["X0"]
    assert terminals[:3] == ("OUT", "in_g", "VDD")
    # drain OUT now takes 2 + 3 + 1 pF, source VDD 1 + 4 + 2 pF
    assert params["ad"] == "2p" and params["as"] == "2.33333333p"


def test_total_width_and_areas_kept():
    original = devices(FINGERS.read_text())
    text, _, _ = merge.merge(FINGERS.read_text(), FINGERS)
    merged = devices(text)

    def total(found, key):
        return sum(float(re.sub(r"[a-z]+$", "", params[key])) * int(params.get("m", 1))
                   for _, params in found.values())

    # a flipped finger moves its areas between ad and as, so only their sums are kept
    assert total(merged, "w") == pytest.approx(total(original, "w"))
    for drain, source in (("ad", "as"), ("pd", "ps")):
        assert total(merged, drain) + total(merged, source) == pytest.approx(total(original, drain)
                                                                             + total(original, source))


@pytest.mark.parametrize("old, new, says", [
    ("w=10u l=0.13u pre_layout=0\nX1", "w=10u l=0.13u pre_layout=0 m=2\nX1", "carries m="),
    ("X3 OUT in_g VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u",
     "X3 OUT in_g VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u", "has no w="),
    ("X5 OUT in_g VSS VSS sg13_lv_nmos", "X5 OUT in_g VSS VSS sg13_hv_nmos", "only sg13_lv_nmos"),
    ("ad=1.5p pd=8.38u", "ad=1.5q pd=8.38u", "which is no size"),
    ("ad=1.5p pd=8.38u", "ad=1.5p ad=1.5p", "can't read"),
    ("X6 OUT in_g VSS VSS", "X6 OUT in_g VSS", "can't read"),
    ("Cw0 IN VSS 1e-15", "Cw0 IN VSS", "can't read"),
    ("Rw0 IN in_g 2.5", "Lw0 IN in_g 2.5", "neither a kit transistor"),
])
def test_garbled_lines_refused(tmp_path, old, new, says):
    path = changed(tmp_path, old, new)
    with pytest.raises(merge.MergeError, match=re.escape(says)):
        merge.merge(path.read_text(), path)


def test_no_device_or_file_refused(tmp_path):
    with pytest.raises(merge.MergeError, match="no transistor"):
        merge.merge("* empty\n.subckt pair A\nCw0 A 0 1f\n.ends\n", "empty.spice")
    with pytest.raises(merge.MergeError, match="no such extracted netlist"):
        merge.merge_file(tmp_path / "missing.spice", tmp_path / "out.spice")


def test_command_line_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged" / "pair.spice"
    done = subprocess.run(["python3", "-m", "rimdrive.cli", "merge", "--extracted", str(FINGERS), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "7 devices" in done.stderr and out.read_text().count("\nX") == 4

    done = subprocess.run(["python3", "-m", "rimdrive.cli", "merge", "--extracted", str(tmp_path / "none.spice"),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "no such extracted netlist" in done.stderr


DECK = """* finger merge against the fingers
.lib {models} mos_ss
.temp 125
.include {cell}
Vin in 0 pulse(0 1.08 100p 20p 20p 1n 2n)
Vdd vdd 0 1.08
Rin in drive 100
Rload out 0 200
Xpair drive out vdd 0 pair
.control
tran 0.5p 1.2n
meas tran gate when v(drive)=0.54 rise=1
meas tran node when v(out)=0.54 cross=1
.endc
.end
"""


def delays(tmp_path, name, cell_text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "pair.spice").write_text(cell_text)
    shutil.copy(bench.kit_root() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(DECK.format(models=bench.kit_root() / "models" / "cornerMOSlv.lib",
                                                cell=folder / "pair.spice"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    found = dict(re.findall(r"^(gate|node)\s+=\s+(\S+)", done.stdout, re.M))
    assert set(found) == {"gate", "node"}, done.stdout + done.stderr
    return {key: float(value) for key, value in found.items()}


def test_merged_fingers_simulate_as_the_fingers(tmp_path):
    fingers = delays(tmp_path, "fingers", FINGERS.read_text())
    merged = delays(tmp_path, "merged", merge.merge(FINGERS.read_text(), FINGERS)[0])
    print(f"fingers {fingers}, merged {merged}")

    # the gate's RC and the node's crossing within 0.01 ps, so m is neither dropped nor doubled
    for key in ("gate", "node"):
        assert merged[key] == pytest.approx(fingers[key], abs=1e-14)
