"""Characterisation benches, and the model against a second simulation"""

import math
from pathlib import Path

import pytest

from rimdrive import bench, characterise, model, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "hbridge.toml"
CASCODE = ROOT / "design" / "hbridge_cascode.toml"

# keys of a single leg's corner table, in the order they are written
SINGLE_KEYS = ("ron_n_ohm", "ron_p_ohm", "ron_n_slope_ohm", "ron_p_slope_ohm", "ron_leg_ohm", "cp_n_f", "cp_p_f",
               "cp_f", "cp_mid_f", "cgate_n_f_per_um", "cgate_p_f_per_um", "cdrain_n_f_per_um", "cdrain_p_f_per_um",
               "idsat_n_ua_per_um", "idsat_p_ua_per_um", "idsat_vdd_n_ua_per_um", "idsat_vdd_p_ua_per_um",
               "t_rise_ps", "t_fall_ps", "t_edge_ps", "tau_rad")

# swing of PSA and NSA in the periodic run of design/hbridge_cascode.toml at tt, rounded
TT_SWING = {"p": (0.378, 1.271), "n": (-0.025, 0.854)}

# SG13G2 Process Specification, section 2.1 and 2.2: IDSN013 and IDSP013 at
# Vgs = Vds = 1.2 V on W x L = 10 x 0.13 um, as (min, target, max) in uA/um
IDSAT_N = (380, 480, 600)
IDSAT_P = (170, 215, 270)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("switches")
    print("characterising the switches of design/hbridge.toml at tt")
    return characterise.switch_figures(sizing.load(DESIGN), bench.corner("tt"), run_dir)


# switches at tt

VDD_TT = bench.corner("tt")["vdd"]


def test_on_resistance_by_two_methods(typical):
    for kind in ("n", "p"):
        chord, slope = typical[f"ron_{kind}_ohm"], typical[f"ron_{kind}_slope_ohm"]
        print(f"{kind}mos switch: {chord:.4f} ohm at 50 mV, {slope:.4f} ohm from the sweep slope")
        assert slope == pytest.approx(chord, rel=0.05)


def test_saturation_current_against_the_process_specification(typical):
    for kind, (low, target, high) in (("n", IDSAT_N), ("p", IDSAT_P)):
        found = typical[f"idsat_{kind}_ua_per_um"]
        print(f"{kind}mos: {found:.1f} uA/um against the target {target} ({low} to {high})")
        assert low <= found <= high
        assert found == pytest.approx(target, rel=0.10)


def test_capacitances_are_plausible(typical):
    # the architecture's budget gives 0.54 fF/um of node and 1.45 fF/um of gate at tt
    design = sizing.load(DESIGN)
    per_um = typical["cp_f"] / (design.wn_um + design.wp_um)
    print(f"off-state node {per_um * 1e15:.3f} fF/um, gate {typical['cgate_n_f_per_um'] * 1e15:.3f} (n) "
          f"{typical['cgate_p_f_per_um'] * 1e15:.3f} (p) fF/um")
    assert 0.3e-15 < per_um < 0.8e-15
    assert 0.8e-15 < typical["cgate_n_f_per_um"] < 2e-15
    assert 0.8e-15 < typical["cgate_p_f_per_um"] < 2e-15


def test_capacitances_against_a_constant_current_charge(typical, tmp_path):
    # 1 mA from 10.5 ps (the middle of its 1 ps step) carries each node across the whole swing
    print("charging the off-state nodes and the gates with 1 mA")
    characterise.stage(tmp_path, CASES / "switch_charge.sp", sizing.load(DESIGN), bench.corner("tt"))
    bench.run_ngspice(tmp_path, "switch_charge.sp", env=bench.ngspice_environment())
    times = characterise.read_values(tmp_path / "switch_charge.txt")
    vdd = bench.corner("tt")["vdd"]
    design = sizing.load(DESIGN)
    pairs = (("t_nn", typical["cp_n_f"]), ("t_np", typical["cp_p_f"]),
             ("t_gn", typical["cgate_n_f_per_um"] * design.wn_um), ("t_gp", typical["cgate_p_f_per_um"] * design.wp_um))
    for name, by_ac in pairs:
        by_charge = 1e-3 * (times[name] - 10.5e-12) / vdd
        print(f"{name}: {by_charge * 1e12:.4f} pF by charge, {by_ac * 1e12:.4f} pF by admittance")
        assert by_ac == pytest.approx(by_charge, rel=0.05)


