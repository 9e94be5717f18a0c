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
    text = loaded.sizing_text(loaded.baseline(), "copy")
    trial = tomllib.loads(text)
    hand = tomllib.loads(DESIGN.read_text())
    print(f"layout keys: {sorted(trial['layout'])}")
    assert trial["layout"] == hand["layout"]
    assert trial["device"] == hand["device"]
    assert "# Design currents of design/hbridge.toml scaled to this sizing's widths by rimdrive.space." in text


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


# design currents

def layout_table(path):
    return tomllib.loads(Path(path).read_text())["layout"]


def figures(entry):
    return entry["rms"], entry["peak"]


def with_layout(tmp_path, source, pattern, replacement):
    """A copy of a sizing file with one edit inside its [layout] table."""
    text = source.read_text()
    head, table = text.split("\n[layout]\n")
    table, made = re.subn(pattern, replacement, table, flags=re.M)
    assert made, f"no match for {pattern!r} in the [layout] table of {source.name}"
    path = tmp_path / "hand.toml"
    path.write_text(head + "\n[layout]\n" + table)
    return path


def last_stage(first_um, load_um, stages=3):
    """Width of a tapered chain's last stage, the first stage's times the taper to the power stages - 1."""
    return first_um * (load_um / first_um) ** ((stages - 1) / stages)


def test_cascode_trial_scales_each_current_by_its_widths(tmp_path):
    loaded = space.load(SPACE, CASCODE)
    hand = layout_table(CASCODE)
    assert layout_table(write_sizing(tmp_path, loaded, loaded.baseline())) == hand

    # switches 500 um and 1500 um, cascodes at 1.6 and 0.6 of them, decoupling 1250 um: every factor differs
    params = dict(loaded.baseline(), **{"switch.wn_um": 500.0, "switch.wp_um": 1500.0, "cascode.wn_ratio": 1.6,
                                        "cascode.wp_ratio": 0.6, "cascode.decap_um": 1250.0})
    scaled = layout_table(write_sizing(tmp_path, loaded, params))
    p_side, n_side = (1500 + 900) / 4000, (500 + 800) / 1600
    scales = {"vdd_switch_ma": p_side, "pmos_switch_device_ma": p_side, "vss_switch_ma": n_side,
              "nmos_switch_device_ma": n_side, "gate_p_ma": 1500 / 2000, "gate_n_ma": 500 / 800,
              "vddd_ma": 2000 / 2800, "vss_ma": 2000 / 2800, "well_ma": 1500 / 2000, "substrate_ma": 500 / 800,
              "cascode_well_ma": 900 / 2000, "vbp_ma": 900 / 2000, "isolated_well_ma": 800 / 800,
              "vbn_ma": 800 / 800, "decap_p_ma": 900 / 2000, "decap_n_ma": 800 / 800}
    assert set(scales) == set(space.CHARGE_WIDTHS)

    # first stages of 30 um x (1 + 5) and 30 um x (1 + 1) taper onto the switches in 3 stages
    up = last_stage(180, 1500) / last_stage(180, 2000)
    down = last_stage(60, 500) / last_stage(60, 800)
    both = (last_stage(180, 1500) + last_stage(60, 500)) / (last_stage(180, 2000) + last_stage(60, 800))
    peaks = {"gate_p_ma": up, "well_ma": up, "cascode_well_ma": up, "gate_n_ma": down, "substrate_ma": down,
             "vddd_ma": both, "vss_ma": both}
    assert set(peaks) == set(space.PEAK_WIDTHS)
    for key, scale in scales.items():
        peak_scale = peaks.get(key, scale)
        scale = math.sqrt(scale * peak_scale) if key in peaks else scale
        expected = space.scaled_current(key, figures(hand[key]), figures(hand["load_ma"]), scale, peak_scale)
        print(f"{key}: {figures(hand[key])} x {scale:.3f}, peak x {peak_scale:.3f} -> {figures(scaled[key])}")
        assert figures(scaled[key]) == tuple(space.round_current(value) for value in expected), key
    for key in ("load_ma", "output_ma", "nmos_ma_per_um", "pmos_ma_per_um", "run"):
        assert scaled[key] == hand[key], key


