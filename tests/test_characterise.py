"""Characterisation benches, and the model against a second simulation"""

import math
from pathlib import Path

import pytest

from rimdrive import bench, characterise, model, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "hbridge.toml"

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