# cascode leg at tt

@pytest.fixture(scope="module")
def stacked(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("cascodes")
    design, entry = sizing.load(CASCODE), bench.corner("tt")
    print("characterising the switches, cascodes and stacks of design/hbridge_cascode.toml at tt")
    figures = characterise.switch_figures(design, entry, run_dir)
    figures.update(characterise.stack_figures(design, entry, run_dir / "cascode_dc", figures))
    figures.update(characterise.inner_figures(design, entry, run_dir / "cascode_ac", TT_SWING))
    return figures


def test_series_sum_against_the_stack(stacked):
    # In the stack each device has about half of the 50 mV across it and the
    # cascode's source sits a few mV off the rail, so the two differ slightly.
    for kind in ("n", "p"):
        series, direct = stacked[f"ron_stack_{kind}_ohm"], stacked[f"ron_stack_direct_{kind}_ohm"]
        print(f"{kind}mos stack: {series:.4f} ohm as switch {stacked[f'ron_{kind}_ohm']:.4f} + cascode "
              f"{stacked[f'ron_cascode_{kind}_ohm']:.4f}, {direct:.4f} ohm in one deck")
        assert series == pytest.approx(stacked[f"ron_{kind}_ohm"] + stacked[f"ron_cascode_{kind}_ohm"])
        assert direct == pytest.approx(series, rel=0.02)
    mean = (stacked["ron_stack_n_ohm"] + stacked["ron_stack_p_ohm"]) / 2
    assert stacked["ron_leg_ohm"] == pytest.approx(mean)


def test_inner_capacitance_against_a_constant_current_charge(stacked, tmp_path):
    print("charging the inner nets with 1 mA across the tt swing")
    design = sizing.load(CASCODE)
    settings = {"vbp": design.cascode.vbp, "vbn": design.cascode.vbn}
    for side, (low, high) in TT_SWING.items():
        settings |= {f"low_{side}": low, f"high_{side}": high}
    characterise.stage(tmp_path, CASES / "characterise_inner_charge.sp", design, bench.corner("tt"), settings)
    bench.run_ngspice(tmp_path, "characterise_inner_charge.sp", env=bench.ngspice_environment())
    times = characterise.read_values(tmp_path / "characterise_inner_charge.txt")
    for side, (low, high) in TT_SWING.items():
        by_charge = 1e-3 * (times[f"t_high_{side}"] - times[f"t_low_{side}"]) / (high - low)
        by_ac = stacked[f"c_inner_{side}_f"]
        print(f"{side}mos inner net: {by_charge * 1e12:.4f} pF by charge, {by_ac * 1e12:.4f} pF by admittance")
        assert by_ac == pytest.approx(by_charge, rel=0.03)
        assert stacked[f"dv_inner_{side}_v"] == pytest.approx(min(high, VDD_TT) - max(low, 0.0))


def test_switch_node_of_the_cascode_leg(stacked):
    # the cascodes' drains, about 0.5 fF/um as for the single leg's switches
    design = sizing.load(CASCODE)
    per_um = stacked["cp_f"] / (design.cascode.wn_um + design.cascode.wp_um)
    print(f"cascode leg: C_p {stacked['cp_f'] * 1e12:.4f} pF, {per_um * 1e15:.3f} fF/um of cascode")
    assert stacked["cp_f"] == pytest.approx(stacked["cp_n_f"] + stacked["cp_p_f"])
    assert 0.3e-15 < per_um < 0.8e-15


def test_cascode_characterisation_end_to_end(tmp_path):
    print("characterising design/hbridge_cascode.toml at tt, periodic bench included")
    data = characterise.run(CASCODE, ["tt"], jobs=2, out=tmp_path / "char.toml", runs=tmp_path / "runs")
    table = data["corner"]["tt"]
    assert data["style"] == "cascode"
    assert all(key in table for key in characterise.CASCODE_KEYS) and "cp_mid_f" not in table

    # the swing is that of the run's own nodes.txt
    swing = characterise.inner_swing(tmp_path / "runs" / "tt" / "periodic")
    for side in ("p", "n"):
        print(f"{side}mos inner net: {swing[side][0]:.4f} V to {swing[side][1]:.4f} V, "
              f"C_inner {table[f'c_inner_{side}_f'] * 1e12:.4f} pF")
        # the swing counts between the rails only
        assert table[f"dv_inner_{side}_v"] == pytest.approx(min(swing[side][1], table["vdd"]) - max(swing[side][0], 0.0))
        assert 0 < table[f"dv_inner_{side}_v"] <= table["vdd"]
    assert characterise.load(tmp_path / "char.toml", CASCODE)["corner"]["tt"] == table


# single leg

def test_single_leg_keys_are_unchanged(typical, tmp_path):
    assert tuple(typical) == SINGLE_KEYS[:-4]
    text = characterise.devices_text(sizing.load(DESIGN))
    assert "cascode" not in text
    print("characterising design/hbridge.toml at tt, periodic bench included")
    data = characterise.run(DESIGN, ["tt"], jobs=2, out=tmp_path / "char.toml", runs=tmp_path / "runs")
    table = data["corner"]["tt"]
    assert "style" not in data
    assert tuple(key for key in table if key not in ("process", "vdd", "temp", "periodic")) == SINGLE_KEYS
    for key in SINGLE_KEYS[:-4]:
        assert table[key] == typical[key]


# second simulation

def test_model_against_ideal_switches_in_the_periodic_bench(tmp_path):
    # ideal switches of 2 ohm with linear conductance edges and 0.8 pF on each node
    print("running the periodic bench on ideal switches")
    run = bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_switches.spice", run_dir=tmp_path / "run",
                             design_only=True, no_switch_devices=True)
    figures = run.figures
    edge_ps = sum(figures[f"t_{kind}_{leg}_ps"] for kind in ("rise", "fall") for leg in "ab") / 4
    rload, f_hz = characterise.bench_constants()
    params = model.Parameters(vdd=bench.corner("tt")["vdd"], cp_f=0.8e-12, ron_ohm=2.0, r_ohm=rload, f_hz=f_hz,
                              tau_rad=model.tau_from_edge(edge_ps * 1e-12, f_hz))
    result = model.evaluate(params, math.pi / 2)
    print(f"load power {figures['p_load_mw']:.3f} mW simulated, {result.pout_w * 1e3:.3f} mW modelled; drain "
          f"efficiency {figures['eta_drain_pct']:.2f}% simulated, {result.eta_drain_pct:.2f}% modelled")
    assert result.pout_w * 1e3 == pytest.approx(figures["p_load_mw"], rel=0.03)
    assert result.eta_drain_pct == pytest.approx(figures["eta_drain_pct"], abs=2)