def test_single_trial_scales_its_design_currents(tmp_path):
    loaded = space.load(SPACE, DESIGN)
    hand = layout_table(DESIGN)
    params = dict(loaded.baseline(), **{"switch.wn_um": 600.0, "switch.wp_um": 600.0})
    scaled = layout_table(write_sizing(tmp_path, loaded, params))
    assert sorted(scaled) == sorted(hand)
    scales = {"vdd_switch_ma": 600 / 850, "pmos_switch_device_ma": 600 / 850, "gate_p_ma": 600 / 850,
              "well_ma": 600 / 850, "vss_switch_ma": 600 / 460, "nmos_switch_device_ma": 600 / 460,
              "gate_n_ma": 600 / 460, "substrate_ma": 600 / 460, "vddd_ma": 1200 / 1310, "vss_ma": 1200 / 1310}

    # first stages of 23 um x (1 + 3) and 23 um x (1 + 1.25)
    up = last_stage(92, 600) / last_stage(92, 850)
    down = last_stage(51.75, 600) / last_stage(51.75, 460)
    both = (last_stage(92, 600) + last_stage(51.75, 600)) / (last_stage(92, 850) + last_stage(51.75, 460))
    peaks = {"gate_p_ma": up, "well_ma": up, "gate_n_ma": down, "substrate_ma": down, "vddd_ma": both,
             "vss_ma": both}
    for key, scale in scales.items():
        rms_scale = math.sqrt(scale * peaks[key]) if key in peaks else scale
        expected = space.scaled_current(key, figures(hand[key]), figures(hand["load_ma"]), rms_scale,
                                        peaks.get(key, scale))
        assert figures(scaled[key]) == tuple(space.round_current(value) for value in expected), key
    assert scaled["output_ma"] == hand["output_ma"] and scaled["load_ma"] == hand["load_ma"]


def test_load_only_entry_does_not_move_with_width():
    load = (40.0, 60.0)
    for scale in (0.5, 2.0):
        rms, peak = space.scaled_current("vdd_switch_ma", (40.0 / math.sqrt(2), 60.0), load, scale)
        print(f"load only, widths x{scale}: {rms:.3f} mA RMS, {peak:.3f} mA peak")
        assert rms == pytest.approx(40.0 / math.sqrt(2), rel=1e-12) and peak == 60.0

    currents = {"load_ma": load, "output_ma": (45.0, 66.0), "nmos_ma_per_um": (0.2, 0.78)}
    assert space.scaled_currents(currents, {"wn": 400.0}, {"wn": 800.0}) == currents


def test_charge_only_entry_scales_linearly():
    for key in ("gate_p_ma", "vbn_ma", "decap_p_ma", "vddd_ma"):
        assert space.scaled_current(key, (30.0, 120.0), (40.0, 60.0), 1.5) == (45.0, 180.0)
        assert space.scaled_current(key, (30.0, 120.0), (40.0, 60.0), 0.5) == (15.0, 60.0)


def test_load_part_holds_the_rms_where_the_widths_double():
    # load part 40 / sqrt(2) = 28.28 mA RMS and 60 mA peak; charge part sqrt(50^2 - 800) = 41.23 mA RMS, 40 mA peak
    rms, peak = space.scaled_current("vss_switch_ma", (50.0, 100.0), (40.0, 60.0), 2.0)
    print(f"widths doubled: {rms:.3f} mA RMS, {peak:.3f} mA peak")
    assert rms == pytest.approx(math.sqrt(800 + 4 * 1700), rel=1e-12) and rms == pytest.approx(87.178, abs=1e-3)
    assert peak == pytest.approx(140.0, rel=1e-12)
    assert space.scaled_current("vss_switch_ma", (50.0, 100.0), (40.0, 60.0), 0.5) == pytest.approx((35.0, 80.0))

    # proportional scaling would have given 100 mA RMS, which overstates it by 15%
    base = {"load_ma": (40.0, 60.0), "vss_switch_ma": (50.0, 100.0)}
    assert space.scaled_currents(base, {"n_side": 800.0}, {"n_side": 1600.0})["vss_switch_ma"] == (87.5, 140.0)


