"""Search space tests."""

import math
import re
import tomllib
from pathlib import Path

import optuna
import pytest

from rimdrive import netlist, sizing, space

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPACE = ROOT / "design" / "space.toml"
DESIGN = ROOT / "design" / "hbridge.toml"
# the hand cut, whose ratios and widths the cases below are written for
HAND = ROOT / "design" / "hbridge_hand.toml"


def write_sizing(tmp_path, loaded, params, run="test trial"):
    path = tmp_path / "trial.toml"
    path.write_text(loaded.sizing_text(params, run))
    return path


def subcircuit(text):
    return text[text.index(".subckt"):]


def edited(tmp_path, pattern, replacement, count=1):
    text, made = re.subn(pattern, replacement, SPACE.read_text(), count=count, flags=re.M)
    assert made, f"no match for {pattern!r} in design/space.toml"
    path = tmp_path / "space.toml"
    path.write_text(text)
    return path


def test_hand_sizing_round_trips(tmp_path):
    loaded = space.load(SPACE, DESIGN)
    params = loaded.baseline()
    print(f"baseline: {params}")
    trial = sizing.load(write_sizing(tmp_path, loaded, params))
    hand = sizing.load(DESIGN)
    assert trial.devices() == hand.devices()
    assert trial.run == "test trial"
    assert subcircuit(netlist.text(trial)) == subcircuit(netlist.text(hand))


def test_device_and_layout_tables_are_copied(tmp_path):
    loaded = space.load(SPACE, DESIGN)
    trial = tomllib.loads(loaded.sizing_text(loaded.baseline(), "copy"))
    hand = tomllib.loads(DESIGN.read_text())
    print(f"layout keys: {sorted(trial['layout'])}")
    assert trial["layout"] == hand["layout"]
    assert trial["device"] == hand["device"]
    assert "# Peak currents that size the layout's metal and vias, in mA" in loaded.sizing_text(loaded.baseline(), "x")


def test_five_stages_give_five_ratios(tmp_path):
    loaded = space.load(SPACE, HAND)
    params = loaded.baseline()
    params.update({"chains.stages": 5, "chains.pull_up.ratio4": 3.0, "chains.pull_up.ratio5": 1.25,
                   "chains.pull_down.ratio4": 0.5, "chains.pull_down.ratio5": 3.75})
    trial = sizing.load(write_sizing(tmp_path, loaded, params))
    print(f"pull-up {trial.pull_up.ratios}, pull-down {trial.pull_down.ratios}")
    assert trial.stages == 5
    assert trial.pull_up.ratios == (4.0, 2.0, 1.5, 3.0, 1.25)
    assert trial.pull_down.ratios == (1.0, 1.5, 2.5, 0.5, 3.75)
    assert len(trial.devices()) == 2 * (2 * 2 * 5 + 2)


def test_three_stage_trial_ignores_ratio4_and_ratio5():
    loaded = space.load(SPACE, DESIGN)
    params = loaded.baseline()
    changed = dict(params, **{"chains.pull_up.ratio4": 4.0, "chains.pull_down.ratio5": 0.75})
    assert loaded.sizing_text(params, "same") == loaded.sizing_text(changed, "same")


def test_sampled_floats_are_written_on_their_grid(tmp_path):
    loaded = space.load(SPACE, HAND)
    params = dict(loaded.baseline(), **{"switch.wn_um": 400.0 + 3 * 20.000000000000004,
                                       "chains.pull_up.ratio3": 0.1 + 0.65 + 0.25})
    text = loaded.sizing_text(params, "grid")
    print(re.findall(r"(?m)^(wn_um = .*|ratios = .*)$", text))
    assert "wn_um = 460.0" in text
    assert "ratios = [4.0, 2.0, 1.0]" in text


def test_distributions_hold_the_baseline():
    loaded = space.load(SPACE, DESIGN)
    found = loaded.distributions()
    assert list(found) == loaded.names()
    assert list(found)[:4] == ["switch.wn_um", "switch.wp_um", "chains.stages", "chains.first_wn_um"]
    assert found["chains.stages"] == optuna.distributions.CategoricalDistribution((3, 5))
    assert found["switch.wn_um"].step == 20.0
    for name, value in loaded.baseline().items():
        distribution = found[name]
        assert distribution._contains(distribution.to_internal_repr(value)), name