# readers

def test_slope_of_a_known_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep id\n" + "".join(f"{v:.3f} {v / 2.5:.6e}\n" for v in (-0.05, -0.025, 0, 0.025, 0.05)))
    assert characterise.slope_resistance(path, "id") == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (" v-sweep id\n0 0\n0 0\n0 0\n", "single voltage"),
    (" v-sweep id\n0 0\n0.01 -1e-3\n0.02 -2e-3\n", "current falls"),
    (" v-sweep id\n0 0\n0.01 x\n0.02 1e-3\n", "is no number"),
    (" v-sweep other\n0 0\n0.01 1e-3\n0.02 2e-3\n", "lacks the columns id"),
])
def test_bad_sweeps_fail(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.slope_resistance(path, "id")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="can't read"):
        characterise.slope_resistance(tmp_path / "none.txt", "id")


def test_values_reader(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("ron_n = 1.5e+00\nron_p = 2.0\n")
    assert characterise.read_values(path) == {"ron_n": 1.5, "ron_p": 2.0}
    path.write_text("ron_n = 1.5e+00\nsomething else\n")
    with pytest.raises(characterise.CharacterisationError, match="is no figure"):
        characterise.read_values(path)
    path.write_text("ron_n = one\n")
    with pytest.raises(characterise.CharacterisationError, match="has no number"):
        characterise.read_values(path)


def test_ac_reader(tmp_path):
    path = tmp_path / "ac.txt"
    rows = "".join(f"{f} {f * 1.2} 1e-13 2e-13 3e-13 4e-13\n" for f in (0, 0.25, 0.5, 0.75, 1))
    path.write_text("fraction bias cnode_n cnode_p cgate_n cgate_p\n" + rows)
    assert characterise.read_ac(path)["cnode_p"] == [2e-13] * 5
    path.write_text("fraction bias cnode_n cnode_p cgate_n cgate_p\n" + "".join(rows.splitlines(True)[:3]))
    with pytest.raises(characterise.CharacterisationError, match="bias fractions"):
        characterise.read_ac(path)
    path.write_text("fraction bias cnode_n cnode_p cgate_n cgate_p\n" + rows.replace("0.5 0.6 ", "0.5 "))
    with pytest.raises(characterise.CharacterisationError, match="has 5 fields"):
        characterise.read_ac(path)
    path.write_text("fraction bias cnode_n\n" + rows)
    with pytest.raises(characterise.CharacterisationError, match="lacks the columns cnode_p"):
        characterise.read_ac(path)


def test_charge_equivalent_is_the_mean_over_the_swing():
    # C(V) = 1 + V on [0, 1] has the mean 1.5, and Simpson's rule is exact for it
    assert characterise.charge_equivalent([1, 1.25, 1.5, 1.75, 2]) == pytest.approx(1.5)
    with pytest.raises(characterise.CharacterisationError, match="5 bias points"):
        characterise.charge_equivalent([1, 2, 3])


def nodes_table(rows):
    """A nodes.txt as the periodic bench writes it, from (time, psa, nsa) rows."""
    lines = [" time v(outa) v(xdut.psa) v(xdut.nsa)"]
    lines += [f" {time:.6e} 0.0 {psa:.6e} {nsa:.6e}" for time, psa, nsa in rows]
    return "\n".join(lines) + "\n"


# the swing peaks on the window's first and last samples, and runs wider outside it
SWING_ROWS = [(0.5e-9, 1.5, -0.2), (1e-9, 1.25, -0.05), (1.3e-9, 0.9, 0.3), (1.6e-9, 0.6, 0.7), (2e-9, 0.35, 0.85),
              (2.5e-9, 0.1, 1.1)]


def test_swing_reader_keeps_the_window_ends(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(nodes_table(SWING_ROWS))
    found = characterise.read_swing(path, 1e-9, 2e-9)
    print(f"swing in [1, 2] ns: {found}")
    assert found["p"] == pytest.approx((0.35, 1.25)) and found["n"] == pytest.approx((-0.05, 0.85))

    # ends between samples are interpolated
    found = characterise.read_swing(path, 0.75e-9, 2.25e-9)
    print(f"swing in [0.75, 2.25] ns: {found}")
    assert found["p"] == pytest.approx((0.225, 1.375)) and found["n"] == pytest.approx((-0.125, 0.975))


def test_swing_from_a_run_folder(tmp_path):
    (tmp_path / "nodes.txt").write_text(nodes_table(SWING_ROWS))
    with pytest.raises(characterise.CharacterisationError, match="the periodic run's window"):
        characterise.inner_swing(tmp_path)
    (tmp_path / "window.txt").write_text("fc = 8.0e+08\nperiod = 1.25e-09\nwindow_start = 1.0e-09\n"
                                         "window_stop = 2.0e-09\nstop_time = 2.5e-09\n")
    assert characterise.inner_swing(tmp_path)["p"] == pytest.approx((0.35, 1.25))
    (tmp_path / "window.txt").write_text("window_start = 1.0e-09\n")
    with pytest.raises(characterise.CharacterisationError, match="lacks window_stop"):
        characterise.inner_swing(tmp_path)


@pytest.mark.parametrize("text, start, stop, message", [
    (nodes_table(SWING_ROWS).replace(" v(xdut.nsa)", " v(xdut.nsb)"), 1e-9, 2e-9, "lacks the columns v\\(xdut.nsa\\)"),
    (nodes_table(SWING_ROWS).replace("9.000000e-01", "9.0O0000e-01"), 1e-9, 2e-9, "is no number"),
    (nodes_table(SWING_ROWS).replace("1.250000e+00", "nan"), 1e-9, 2e-9, "is not finite"),
    (nodes_table(SWING_ROWS), 1e-9, 3e-9, "does not cover the window"),
    (nodes_table(SWING_ROWS[:1]), 0.5e-9, 1e-9, "too few"),
])
def test_bad_nodes_tables_fail(tmp_path, text, start, stop, message):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.read_swing(path, start, stop)


def test_missing_nodes_table_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="can't read"):
        characterise.read_swing(tmp_path / "nodes.txt", 1e-9, 2e-9)


def test_cascode_ac_reader(tmp_path):
    path = tmp_path / "cascode_ac.txt"
    header = "fraction c_inner_n c_inner_p cp_follow_n cp_follow_p cp_held_n cp_held_p\n"
    rows = "".join(f"{f} 1e-12 2e-12 6e-13 9e-13 5e-13 1.1e-12\n" for f in (0, 0.25, 0.5, 0.75, 1))
    path.write_text(header + rows)
    assert characterise.read_cascode_ac(path)["c_inner_p"] == [2e-12] * 5
    path.write_text(header + rows.replace("0.5 1e-12", "0.5 -1e-12"))
    with pytest.raises(characterise.CharacterisationError, match="no positive column c_inner_n"):
        characterise.read_cascode_ac(path)
    path.write_text(header.replace(" cp_held_p", "") + rows)
    with pytest.raises(characterise.CharacterisationError, match="lacks the columns cp_held_p"):
        characterise.read_cascode_ac(path)


def cascode_file(path, leave_out=(), style="cascode", zero=()):
    """A cascode characterisation file of design/hbridge_cascode.toml with every key but those left out."""
    keys = [key for key in characterise.CORNER_KEYS + characterise.CASCODE_KEYS if key not in leave_out]
    text = f'design_sha256 = "{characterise.fingerprint(CASCODE)}"\n'
    text += f'style = "{style}"\n' if style else ""
    text += "[corner.tt]\n" + "".join(f"{key} = {0.0 if key in zero else 1.0}\n" for key in keys)
    path.write_text(text + "[corner.tt.periodic]\npout_dbm = 15.0\n")
    return path


def test_cascode_characterisation_lacking_a_key_is_refused(tmp_path):
    path = cascode_file(tmp_path / "char.toml")
    assert characterise.load(path, CASCODE)["style"] == "cascode"
    for key in ("c_inner_p_f", "dv_inner_n_v", "ron_stack_direct_p_ohm"):
        cascode_file(path, leave_out=(key,))
        with pytest.raises(characterise.CharacterisationError, match=f"corner tt of a cascode leg lacks {key}"):
            characterise.load(path)
    cascode_file(path, leave_out=("c_inner_n_f", "dv_inner_p_v"))
    with pytest.raises(characterise.CharacterisationError, match="lacks c_inner_n_f, dv_inner_p_v"):
        characterise.load(path)
    cascode_file(path, zero=("dv_inner_p_v",))
    with pytest.raises(characterise.CharacterisationError, match="dv_inner_p_v at or below 0"):
        characterise.load(path)
    cascode_file(path, style="stacked")
    with pytest.raises(characterise.CharacterisationError, match="style is 'stacked'"):
        characterise.load(path)

    # a file without the style is a single leg's, which the cascode sizing refuses
    cascode_file(path, style=None)
    with pytest.raises(characterise.CharacterisationError, match="figures of a single leg, but .* a cascode leg"):
        characterise.load(path, CASCODE)


def test_stale_or_garbled_characterisation_is_refused(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text("design_sha256 = \"0\"\n[corner.tt]\nvdd = 1.2\n")
    with pytest.raises(characterise.CharacterisationError, match="lacks"):
        characterise.load(path)
    path.write_text("[corner.tt\n")
    with pytest.raises(characterise.CharacterisationError, match="not a readable TOML file"):
        characterise.load(path)
    with pytest.raises(characterise.CharacterisationError, match="does not exist"):
        characterise.load(tmp_path / "none.toml")
    keys = "".join(f"{key} = 1.0\n" for key in characterise.CORNER_KEYS)
    path.write_text(f"design_sha256 = \"0\"\n[corner.tt]\n{keys}[corner.tt.periodic]\npout_dbm = 15.0\n")
    assert characterise.load(path)["corner"]["tt"]["vdd"] == 1.0
    with pytest.raises(characterise.CharacterisationError, match="another version"):
        characterise.load(path, DESIGN)


def test_bench_constants_come_from_the_deck(tmp_path):
    assert characterise.bench_constants() == (25.0, 800e6)
    deck = tmp_path / "periodic.sp"
    deck.write_text(".param fc=800meg\n")
    load = tmp_path / "load.spice"
    load.write_text("* no load resistor\n")
    with pytest.raises(characterise.CharacterisationError, match="rload"):
        characterise.bench_constants(deck, load)
