"""Area formula tests."""

import math
import re
import shutil
from pathlib import Path

import pytest

from rimdrive import area, sizing

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = ROOT / "tests" / "cases" / "area"
CASCODE = ROOT / "design" / "hbridge_cascode.toml"


def drawn_against_estimate(design_path, tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    width, height = area.draw(design_path, tmp_path / "hbridge.gds")
    design = sizing.load(design_path)
    estimated = area.estimate_um2(design, area.load(style=design.style))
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


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, rimdrive:area:cascode-fit): the cascode formula "
                   "was fitted on layouts drawn for peak currents, and half of its fit set does not draw under the "
                   "drop budget, so it reads the hand cut's 54,352 um2 drawing about three times too large")
def test_cascode_hand_cut_outside_the_fit_against_its_layout(tmp_path):
    fitted = [entry["sizing"] for entry in area.load(style="cascode")["fitted"]]
    print(f"cascode fit set: {', '.join(fitted)}")
    assert "design/hbridge_cascode.toml" not in fitted
    assert CASCODE not in area.fit_set("cascode")
    assert abs(drawn_against_estimate(CASCODE, tmp_path)) < 0.10


@pytest.mark.parametrize("style, least", [("single", 7), ("cascode", 6)])
def test_calibration_lists_the_fit_set(style, least):
    calibration = area.load(style=style)
    fitted = [entry["sizing"] for entry in calibration["fitted"]]
    shown = [path.relative_to(ROOT).as_posix() for path in area.fit_set(style)]
    print(f"{style}: {len(fitted)} fitted layouts, run {calibration['run']}")
    assert fitted == shown
    assert len(fitted) >= least
    assert all(sizing.load(ROOT / entry).style == style for entry in fitted)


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
    ("pmos_ma_per_um = ", "pmos_ma_per_um = 0\nunused = ", "area.pmos_ma_per_um must be a positive number"),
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


def cascode_table(tmp_path, old, new):
    """A copy of the calibration with one replacement inside its [area.cascode] table."""
    text = area.CALIBRATION.read_text()
    head, tail = text.split("\n[area.cascode]\n")
    assert old in tail
    path = tmp_path / "parasitics.toml"
    path.write_text(head + "\n[area.cascode]\n" + tail.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("height = [", "height = [1.0, ", "area.cascode.height must be a list of 5 numbers"),
    ("width = [", 'width = ["1", ', "area.cascode.width must be a list of 3 numbers"),
    ('"drive_ma", "stack_um"]', '"stack_um", "drive_ma"]', "area.cascode.height_terms must be"),
    ("nmos_ma_per_um = 0.78", "nmos_ma_per_um = -0.78", "area.cascode.nmos_ma_per_um must be a positive number"),
    ("run = ", "runs = ", "area.cascode has no run"),
])
def test_garbled_cascode_calibration_fails(tmp_path, old, new, message):
    path = cascode_table(tmp_path, old, new)
    print(f"refusal: {message}")
    with pytest.raises(area.AreaError, match=message):
        area.load(path, "cascode")
    assert area.load(path)["style"] == "single"


def test_cascode_calibration_that_is_no_table_fails(tmp_path):
    text = area.CALIBRATION.read_text()
    path = tmp_path / "parasitics.toml"
    path.write_text(text.replace("\n[area.cascode]\n", "\n[area.cascode\n", 1))
    with pytest.raises(area.AreaError, match="not a readable TOML file"):
        area.load(path, "cascode")


def test_cascode_sizing_without_cascode_coefficients_fails(tmp_path):
    head, tail = area.CALIBRATION.read_text().split("\n[area.cascode]\n")
    kept = tail[tail.index("\n[", 1):] if "\n[" in tail else ""
    path = tmp_path / "parasitics.toml"
    path.write_text(head + kept)
    assert area.load(path)["width"]
    with pytest.raises(area.AreaError, match=r"no \[area.cascode\] table, so the area of a cascode sizing can't be "
                                             "estimated"):
        area.load(path, "cascode")


@pytest.mark.parametrize("case, style", [(CASCODE, "single"), (ROOT / "design" / "hbridge.toml", "cascode")])
def test_a_formula_is_never_used_for_the_other_style(case, style):
    design = sizing.load(case)
    with pytest.raises(area.AreaError, match=f"sizes a {design.style} leg, and the {style} leg's area formula is "
                                             "not fitted on its layouts"):
        area.estimate_um2(design, area.load(style=style))