def test_trial_parameters_are_checked():
    loaded = space.load(SPACE, DESIGN)
    params = loaded.baseline()
    with pytest.raises(space.SpaceError, match="off the step"):
        loaded.sizing_text(dict(params, **{"switch.wn_um": 410.0}), "x")
    with pytest.raises(space.SpaceError, match="outside"):
        loaded.sizing_text(dict(params, **{"switch.wn_um": 620.0}), "x")
    with pytest.raises(space.SpaceError, match="not among the choices"):
        loaded.sizing_text(dict(params, **{"chains.stages": 7}), "x")
    with pytest.raises(space.SpaceError, match="missing"):
        loaded.sizing_text({key: value for key, value in params.items() if key != "switch.wp_um"}, "x")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^\[parameter."switch.wn_um"\]', '[parameter."switch.wx_um"]', "switch.wx_um sets a key that"),
    (r"^high = 600.0", "high = 400.0", "low 400 not below high 400"),
    (r"^high = 600.0", "high = 380.0", "low 400 not below high 380"),
    (r"^step = 20.0", "step = 70.0", "does not divide"),
    (r"^choices = \[3, 5\]", "choices = [3, 4]", "stage choice 4"),
    (r"^choices = \[3, 5\]", "choices = [-1, 3]", "stage choice -1"),
    (r"^\[margin.area\]", "[margin.area_total]", "margin.area_total names a row that"),
    (r"^\[margin.vds_peak\]", "[margin.acpr]", "stretch row"),
    (r'^reason = """The overshoot', 'note = """The overshoot', "margin.vds_peak has no reason"),
    (r"^value = 0.5$", "value = -0.5", "must not loosen"),
    (r'^\[parameter."chains.pull_down.ratio5"\]\nlow = 0.75\nhigh = 4.0\nstep = 0.25\n', "",
     "no range for chains.pull_down.ratio5"),
])
def test_space_refusals(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, pattern, replacement)
    print(f"refusal: {message}")
    with pytest.raises(space.SpaceError, match=re.escape(message)) as caught:
        space.load(path, DESIGN)
    assert str(path) in str(caught.value)


def test_binding_row_without_margin_is_refused(tmp_path):
    path = edited(tmp_path, r'^\[margin.eta_total\]\nvalue = 4.0\nreason = """(.|\n)*?"""\n', "")
    with pytest.raises(space.SpaceError, match="binding row eta_total .* has no margin.eta_total"):
        space.load(path, DESIGN)


@pytest.mark.parametrize("space_path, sizing_path, message", [
    (CASES / "space_missing.toml", DESIGN, "space_missing.toml: no such search space file"),
    (CASES / "space_garbled.toml", DESIGN, "space_garbled.toml: not a readable TOML file"),
    (SPACE, CASES / "sizing_missing.toml", "no such sizing file"),
    (SPACE, CASES / "sizing_garbled.toml", "not a readable TOML file"),
])
def test_missing_or_garbled_files_are_refused(space_path, sizing_path, message):
    print(f"refusal: {space_path.name} with {sizing_path.name}")
    with pytest.raises(space.SpaceError, match=re.escape(message)):
        space.load(space_path, sizing_path)


def test_missing_limits_file_is_refused():
    with pytest.raises(space.SpaceError, match="no such limits file"):
        space.load(SPACE, DESIGN, CASES / "limits_missing.toml")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^\[parameter."switch.wn_um"\]\nlow = 400.0', '[parameter."switch.wn_um"]\nlow = 420.0',
     "wn_um = 400 lies outside"),
    (r'^\[parameter."switch.wp_um"\]\nlow = 600.0\nhigh = 1200.0\nstep = 50.0',
     '[parameter."switch.wp_um"]\nlow = 600.0\nhigh = 1500.0\nstep = 300.0', "wp_um = 1000 lies outside"),
    (r"^choices = \[3, 5\]", "choices = [5]", "3 stages is not among the choices"),
])
def test_baseline_outside_the_space_is_refused(tmp_path, pattern, replacement, message):
    loaded = space.load(edited(tmp_path, pattern, replacement), HAND)
    with pytest.raises(space.SpaceError, match=message):
        loaded.baseline()


def test_margin_moves_a_min_row_up_and_a_max_row_down():
    loaded = space.load(SPACE, DESIGN)
    pout, t_switch = loaded.row("pout"), loaded.row("t_switch")
    print(f"pout {pout.bound} {pout.limit} -> {pout.target}, t_switch {t_switch.bound} {t_switch.limit} -> "
          f"{t_switch.target}")
    assert (pout.bound, pout.limit, pout.target) == ("min", 12.0, 12.5)
    assert (t_switch.bound, t_switch.limit, t_switch.target) == ("max", 80.0, 70.0)
    assert loaded.limit_with_margin("pout") == 12.5
    assert pout.meets(12.5) and not pout.meets(12.49)
    assert t_switch.meets(70.0) and not t_switch.meets(70.01)
    assert loaded.margins["t_switch"][0] == 10.0
    assert "Wire resistance" in loaded.margins["t_switch"][1]


