"""Layout generator tests: the strap current check and bad input."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "hbridge.toml"
# the hand cut, whose fixed widths and currents the edge cases below are worked out for
HAND = ROOT / "design" / "hbridge_hand.toml"


def generate(design, out, script="layout/hbridge.py"):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-rd", f"design={design}", "-rd", f"out={out}", "-r", str(script)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def current_of(text, key):
    """(rms, peak) of a [layout] entry."""
    found = re.search(rf"(?m)^{key} = \{{rms = ([\d.]+), peak = ([\d.]+)\}}", text)
    assert found, f"no {key} entry"
    return float(found[1]), float(found[2])


def with_current(text, key, rms, peak):
    text, made = re.subn(rf"(?m)^{key} = .*$", f"{key} = {{rms = {rms}, peak = {peak}}}", text)
    assert made == 1, key
    return text


def with_nmos_current(tmp_path, milliamps):
    _, peak = current_of(HAND.read_text(), "nmos_switch_device_ma")
    text = with_current(HAND.read_text(), "nmos_switch_device_ma", milliamps, max(peak, milliamps))
    path = tmp_path / "hbridge.toml"
    path.write_text(text)
    return path


def stripe_row(stderr):
    return re.search(r"(?m)^MN_SW stripe half .*$", stderr)[0]


def test_design_draws_within_every_limit(tmp_path):
    print("drawing design/hbridge.toml")
    done = generate(DESIGN, tmp_path / "hbridge.gds")
    assert done.returncode == 0, done.stderr
    assert "OVER" not in done.stderr and "DROP" not in done.stderr
    assert (tmp_path / "hbridge.gds").stat().st_size > 0


@pytest.mark.parametrize("milliamps, passes", [(86.3, True), (86.5, False)])
def test_nmos_stripes_just_under_and_just_past_their_limit(tmp_path, milliamps, passes):
    # Metal2 to Metal4 widen to 0.28 um over the 0.21 um Metal1, where Metal1 takes 1/6 of a stripe and each
    # upper layer 5/18, so every layer is at its limit at 0.36 x 6 = 0.6 x 18 / 5 = 2.16 mA, the most any
    # width gives, and 40 stripes carry 40 x 2.16 mA = 86.4 mA of RMS current
    out = tmp_path / "hbridge.gds"
    done = generate(with_nmos_current(tmp_path, milliamps), out)
    print(f"{milliamps} mA: {stripe_row(done.stderr)}")
    assert (done.returncode == 0) == passes, done.stderr
    assert out.exists() == passes
    assert ("OVER" in stripe_row(done.stderr)) != passes


def test_generator_without_its_strap_limits_fails(tmp_path):
    # copy the generator alone, so that no straps.py lies beside it
    alone = tmp_path / "hbridge.py"
    alone.write_text((ROOT / "layout" / "hbridge.py").read_text())
    out = tmp_path / "hbridge.gds"
    done = generate(DESIGN, out, alone)
    print(f"generator alone: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert f"hbridge: no straps.py in {tmp_path}, which holds the strap current limits" in done.stderr
    assert not out.exists()


DAMAGED_CURRENTS = {
    "plain number": "vdd_switch_ma = 95",
    "zero": "vdd_switch_ma = {rms = 0, peak = 95}",
    "negative": "vdd_switch_ma = {rms = 30, peak = -95}",
    "text": 'vdd_switch_ma = {rms = 30, peak = "95"}',
    "rms over peak": "vdd_switch_ma = {rms = 96, peak = 95}",
    "no peak": "vdd_switch_ma = {rms = 30}",
}


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such sizing file"),
    ("garbled", "is not a readable TOML file"),
    ("no_current", "lacks vdd_switch_ma in [layout]"),
    ("no_run", "lacks run in [layout]"),
    ("plain number", "[layout] vdd_switch_ma must be {rms = ..., peak = ...} in mA, not 95"),
    ("zero", "and its rms must be a positive number, not 0"),
    ("negative", "and its peak must be a positive number, not -95"),
    ("text", "and its peak must be a positive number, not '95'"),
    ("rms over peak", "and its RMS 96 can't be above its peak 95"),
    ("no peak", "[layout] vdd_switch_ma must be {rms = ..., peak = ...} in mA, not {'rms': 30}"),
])
def test_bad_sizing_file_fails(tmp_path, damage, message):
    path = tmp_path / "hbridge.toml"
    text = DESIGN.read_text()
    if damage == "garbled":
        path.write_text(text.replace("[switch]", "[switch", 1))
    elif damage == "no_current":
        path.write_text(re.sub(r"(?m)^vdd_switch_ma = .*$", "", text))
    elif damage == "no_run":
        head, table = text.split("\n[layout]\n", 1)
        path.write_text(head + "\n[layout]\n" + re.sub(r"(?m)^run = .*$", "", table, count=1))
    elif damage in DAMAGED_CURRENTS:
        path.write_text(re.sub(r"(?m)^vdd_switch_ma = .*$", DAMAGED_CURRENTS[damage], text))
    out = tmp_path / "hbridge.gds"
    done = generate(path, out)
    print(f"{damage}: exit {done.returncode}")
    assert done.returncode != 0
    assert message in done.stderr + done.stdout
    assert not out.exists()


@pytest.mark.parametrize("finger_um, passes", [(17.25, True), (17.26, False)])
def test_tap_strip_reach_just_inside_and_just_past_latch_up(tmp_path, finger_um, passes):
    # a PMOS finger of 17.25 um puts its far end 18.00 um from the tap strip, the reach the generator allows
    text = re.sub(r"(?m)^finger_max_um = .*$", f"finger_max_um = {finger_um}", DESIGN.read_text())
    text = re.sub(r"(?m)^wp_um = .*$", f"wp_um = {round(58 * finger_um, 2)}", text)
    path = tmp_path / "hbridge.toml"
    path.write_text(text)
    done = generate(path, tmp_path / "hbridge.gds")
    found = re.search(r"(?m)^hbridge: the pull-up switch's tap strip .*$", done.stderr)
    print(f"{finger_um} um: exit {done.returncode}, {found[0] if found else 'tap strip within reach'}")
    assert (found is None) == passes
    if not passes:
        assert done.returncode == 1 and "18.01 um from the far finger ends" in found[0]
        assert not (tmp_path / "hbridge.gds").exists()


# cascode leg

CASCODE = ROOT / "design" / "hbridge_cascode.toml"


def test_cascode_draws_within_every_limit(tmp_path):
    print("drawing design/hbridge_cascode.toml")
    done = generate(CASCODE, tmp_path / "hbridge.gds")
    assert done.returncode == 0, done.stderr
    assert "OVER" not in done.stderr
    for row in ("MP_CS stripe half", "MN_CS tap cuts to NSX", "VBP bus", "VBN bus", "MP_DCP stripes",
                "isolation ring link to VDDD", "MP_SW TopVia1, supply and inner net"):
        assert re.search(rf"(?m)^{re.escape(row)}", done.stderr), row
    assert (tmp_path / "hbridge.gds").stat().st_size > 0


@pytest.mark.parametrize("old, new, message", [
    ('style = "cascode"', 'style = "folded"', "names the leg style 'folded', which the generator does not draw"),
    ("vbp_ma = ", "unused = ", "lacks vbp_ma in [layout], which a cascode leg needs"),
    ("decap_wn_um = 1000.0\n", "", "lacks decap_wn_um in [cascode], which a cascode leg needs"),
])
def test_bad_cascode_sizing_fails(tmp_path, old, new, message):
    text = CASCODE.read_text()
    assert old in text
    path = tmp_path / "hbridge.toml"
    path.write_text(text.replace(old, new, 1))
    out = tmp_path / "hbridge.gds"
    done = generate(path, out)
    print(f"{old.strip()} -> {new.strip() or 'nothing'}: exit {done.returncode}")
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def with_lines(tmp_path, replacements):
    text = HAND.read_text()
    for pattern, line in replacements:
        text, made = re.subn(pattern, line, text, flags=re.M)
        assert made, pattern
    path = tmp_path / "hbridge.toml"
    path.write_text(text)
    return path


def output_row(stderr):
    row = re.search(r"(?m)^OUTX plate \(TopMetal1\) .*$", stderr)[0]
    rms, limit, peak, drop, budget = re.search(
        r"\)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)mV\s+([\d.]+)mV", row).groups()
    return row, float(peak), float(drop), float(budget)


def test_output_plate_just_inside_and_just_past_its_drop_budget(tmp_path):
    # The plate's drop at the peak is linear in the output peak, on top of the stripe half's drop, which the
    # switch currents fix; two draws give the line, and the peaks just either side of the budget follow
    text = DESIGN.read_text()
    rms, _ = current_of(text, "output_ma")
    points = []
    for peak in (2 * rms, 8 * rms):
        path = tmp_path / f"hbridge_{peak:g}.toml"
        path.write_text(with_current(text, "output_ma", rms, peak))
        done = generate(path, tmp_path / f"hbridge_{peak:g}.gds")
        row, _, drop, budget = output_row(done.stderr)
        print(row)
        points.append((peak, drop))
    slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    crossing = points[0][0] + (budget - points[0][1]) / slope
    print(f"output peak at the {budget} mV budget: {crossing:.1f} mA")
    for peak, passes in ((math.floor(crossing * 0.995), True), (math.ceil(crossing * 1.005), False)):
        path = tmp_path / f"hbridge_{peak}.toml"
        path.write_text(with_current(text, "output_ma", rms, peak))
        out = tmp_path / f"hbridge_{peak}.gds"
        done = generate(path, out)
        row, _, drop, _ = output_row(done.stderr)
        print(f"{peak} mA: exit {done.returncode}, {row}")
        assert (done.returncode == 0) == passes and out.exists() == passes
        assert ("DROP" in row) != passes
        if not passes:
            assert "straps drop more at their peak current than their path's budget allows (OUTX plate" \
                in done.stderr


def test_quarter_driver_currents_end_within_a_bound(tmp_path):
    # With the per-um driver figures divided by 4 the supply straps shrank until the switch tap strips' via
    # stacks under them held no TopVia1, and the tap search never ended
    text = DESIGN.read_text()
    for key in ("nmos_ma_per_um", "pmos_ma_per_um"):
        rms, peak = current_of(text, key)
        text = with_current(text, key, round(rms / 4, 4), round(peak / 4, 4))
    path = tmp_path / "hbridge.toml"
    path.write_text(text)
    done = generate(path, tmp_path / "hbridge.gds")
    print(f"exit {done.returncode}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 0 or "hbridge: " in done.stderr


@pytest.mark.parametrize("first_um, passes", [(0.95, True), (0.93, False)])
def test_driver_finger_just_long_enough_and_just_too_short(tmp_path, first_um, passes):
    # a one-finger first stage sets the finger; its strip's TopVia1 needs 0.52 + 0.42 = 0.94 um of finger, and
    # before that check a shorter finger kept the generator widening the strip without end
    path = with_lines(tmp_path, [(r"^first_wn_um = .*$", f"first_wn_um = {first_um}")])
    done = generate(path, tmp_path / "hbridge.gds")
    print(f"{first_um} um: exit {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    message = f"a driver finger of {first_um:.3f} um is too short for the TopVia1 of its strip, which needs 0.94 um"
    assert (message in done.stderr) != passes
    if not passes:
        assert done.returncode == 1 and "MN_PU1:" in done.stderr
    else:
        # past the finger check the generator sizes the strip and finishes; this finger's one contact row is
        # then over its limit, which the strap table reports
        assert "MN_PU1 strip (1 x 0.95 um)" in done.stderr
