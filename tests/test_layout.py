"""Layout generator tests: the strap current check and bad input."""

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


def with_nmos_current(tmp_path, milliamps):
    text = re.sub(r"(?m)^nmos_switch_device_ma = .*$", f"nmos_switch_device_ma = {milliamps}", HAND.read_text())
    path = tmp_path / "hbridge.toml"
    path.write_text(text)
    return path


def stripe_row(stderr):
    return re.search(r"(?m)^MN_SW stripe half .*$", stderr)[0]


def test_design_draws_within_every_limit(tmp_path):
    print("drawing design/hbridge.toml")
    done = generate(DESIGN, tmp_path / "hbridge.gds")
    assert done.returncode == 0, done.stderr
    assert "OVER" not in done.stderr
    assert (tmp_path / "hbridge.gds").stat().st_size > 0


@pytest.mark.parametrize("milliamps, passes", [(86.3, True), (86.5, False)])
def test_nmos_stripes_just_under_and_just_past_their_limit(tmp_path, milliamps, passes):
    # Metal2 to Metal4 widen to 0.28 um over the 0.21 um Metal1, where Metal1 takes 1/6 of a stripe and each
    # upper layer 5/18, so every layer is at its limit at 0.36 x 6 = 0.6 x 18 / 5 = 2.16 mA, the most any
    # width gives, and 40 stripes carry 40 x 2.16 mA = 86.4 mA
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


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such sizing file"),
    ("garbled", "is not a readable TOML file"),
    ("no_current", "lacks vdd_switch_ma in [layout]"),
])
def test_bad_sizing_file_fails(tmp_path, damage, message):
    path = tmp_path / "hbridge.toml"
    text = DESIGN.read_text()
    if damage == "garbled":
        path.write_text(text.replace("[switch]", "[switch", 1))
    elif damage == "no_current":
        path.write_text(re.sub(r"(?m)^vdd_switch_ma = .*$", "", text))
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
    ("vbp_ma = 125\n", "", "lacks vbp_ma in [layout], which a cascode leg needs"),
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


def test_supply_strap_just_past_a_5_nm_step_is_drawn_wider(tmp_path):
    # the hand cut's last driver stages draw 147.73 mA of NMOS saturation current at 0.78 mA/um (189.4 um);
    # at 0.7763 mA/um they draw about 147.03 mA, which needs 9.802 um of TopMetal1 at 15 mA/um. Rounded to 5 nm
    # first, that was 9.80 um, 0.03 mA short; rounded up from the exact width it is 9.85 um.
    per_um = round(0.78 * 147.03 / 147.73, 6)
    done = generate(with_lines(tmp_path, [(r"^nmos_ma_per_um = .*$", f"nmos_ma_per_um = {per_um}")]),
                    tmp_path / "hbridge.gds")
    row = re.search(r"(?m)^VDDD, VSS strap \(TopMetal1\) .*$", done.stderr)[0]
    print(row)
    current, capacity, width = re.search(r"\)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+) um", row).groups()
    assert 147.0 < float(current) < 147.05
    assert width == "9.85" and float(capacity) >= float(current)
    assert done.returncode == 0 and "OVER" not in done.stderr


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