def test_unknown_style_has_no_formula():
    with pytest.raises(area.AreaError, match="no area terms for the leg style 'folded'"):
        area.load(style="folded")
    with pytest.raises(area.AreaError, match="no area fit set for the leg style 'folded'"):
        area.fit_set("folded")


# the old peak design currents of the cascode hand cut, which the generator's plan below was read with
OLD_PEAKS = {"well_ma": 20, "substrate_ma": 12, "cascode_well_ma": 32, "isolated_well_ma": 16, "vbp_ma": 125,
             "vbn_ma": 80, "decap_p_ma": 32, "decap_n_ma": 60}


def with_peaks(tmp_path, **changed):
    """The cascode hand cut with its bias and tie currents set to the old peaks, RMS a fifth of each."""
    text = CASCODE.read_text()
    for key, peak in {**OLD_PEAKS, **changed}.items():
        text, made = re.subn(rf"(?m)^{key} = .*$", f"{key} = {{rms = {peak / 5!r}, peak = {peak!r}}}", text)
        assert made == 1, key
    path = tmp_path / "peaks.toml"
    path.write_text(text)
    return sizing.load(path)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^vbp_ma = .*\n", "", "the [layout] table lacks vbp_ma"),
    (r"^vbn_ma = .*$", "vbn_ma = 80", "layout.vbn_ma = 80 is a plain figure"),
    (r"^vbn_ma = .*$", 'vbn_ma = {rms = 20, peak = "80"}', "layout.vbn_ma.peak must be a positive number, got '80'"),
    (r"^decap_n_ma = .*$", "decap_n_ma = {rms = 0, peak = 60}", "layout.decap_n_ma.rms must be a positive number"),
    (r"^well_ma = .*$", "well_ma = {rms = 20, peak = -20}", "layout.well_ma.peak must be a positive number"),
    (r"^substrate_ma = .*$", "substrate_ma = {rms = 12.5, peak = 12}",
     "layout.substrate_ma has an RMS of 12.5 above its peak of 12"),
    (r"^\[layout\]\n(?:.|\n)*", "", "no [layout] table, whose design currents the area terms read"),
])
def test_cascode_sizing_with_a_bad_layout_table_fails(tmp_path, pattern, replacement, message):
    text, made = re.subn(pattern, replacement, CASCODE.read_text(), count=1, flags=re.M)
    assert made
    path = tmp_path / "variant.toml"
    path.write_text(text)
    print(f"refusal: {message}")
    with pytest.raises(area.AreaError, match=re.escape(message)) as caught:
        area.terms(sizing.load(path), 0.78, 0.36)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^nmos_ma_per_um = .*$", "nmos_ma_per_um = 0.78", "layout.nmos_ma_per_um = 0.78 is a plain figure"),
    (r"^pmos_ma_per_um = .*\n", "", "the [layout] table lacks pmos_ma_per_um"),
])
def test_fit_refuses_a_bad_driver_current(tmp_path, pattern, replacement, message):
    text, made = re.subn(pattern, replacement, (ROOT / "design" / "hbridge.toml").read_text(), count=1, flags=re.M)
    assert made
    path = tmp_path / "variant.toml"
    path.write_text(text)
    with pytest.raises(area.AreaError, match=re.escape(message)):
        area.fit([path, *area.fit_set()[1:]], tmp_path)


def test_area_terms_read_the_stack_peaks_and_the_driver_rms(tmp_path):
    high = area.cascode_currents(with_peaks(tmp_path).path)
    print(f"peak currents read: {high}")
    assert high == {key: float(OLD_PEAKS[key]) for key in area.CASCODE_CURRENTS}

    text = (ROOT / "design" / "hbridge.toml").read_text()
    text = re.sub(r"(?m)^nmos_ma_per_um = .*$", "nmos_ma_per_um = {rms = 0.25, peak = 0.78}", text)
    text = re.sub(r"(?m)^pmos_ma_per_um = .*$", "pmos_ma_per_um = {rms = 0.1, peak = 0.36}", text)
    path = tmp_path / "drivers.toml"
    path.write_text(text)
    assert area._layout_currents(path) == (0.25, 0.1)


def test_cascode_stack_matches_the_generator_plan(tmp_path):
    found = area.terms(with_peaks(tmp_path), 0.78, 0.36)
    # reach of plan_cascode in layout/hbridge.py for the hand cut with the old peaks, 62.77 um (PMOS) and
    # 62.07 um (NMOS)
    print(f"hand cut: stack {found['stack_um']:.2f} um, leg {found['leg_um']:.2f} um")
    assert found["stack_um"] == pytest.approx(62.77 + 62.07, abs=1e-6)
    assert found["leg_um"] + found["strap_um"] == pytest.approx(234.2, abs=0.1)