def test_gate_peaks_follow_the_last_chain_stage():
    # First stages of 30 um x (1 + 5) = 180 um and 30 um x (1 + 1) = 60 um. Switches 8 times and 27 times the
    # first stage taper by 2 and 3 in 3 stages, so the last stages are 4 and 9 times it: switch widths x3.375,
    # last stages x2.25. A spike train's RMS follows the square root of its charge times its peak, so the RMS
    # moves by sqrt(3.375 x 2.25) = 2.7557.
    up, down = (5.0, 2.0, 1.5), (1.0, 1.5, 2.5)
    base = space.charge_widths(480.0, 1440.0, 30.0, up, down)
    trial = space.charge_widths(1620.0, 4860.0, 30.0, up, down)
    print({name: (base[name], trial[name]) for name in ("pull_up_last", "pull_down_last", "last_stages")})
    assert (base["pull_up_last"], base["pull_down_last"]) == pytest.approx((720.0, 240.0), rel=1e-12)
    assert (trial["pull_up_last"], trial["pull_down_last"]) == pytest.approx((1620.0, 540.0), rel=1e-12)
    assert trial["last_stages"] == pytest.approx(2160.0, rel=1e-12)

    currents = {"load_ma": (40.0, 60.0), "gate_p_ma": (20.0, 100.0), "gate_n_ma": (10.0, 50.0),
                "vddd_ma": (30.0, 200.0), "well_ma": (2.0, 16.0)}
    scaled = space.scaled_currents(currents, base, trial)
    print(scaled)
    assert scaled["gate_p_ma"] == (55.5, 225.0)
    assert scaled["gate_n_ma"] == (28.0, 112.5)
    assert scaled["vddd_ma"] == (83.0, 450.0)
    assert scaled["well_ma"] == (6.0, 36.0)

    # a single stage is its own last stage, whatever the switch it drives, and the RMS moves by sqrt(3.375)
    single = space.scaled_currents(currents, space.charge_widths(480.0, 1440.0, 30.0, (5.0,), (1.0,)),
                                   space.charge_widths(1620.0, 4860.0, 30.0, (5.0,), (1.0,)))
    assert single["gate_p_ma"] == (37.0, 100.0) and single["gate_n_ma"] == (18.5, 50.0)


def test_decoupling_follows_the_cascodes_and_not_its_own_width():
    hand = sizing.load(CASCODE)
    wider = sizing.Cascode(1200.0, 1000.0, hand.cascode.vbp, hand.cascode.vbn, 4000.0, 250.0,
                           hand.cascode.decap_l_um)
    trial = space.charge_widths(hand.wn_um, hand.wp_um, hand.first_wn_um, hand.pull_up.ratios,
                                hand.pull_down.ratios, wider)
    currents = {"load_ma": (40.0, 60.0), "decap_p_ma": (10.0, 100.0), "decap_n_ma": (8.0, 70.0)}
    scaled = space.scaled_currents(currents, space.sizing_widths(hand), trial)
    print(scaled)
    assert scaled["decap_p_ma"] == (5.0, 50.0) and scaled["decap_n_ma"] == (12.0, 105.0)


def test_widths_without_the_last_stages_are_refused():
    widths = {"wp": 1000.0, "gates": 1400.0}
    with pytest.raises(space.SpaceError, match="layout.gate_p_ma scales with the pull_up_last width, which"):
        space.scaled_currents({"load_ma": (40.0, 60.0), "gate_p_ma": (20.0, 100.0)}, widths, widths)


@pytest.mark.parametrize("figures_ma, scaled_ma", [
    # RMS below and above the side's load part of 28.28 mA
    ((25.0, 100.0), (28.284, 140.0)),
    ((30.0, 100.0), (34.641, 140.0)),
    # peak below and above the load peak of 60 mA
    ((30.0, 50.0), (34.641, 60.0)),
    ((30.0, 70.0), (34.641, 80.0)),
    # scaled RMS above and below the scaled peak, which never falls under it
    ((50.0, 60.0), (87.178, 87.178)),
    ((50.0, 100.0), (87.178, 140.0)),
])
def test_parts_that_fall_below_zero_are_held_at_zero(figures_ma, scaled_ma):
    found = space.scaled_current("pmos_switch_device_ma", figures_ma, (40.0, 60.0), 2.0)
    print(f"{figures_ma} -> {found[0]:.3f}, {found[1]:.3f}")
    assert found == pytest.approx(scaled_ma, abs=1e-3)