def test_every_binding_row_has_a_margin_and_stretch_rows_are_left_out():
    loaded = space.load(SPACE, DESIGN)
    with open(ROOT / "signoff" / "hbridge.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    binding = [spec["name"] for spec in specs if not spec.get("stretch")]
    assert [row.name for row in loaded.rows] == binding
    assert loaded.skipped == ("acpr",)
    with pytest.raises(space.SpaceError, match="no binding row acpr"):
        loaded.row("acpr")


def test_stream_corners_come_from_the_space_file(tmp_path):
    assert space.stream_corners(SPACE) == ("ss_hot", "ff_cold", "sf", "fs")
    path = edited(tmp_path, r"^stream_corners = .*$", "stream_corners = []")
    assert space.stream_corners(path) == ()


@pytest.mark.parametrize("replacement, message", [
    ("", "[study] needs stream_corners"),
    ('stream_corners = "ss_hot"', "[study] needs stream_corners"),
    ('stream_corners = ["ss_hot", 3]', "[study] needs stream_corners"),
    ('stream_corners = ["ss_hot", "sf", "ss_hot"]', "names a corner twice"),
])
def test_bad_stream_corners_are_refused(tmp_path, replacement, message):
    path = edited(tmp_path, r"^stream_corners = .*$", replacement)
    with pytest.raises(space.SpaceError, match=re.escape(message)):
        space.stream_corners(path)


# cascode style

CASCODE = ROOT / "design" / "hbridge_cascode.toml"


def test_cascode_hand_cut_round_trips(tmp_path):
    loaded = space.load(SPACE, CASCODE)
    params = loaded.baseline()
    print({name: value for name, value in params.items() if name.startswith("cascode")})
    assert loaded.style == "cascode" and loaded.names()[-5:] == list(space.CASCODE)
    trial = sizing.load(write_sizing(tmp_path, loaded, params))
    hand = sizing.load(CASCODE)
    assert trial.cascode == hand.cascode and trial.devices() == hand.devices()
    assert subcircuit(netlist.text(trial)) == subcircuit(netlist.text(hand))


def test_cascode_widths_follow_their_ratios(tmp_path):
    loaded = space.load(SPACE, CASCODE)
    params = dict(loaded.baseline(), **{"switch.wn_um": 650.0, "cascode.wn_ratio": 1.3, "cascode.wp_ratio": 0.7,
                                        "cascode.vbn": 1.07, "cascode.decap_um": 1750.0})
    trial = sizing.load(write_sizing(tmp_path, loaded, params))
    assert (trial.wn_um, trial.cascode.wn_um, trial.cascode.wp_um) == (650.0, 845.0, 1400.0)
    assert trial.cascode.vbn == 1.07 and trial.cascode.decap_wp_um == trial.cascode.decap_wn_um == 1750.0


def test_single_style_has_no_cascode_parameters():
    loaded = space.load(SPACE, DESIGN)
    assert loaded.style == "single" and not any(name.startswith("cascode") for name in loaded.names())
    assert loaded.ranges["switch.wn_um"].high == 600.0
    assert space.load(SPACE, CASCODE).ranges["switch.wn_um"].high == 1200.0


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^\[style.cascode.parameter."cascode.vbn"\]\nlow = 0.8\nhigh = 1.07\nstep = 0.01\n', "",
     "no range for cascode.vbn"),
    (r'^\[style.cascode.parameter."cascode.vbp"\]\nlow = 0.1\nhigh = 0.4\nstep = 0.01\n', "",
     "no range for cascode.vbp"),
    (r'^\[style.cascode.parameter."cascode.vbn"\]\nlow = 0.8\nhigh = 1.07',
     '[style.cascode.parameter."cascode.vbn"]\nlow = 0.8\nhigh = 1.08',
     "the range of cascode.vbn, 0.8 V to 1.08 V, reaches the supply of corner ss_hot"),
    (r'^\[style.cascode.parameter."cascode.vbp"\]\nlow = 0.1',
     '[style.cascode.parameter."cascode.vbp"]\nlow = 0.0', "parameter cascode.vbp has low 0"),
    (r'^\[style.cascode.parameter."cascode.vbp"\]', '[parameter."cascode.vbp"]',
     "parameter cascode.vbp belongs under [style.cascode.parameter]"),
    (r'^\[style.cascode.parameter."cascode.decap_um"\]', '[style.folded.parameter."cascode.decap_um"]',
     "[style.folded] names a style rimdrive does not know"),
])
def test_cascode_space_refusals(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, pattern, replacement)
    print(f"refusal: {message}")
    with pytest.raises(space.SpaceError, match=re.escape(message)):
        space.load(path, CASCODE)