@pytest.mark.parametrize("milliamps, bus_um", [(125.16, 26.35), (125.17, 26.40)])
def test_bias_bus_steps_just_past_its_current(tmp_path, milliamps, bus_um):
    found = area.terms(with_peaks(tmp_path, vbp_ma=milliamps), 0.78, 0.36)["stack_um"]
    hand = area.terms(with_peaks(tmp_path), 0.78, 0.36)["stack_um"]
    print(f"vbp_ma {milliamps}: stack {found:.2f} um against {hand:.2f} um")
    assert found - hand == pytest.approx(bus_um - 26.35, abs=1e-6)


@pytest.mark.parametrize("case, wider", [("design/hbridge_cascode.toml", "drivers"),
                                         ("tests/cases/area/cascode_fit_decap.toml", "decoupling")])
def test_cascode_leg_follows_the_widest_column(case, wider):
    design = sizing.load(ROOT / case)
    found = area.terms(design, 0.78, 0.36)
    decap_count = sizing.fingers(design.cascode.decap_wp_um / 2, design.finger_max_um)[0]
    decap_row = 2.0 + 0.3 + decap_count * 2.38 + 0.62 - found["strap_um"]
    print(f"{case}: leg {found['leg_um']:.2f} um, decoupling row {decap_row:.2f} um")
    if wider == "decoupling":
        assert found["leg_um"] == pytest.approx(decap_row)
    else:
        assert found["leg_um"] > decap_row + 5


def test_fit_refuses_mixed_styles_and_an_empty_set(tmp_path):
    with pytest.raises(area.AreaError, match="the fitted sizings must share one leg style"):
        area.fit([ROOT / "design" / "hbridge.toml", CASCODE], tmp_path)
    with pytest.raises(area.AreaError, match="no sizings to fit the area formula on"):
        area.fit([], tmp_path)


def test_area_tables_are_written_for_every_style_together(tmp_path):
    with pytest.raises(area.AreaError, match="the cascode leg has no fit"):
        area.write(tmp_path / "parasitics.toml", {"single": area.load()}, "test fit")


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no such calibration file"):
        area.load(tmp_path / "parasitics.toml")


def test_refused_layout_fails(tmp_path):
    # far more switch current than the plates and finger stripes can carry
    text, made = re.subn(r"(?m)^nmos_switch_device_ma = .*$", "nmos_switch_device_ma = {rms = 5000, peak = 5000}",
                         (ROOT / "design" / "hbridge_hand.toml").read_text())
    assert made == 1
    path = tmp_path / "over.toml"
    path.write_text(text)
    with pytest.raises(area.AreaError, match="the layout generator refused") as caught:
        area.draw(path, tmp_path / "over.gds")
    print(f"refusal: {caught.value}")

    # a refusal of the generator's own, not a crash or a table it can't read
    assert re.search(r"\(exit 1\): (error|hbridge): ", str(caught.value))
    assert "[layout]" not in str(caught.value)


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
    found = area.terms(sizing.load(ROOT / "design" / "hbridge_hand.toml"), 0.78, 0.36)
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


def test_variants_take_the_design_currents_scaled_to_their_widths(tmp_path):
    # a copy of one variant with a wrong [layout] table is written again from design/hbridge.toml
    variant = ROOT / "tests" / "cases" / "area" / "fit_wide.toml"
    copy = tmp_path / variant.name
    copy.write_text(re.sub(r"(?m)^vdd_switch_ma = .*$", "vdd_switch_ma = {rms = 1.0, peak = 2.0}", variant.read_text()))
    written = area.rescale_variants(tmp_path)
    print(f"wrote {[path.name for path in written]}")
    assert written == [copy]
    assert copy.read_text() == variant.read_text()


def test_variants_without_a_base_table_fail(tmp_path):
    base = tmp_path / "hbridge.toml"
    base.write_text((ROOT / "design" / "hbridge.toml").read_text().split("\n[layout]\n")[0] + "\n")
    folder = tmp_path / "variants"
    folder.mkdir()
    (folder / "fit_wide.toml").write_text((ROOT / "tests" / "cases" / "area" / "fit_wide.toml").read_text())
    with pytest.raises(area.AreaError, match="no \\[layout\\] table to scale to fit_wide.toml"):
        area.rescale_variants(folder, {"single": base, "cascode": base})