@pytest.mark.parametrize("value, rounded", [(100.0, 100.0), (100.000001, 100.5), (100.5, 100.5), (100.51, 101.0)])
def test_currents_are_rounded_up_to_half_a_milliamp(value, rounded):
    assert space.round_current(value) == rounded


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^vbn_ma = .*\n", "", "the [layout] table lacks vbn_ma"),
    (r"^load_ma = .*\n", "", "the [layout] table lacks load_ma"),
    (r"^vdd_switch_ma = .*$", "vdd_switch_ma = 330", "layout.vdd_switch_ma = 330 is a plain figure"),
    (r"^decap_n_ma = .*$", "decap_n_ma = {rms = 0, peak = 60}",
     "layout.decap_n_ma.rms must be a positive number, got 0"),
    (r"^decap_n_ma = .*$", "decap_n_ma = {rms = 60, peak = -60}",
     "layout.decap_n_ma.peak must be a positive number, got -60"),
    (r"^decap_p_ma = .*$", 'decap_p_ma = {rms = "many", peak = 32}',
     "layout.decap_p_ma.rms must be a positive number, got 'many'"),
    (r"^vbp_ma = .*$", "vbp_ma = {rms = nan, peak = 125}", "layout.vbp_ma.rms must be a positive number, got nan"),
    (r"^vbp_ma = .*$", "vbp_ma = {peak = 125}", "layout.vbp_ma.rms must be a positive number, got None"),
    (r"^vbp_ma = .*$", "vbp_ma = {rms = 125.5, peak = 125}",
     "layout.vbp_ma has an RMS of 125.5 above its peak of 125"),
    (r"^vbp_ma = .*$", "vbp_ma = {rms = 25, peak = 125, average = 5}",
     "layout.vbp_ma holds average, and a design current holds rms and peak only"),
    (r"^vbp_ma = .*$", "vbp_ma = {rms = 25, peak = 125}\nvbq_ma = {rms = 25, peak = 125}",
     "layout.vbq_ma is no design current of a cascode leg"),
    (r"^run = .*\n", "", "the [layout] table has no run that measured its currents"),
    (r"^vbn_ma = .*$", "vbn_ma.rms = 80\nvbn_ma.peak = 80", "layout.vbn_ma must be written on one line"),
])
def test_cascode_layout_table_faults_are_refused(tmp_path, pattern, replacement, message):
    base = with_layout(tmp_path, CASCODE, pattern, replacement)
    loaded = space.load(SPACE, base)
    print(f"refusal: {message}")
    with pytest.raises(space.SpaceError, match=re.escape(message)) as caught:
        loaded.sizing_text(loaded.baseline(), "test trial")
    assert str(base) in str(caught.value)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^gate_n_ma = .*$", "gate_n_ma = 130", "layout.gate_n_ma = 130 is a plain figure"),
    (r"^well_ma = .*$", "well_ma = {rms = 20, peak = 20}\nvbp_ma = {rms = 20, peak = 20}",
     "layout.vbp_ma is no design current of a single leg"),
])
def test_single_layout_table_faults_are_refused(tmp_path, pattern, replacement, message):
    loaded = space.load(SPACE, with_layout(tmp_path, DESIGN, pattern, replacement))
    with pytest.raises(space.SpaceError, match=re.escape(message)):
        loaded.sizing_text(loaded.baseline(), "test trial")


def test_sizing_without_a_layout_table_is_refused(tmp_path):
    base = tmp_path / "hand.toml"
    base.write_text(DESIGN.read_text().split("\n[layout]\n")[0])
    loaded = space.load(SPACE, base)
    with pytest.raises(space.SpaceError, match=re.escape("hand.toml: no [layout] table, whose design currents")):
        loaded.sizing_text(loaded.baseline(), "test trial")


def test_scaled_current_keeps_its_trailing_comment(tmp_path):
    base = with_layout(tmp_path, CASCODE, r"^vbn_ma = .*$", "vbn_ma = {rms = 12, peak = 80}  # per leg")
    loaded = space.load(SPACE, base)
    text = loaded.sizing_text(dict(loaded.baseline(), **{"cascode.wn_ratio": 0.5}), "test trial")
    assert "vbn_ma = {rms = 6.0, peak = 40.0}  # per leg\n" in text
    assert figures(tomllib.loads(text)["layout"]["vbn_ma"]) == (6.0, 40.0)
    assert re.search(r"(?m)^# Design currents of .* scaled to this sizing's widths by rimdrive.space.*\n.*\nrun = ",
                     text)