def test_bias_range_just_inside_the_lowest_supply_is_taken(tmp_path):
    path = edited(tmp_path, r'^\[style.cascode.parameter."cascode.vbn"\]\nlow = 0.8\nhigh = 1.07\nstep = 0.01',
                  '[style.cascode.parameter."cascode.vbn"]\nlow = 0.8\nhigh = 1.079\nstep = 0.001')
    assert space.load(path, CASCODE).ranges["cascode.vbn"].high == 1.079


def test_cascode_with_two_decoupling_widths_is_refused(tmp_path):
    text = CASCODE.read_text().replace("decap_wn_um = 1000.0", "decap_wn_um = 750.0")
    design = tmp_path / "cascode.toml"
    design.write_text(text)
    with pytest.raises(space.SpaceError, match="one decoupling width for both bias nets"):
        space.load(SPACE, design).baseline()


def layout_table(path):
    return tomllib.loads(Path(path).read_text())["layout"]


def test_cascode_trial_scales_its_design_currents(tmp_path):
    loaded = space.load(SPACE, CASCODE)
    hand = layout_table(CASCODE)
    assert layout_table(write_sizing(tmp_path, loaded, loaded.baseline())) == hand
    # switches 500 um and 1500 um, cascodes at 1.6 and 0.6 of them, decoupling 1250 um: every factor differs
    params = dict(loaded.baseline(), **{"switch.wn_um": 500.0, "switch.wp_um": 1500.0, "cascode.wn_ratio": 1.6,
                                        "cascode.wp_ratio": 0.6, "cascode.decap_um": 1250.0})
    scaled = layout_table(write_sizing(tmp_path, loaded, params))
    p_side, n_side = (1500 + 900) / 4000, (500 + 800) / 1600
    by_hand = {"vdd_switch_ma": 330 * p_side, "pmos_switch_device_ma": 290 * p_side, "well_ma": 20 * 1500 / 2000,
               "vss_switch_ma": 190 * n_side, "nmos_switch_device_ma": 170 * n_side,
               "substrate_ma": 12 * 500 / 800, "cascode_well_ma": 32 * 900 / 2000, "vbp_ma": 125 * 900 / 2000,
               "isolated_well_ma": 16 * 800 / 800, "vbn_ma": 80 * 800 / 800, "decap_p_ma": 32 * 1.25,
               "decap_n_ma": 60 * 1.25}
    assert {key: scaled[key] for key in by_hand} == {key: math.ceil(value - 1e-9) for key, value in by_hand.items()}
    assert scaled["vdd_switch_ma"] == 198 and scaled["vss_switch_ma"] == 155
    assert scaled["nmos_ma_per_um"] == hand["nmos_ma_per_um"] and scaled["pmos_ma_per_um"] == hand["pmos_ma_per_um"]


def test_single_trial_keeps_its_design_currents(tmp_path):
    loaded = space.load(SPACE, DESIGN)
    params = dict(loaded.baseline(), **{"switch.wn_um": 600.0, "switch.wp_um": 600.0})
    assert layout_table(write_sizing(tmp_path, loaded, params)) == layout_table(DESIGN)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^vbn_ma = 80\n", "", "the [layout] table lacks vbn_ma, which a cascode trial scales"),
    (r"^decap_p_ma = 32$", 'decap_p_ma = "many"', 'layout.decap_p_ma = "many" is not a positive number of mA'),
    (r"^decap_n_ma = 60$", "decap_n_ma = 0", "layout.decap_n_ma = 0 is not a positive number of mA"),
    (r"^vbp_ma = 125$", "vbp_ma = nan", "layout.vbp_ma = nan is not a positive number of mA"),
])
def test_cascode_layout_table_faults_are_refused(tmp_path, pattern, replacement, message):
    text, made = re.subn(pattern, replacement, CASCODE.read_text(), flags=re.M)
    assert made
    base = tmp_path / "hand.toml"
    base.write_text(text)
    loaded = space.load(SPACE, base)
    with pytest.raises(space.SpaceError, match=re.escape(message)):
        loaded.sizing_text(loaded.baseline(), "test trial")


def test_cascode_layout_current_keeps_its_trailing_comment(tmp_path):
    base = tmp_path / "hand.toml"
    base.write_text(CASCODE.read_text().replace("vbn_ma = 80\n", "vbn_ma = 80  # per leg\n"))
    loaded = space.load(SPACE, base)
    params = dict(loaded.baseline(), **{"cascode.wn_ratio": 0.5})
    text = loaded.sizing_text(params, "test trial")
    assert "vbn_ma = 40  # per leg\n" in text
    assert tomllib.loads(text)["layout"]["vbn_ma"] == 40
