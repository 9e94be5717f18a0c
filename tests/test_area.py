"""Area formula tests."""

import math
import shutil
from pathlib import Path

import pytest

from rimdrive import area, sizing

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = ROOT / "tests" / "cases" / "area"


def drawn_against_estimate(design_path, tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    width, height = area.draw(design_path, tmp_path / "hbridge.gds")
    estimated = area.estimate_um2(sizing.load(design_path), area.load())
    error = estimated / (width * height) - 1
    print(f"{design_path.name}: drawn {width:.2f} x {height:.2f} = {width * height:.0f} um2, "
          f"estimated {estimated:.0f} um2, {100 * error:+.2f}%")
    return error


def test_hand_sizing_against_its_layout(tmp_path):
    assert abs(drawn_against_estimate(ROOT / "design" / "hbridge.toml", tmp_path)) < 0.10


def test_variant_outside_the_fit_against_its_layout(tmp_path):
    fitted = [Path(entry["sizing"]).name for entry in area.load()["fitted"]]
    assert "apart.toml" not in fitted
    assert "apart.toml" not in [path.name for path in area.fit_set()]
    assert abs(drawn_against_estimate(VARIANTS / "apart.toml", tmp_path)) < 0.10


def test_calibration_lists_the_fit_set():
    fitted = [entry["sizing"] for entry in area.load()["fitted"]]
    shown = [path.relative_to(ROOT).as_posix() for path in area.fit_set()]
    assert fitted == shown
    assert len(fitted) >= 7


def test_wider_switch_and_more_stages_give_more_area():
    calibration = area.load()
    hand = sizing.load(ROOT / "design" / "hbridge.toml")
    five = sizing.load(VARIANTS / "fit_five_large.toml")
    small = sizing.load(VARIANTS / "fit_small.toml")
    assert area.estimate_um2(small, calibration) < area.estimate_um2(hand, calibration) < area.estimate_um2(five, calibration)


@pytest.mark.parametrize("old, new, message", [
    ("\n[area]\n", "\n[areas]\n", r"no \[area\] table"),
    ("width = [", "width = [1.0, ", "area.width must be a list of 3 numbers"),
    ("height = [", 'height = ["1", ', "area.height must be a list of 4 numbers"),
    ('width_terms = ["leg_um", "strap_um"]', 'width_terms = ["strap_um", "leg_um"]', "area.width_terms must be"),
    ("pmos_ma_per_um = 0.36", "pmos_ma_per_um = 0", "area.pmos_ma_per_um must be a positive number"),
    ("\n[area]\n", "\n[area\n", "not a readable TOML file"),
])
def test_bad_calibration_fails(tmp_path, old, new, message):
    text = area.CALIBRATION.read_text()
    assert old in text
    path = tmp_path / "parasitics.toml"
    path.write_text(text.replace(old, new, 1))
    print(f"refusal: {message}")
    with pytest.raises(area.AreaError, match=message):
        area.load(path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no such calibration file"):
        area.load(tmp_path / "parasitics.toml")


def test_refused_layout_fails(tmp_path):
    text = (ROOT / "design" / "hbridge.toml").read_text().replace("nmos_switch_device_ma = 85",
                                                                  "nmos_switch_device_ma = 95")
    path = tmp_path / "over.toml"
    path.write_text(text)
    with pytest.raises(area.AreaError, match="the layout generator refused"):
        area.draw(path, tmp_path / "over.gds")


@pytest.mark.parametrize("case, wider", [("design/hbridge.toml", "drivers"), ("tests/cases/area/fit_wide.toml", "switch")])
def test_leg_follows_the_wider_column(case, wider):
    design = sizing.load(ROOT / case)
    found = area.terms(design, 0.78, 0.36)
    switch = area.SWITCH_COLUMN + area.SWITCH_PITCH * sizing.fingers(design.wp_um, design.finger_max_um)[0]
    print(f"{case}: leg {found['leg_um']:.2f} um, switch column {switch:.2f} um")
    if wider == "switch":
        assert found["leg_um"] == pytest.approx(switch)
    else:
        assert found["leg_um"] > switch + 5


def test_strap_follows_the_last_stages():
    found = area.terms(sizing.load(ROOT / "design" / "hbridge.toml"), 0.78, 0.36)
    assert math.isclose(found["strap_um"], (147.4 + 42.1) * 0.78 / 15, rel_tol=0.01)
    assert found["stages"] == 3


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(area.AreaError, match="klayout is not on PATH"):
        area.draw(ROOT / "design" / "hbridge.toml", tmp_path / "hbridge.gds")


def test_least_squares_recovers_an_exact_plane_and_matches_a_second_route():
    import numpy

    rows = [[1.0, width, stages] for width, stages in ((100, 3), (250, 5), (400, 3), (550, 5), (700, 3))]
    exact = [12.0 + 0.5 * row[1] - 2.0 * row[2] for row in rows]
    assert area.least_squares(rows, exact) == pytest.approx([12.0, 0.5, -2.0], rel=1e-9)
    noisy = [value + (0.3 if index % 2 else -0.3) for index, value in enumerate(exact)]
    reference = numpy.linalg.lstsq(numpy.array(rows), numpy.array(noisy), rcond=None)[0]
    assert area.least_squares(rows, noisy) == pytest.approx(list(reference), rel=1e-9)


def test_least_squares_refuses_a_dependent_term():
    rows = [[1.0, width, 2 * width] for width in (100.0, 250.0, 400.0, 550.0)]
    with pytest.raises(area.AreaError, match="depends on the others"):
        area.least_squares(rows, [1.0, 2.0, 3.0, 4.0])