# probe runs of the cascode hand cut and of one sizing away from it, at ff_cold (rimdrive currents)

PROBE_HAND = CASES / "currents_cascode_hand_ff_cold.toml"
PROBE_AWAY = CASES / "currents_cascode_w1200_500_ff_cold.toml"


def largest(report):
    """The largest RMS and the largest peak of every key over the [[measure]] entries of a probe report."""
    measures = report.get("measure")
    assert isinstance(measures, list) and measures, "the probe report holds no [[measure]] entries"
    found = {}
    for measure in measures:
        for key, entry in measure["currents"].items():
            rms, peak = found.get(key, (0.0, 0.0))
            found[key] = (max(rms, entry["rms"]), max(peak, entry["peak"]))
    return found


def test_largest_takes_each_figure_over_the_entries_in_both_orders():
    first = {"currents": {"vdd_switch_ma": {"rms": 30.0, "peak": 90.0}}}
    second = {"currents": {"vdd_switch_ma": {"rms": 35.0, "peak": 80.0}, "vbp_ma": {"rms": 5.0, "peak": 40.0}}}
    assert largest({"measure": [first, second]}) == {"vdd_switch_ma": (35.0, 90.0), "vbp_ma": (5.0, 40.0)}
    assert largest({"measure": [second, first]}) == {"vdd_switch_ma": (35.0, 90.0), "vbp_ma": (5.0, 40.0)}


def probe(path):
    """The sizing a probe report measured and its largest figures."""
    assert path.exists(), f"no probe report {path.relative_to(ROOT)} (written by rimdrive currents)"
    report = tomllib.loads(path.read_text())
    return sizing.load(ROOT / report["design"]), largest(report)


# Keys whose scaled figure misses the second probe by more than 10%, scaled mA against probed mA. The side
# peaks add the whole load peak to the charge spike, which falls near a zero of the load current. The RMS of the
# driver supplies and of the n-well tie follows the switch widths and falls short. A train of charge spikes has
# an RMS of about the square root of its charge times its peak, and the peak follows the last chain stage, which
# shrinks by less than the switch.
PROBE_MISSES = {
    "vss_switch_ma": "peak 135 against 115 (+17.3%)",
    "nmos_switch_device_ma": "peak 135 against 115 (+17.3%)",
}


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=f"scaled {key} misses the probe by over 10%: "
                                                                   f"{PROBE_MISSES[key]}"))
    if key in PROBE_MISSES else key
    for key in space.LAYOUT_CURRENTS + space.CASCODE_LAYOUT_CURRENTS])
def test_scaling_meets_a_probe_away_from_the_hand_cut(key):
    (base, hand), (away_design, away) = probe(PROBE_HAND), probe(PROBE_AWAY)
    assert base.path == CASCODE
    assert "load_ma" in hand, f"{PROBE_HAND.name} has no load_ma"
    assert key in hand and key in away, f"{key} is missing from a probe report"
    if key in space.CHARGE_WIDTHS:
        scales = space.width_scales(key, space.sizing_widths(base), space.sizing_widths(away_design))
        scaled = space.scaled_current(key, hand[key], hand["load_ma"], *scales)
    else:
        scaled = hand[key]

    # Compare the unrounded scaling, because the 0.5 mA step only ever adds to a figure
    misses = []
    for part, start, estimate, measured in zip(("RMS", "peak"), hand[key], scaled, away[key]):
        error = estimate / measured - 1
        print(f"{key} {part}: hand cut {start:.4g}, scaled to {away_design.path.name} {estimate:.4g}, probed "
              f"{measured:.4g}, {100 * error:+.1f}%")
        if abs(error) > 0.10:
            misses.append(f"{part} {estimate:.4g} against {measured:.4g} ({100 * error:+.1f}%)")
    assert not misses, f"scaled {key} misses the probe by over 10%: {', '.join(misses)}"
