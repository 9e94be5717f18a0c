"""Class-D loss model against hand values and numerical integrals"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rimdrive import bench, characterise, model, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GUIDE = ROOT / "doc" / "model.md"

# published set at 15 dBm, recomputed by hand step by step in the model guide
HAND = {
    "duty_over_pi": 0.13383,
    "i_load_a": 0.067213,
    "supply_half_w": 0.017464,
    "overlap_half_w": 0.0040906,
    "cap_half_w": 0.014401,
    "p_dc_w": 0.071912,
    "eta_drain_pct": 43.974,
}


def published():
    params = model.Parameters(**model.PUBLISHED)
    return model.evaluate(params, model.duty_for_pout(params, model.PUBLISHED_POUT_DBM))


def run_model(*options):
    return subprocess.run([sys.executable, "-m", "rimdrive.cli", "model", *options], cwd=ROOT, capture_output=True,
                          text=True)


def held(name, value, rel=1e-3):
    hand = HAND[name]
    print(f"{name}: model {value:.6g}, hand {hand:.6g}")
    assert value == pytest.approx(hand, rel=rel), (
        f"{name} {value:.6g} differs from the hand value {hand:.6g} by more than 0.1%")


# published set

def test_published_set_holds_the_hand_values():
    result = published()
    held("duty_over_pi", result.duty_rad / math.pi)
    held("i_load_a", result.i_load_a)
    held("supply_half_w", (result.pout_w + result.p_ron_w + result.p_rq_w) / 2)
    held("overlap_half_w", result.p_overlap_w / 2)
    held("cap_half_w", result.p_cap_w / 2)
    held("p_dc_w", result.p_dc_w)
    held("eta_drain_pct", result.eta_drain_pct)
    assert result.pout_dbm == pytest.approx(15, abs=1e-9)


def test_guide_states_the_hand_values():
    text = GUIDE.read_text()
    for name, value in HAND.items():
        shown = f"{value:g}"
        print(f"{name}: looking for {shown} in the model guide")
        assert shown in text, f"the model guide does not state {name} = {shown}"


def test_losses_add_up_to_the_supply_power():
    result = published()
    losses = result.pout_w + result.p_ron_w + result.p_rq_w + result.p_combiner_w + result.p_overlap_w + result.p_cap_w
    assert losses == pytest.approx(result.p_dc_w, rel=1e-12)
    assert result.eta_total_pct == result.eta_drain_pct


def test_printed_equation_8_gives_the_low_figure():
    # the form printed in the paper, without 1/pi, gives 21.6% at the same point
    result = published()
    supply_printed = 2 * (math.pi * (result.pout_w + result.p_ron_w) / 2 + (result.p_overlap_w + result.p_cap_w) / 2)
    eta = 100 * result.pout_w / supply_printed
    print(f"printed form of (8): {eta:.2f}%")
    assert eta == pytest.approx(21.55, abs=0.01)


def test_published_command_prints_the_comparison():
    done = run_model("--published")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["eta_drain_pct"]) == pytest.approx(HAND["eta_drain_pct"], rel=1e-3)
    assert float(lines["published_eta_drain_pct"]) == 42
    for name in ("pout_dbm", "duty_rad", "i_load_a", "p_ron_w", "p_overlap_w", "p_cap_w", "p_inner_w", "p_drv_w",
                 "eta_drain_pct", "eta_total_pct"):
        assert name in lines
    assert float(lines["p_inner_w"]) == 0


# numerical integrals of waveform (1)

def waveform(theta, duty, tau, vdd):
    """Switch-node voltage of (1) without the R_on drop, ramps of tau centred on -D and D."""
    theta = (theta + math.pi) % (2 * math.pi) - math.pi
    edge = abs(theta) - duty
    if edge <= -tau / 2:
        return vdd
    if edge >= tau / 2:
        return 0.0
    return vdd * (0.5 - edge / tau)


def integral(function, low, high, steps=20000):
    width = (high - low) / steps
    return width * sum(function(low + (k + 0.5) * width) for k in range(steps))


@pytest.mark.parametrize("duty_over_pi, tau_over_pi", [(0.5, 0.0), (0.5, 0.1), (0.3, 0.05), (0.134, 0.1),
                                                        (0.2, 0.3)])
@pytest.mark.parametrize("topology", model.TOPOLOGIES)
def test_supply_power_is_the_integral_of_the_supply_current(duty_over_pi, tau_over_pi, topology):
    duty, tau = duty_over_pi * math.pi, tau_over_pi * math.pi
    params = model.Parameters(vdd=1.2, cp_f=0.7e-12, tau_rad=tau, ron_ohm=1.8, r_ohm=25, f_hz=800e6, rq_ohm=0.6,
                              topology=topology)
    result = model.evaluate(params, duty)

    # load current from the fundamental of the node, then the PMOS current while it conducts
    fundamental = integral(lambda t: waveform(t, duty, tau, params.vdd) * math.cos(t), -math.pi, math.pi) / math.pi
    current = fundamental / (params.unit_load_ohm + params.ron_ohm + params.unit_rq_ohm)
    supply = params.vdd * integral(lambda t: current * math.cos(t), -duty, duty) / (2 * math.pi)

    modelled = (result.pout_w + result.p_ron_w + result.p_rq_w) / 2
    print(f"D {duty_over_pi}pi, tau {tau_over_pi}pi, {topology}: I {current * 1e3:.4f} mA against "
          f"{result.i_load_a * 1e3:.4f} mA, (8) {supply * 1e3:.5f} mW against {modelled * 1e3:.5f} mW")
    assert result.i_load_a == pytest.approx(current, rel=1e-5)
    assert modelled == pytest.approx(supply, rel=1e-5), "equation (8) differs from the integral of the supply current"


@pytest.mark.parametrize("duty_over_pi, tau_over_pi", [(0.3, 0.05), (0.134, 0.1), (0.2, 0.3)])
def test_overlap_loss_is_the_integral_of_the_overlap(duty_over_pi, tau_over_pi):
    # each transition ramps one switch's voltage and the other's current linearly, both switches take the triangle
    duty, tau = duty_over_pi * math.pi, tau_over_pi * math.pi
    params = model.Parameters(vdd=1.2, cp_f=0.0, tau_rad=tau, ron_ohm=1.8, r_ohm=25, f_hz=800e6)
    result = model.evaluate(params, duty)
    on_current = result.i_load_a * math.cos(duty)
    one = integral(lambda t: params.vdd * (1 - t / tau) * on_current * t / tau, 0, tau)
    per_leg = 2 * 2 * one / (2 * math.pi)
    print(f"overlap per leg {per_leg * 1e6:.4f} uW against {result.p_overlap_w / 2 * 1e6:.4f} uW")
    assert result.p_overlap_w / 2 == pytest.approx(per_leg, rel=1e-6)


def test_capacitance_loss_at_half_duty_is_c_v_squared_f():
    params = model.Parameters(vdd=1.2, cp_f=0.7e-12, tau_rad=0.1, ron_ohm=1.8, r_ohm=25, f_hz=800e6)
    result = model.evaluate(params, math.pi / 2)
    assert result.p_overlap_w == 0
    assert result.p_cap_w == pytest.approx(2 * 0.7e-12 * 1.44 * 800e6, rel=1e-12)


# topologies and duty

def test_bridge_is_the_paper_form_with_half_the_load():
    common = dict(vdd=1.2, cp_f=0.7e-12, tau_rad=0.1, ron_ohm=1.8, f_hz=800e6, rq_ohm=0.4)
    bridge = model.evaluate(model.Parameters(r_ohm=25, topology="bridge", **common), math.pi / 2)
    paper = model.evaluate(model.Parameters(r_ohm=12.5, topology="paper", **dict(common, rq_ohm=0.2)), math.pi / 2)
    assert bridge.figures() == pytest.approx(paper.figures(), rel=1e-12)
    # ideal switches into 25 ohm differential give 8/pi^2 vdd^2/R
    ideal = model.evaluate(model.Parameters(vdd=1.2, cp_f=0, tau_rad=0, ron_ohm=0, r_ohm=25, f_hz=800e6),
                           math.pi / 2)
    assert ideal.pout_w == pytest.approx(8 / math.pi ** 2 * 1.44 / 25, rel=1e-12)
    assert ideal.eta_drain_pct == pytest.approx(100, rel=1e-12)


def test_duty_for_the_most_power_is_half_a_period():
    params = model.Parameters(**model.PUBLISHED)
    most = 10 * math.log10(model.max_pout_w(params) / 1e-3)
    assert model.duty_for_pout(params, most) == pytest.approx(math.pi / 2, rel=1e-6)


def test_combiner_loss_takes_power_after_the_switches():
    params = model.Parameters(**dict(model.PUBLISHED, lc_db=0.6))
    result = model.evaluate(params, 0.4)
    plain = model.evaluate(model.Parameters(**model.PUBLISHED), 0.4)
    assert result.pout_w == pytest.approx(plain.pout_w * 10 ** -0.06, rel=1e-12)
    assert result.p_dc_w == pytest.approx(plain.p_dc_w, rel=1e-12)
    assert result.pout_w + result.p_combiner_w == pytest.approx(plain.pout_w, rel=1e-12)


# driver term

def test_driver_term_is_the_hand_sum_of_a_small_sizing():
    # unequal values for every kind, so a swap of n and p or gate and drain shows
    caps = model.DriverCapacitance(gate_n=1e-15, gate_p=2e-15, drain_n=3e-15, drain_p=5e-15, source="test")
    design = sizing.load(CASES / "sizing_three_stage.toml")
    # drains n 7 + 5, p 14 + 9; driven gates n 6 + 4 + 16 (switch), p 12 + 8 + 24 (switch), per leg
    hand = 2 * (12 * 3e-15 + 23 * 5e-15 + 26 * 1e-15 + 44 * 2e-15)
    found = model.driver_capacitance_f(design, caps)
    print(f"driver capacitance {found * 1e15:.3f} fF against the hand sum {hand * 1e15:.3f} fF")
    assert found == pytest.approx(hand, rel=1e-9)

    params = model.Parameters(vdd=1.2, cp_f=0, tau_rad=0, ron_ohm=1, r_ohm=25, f_hz=800e6, c_drv_f=found)
    result = model.evaluate(params, math.pi / 2)
    assert result.p_drv_w == pytest.approx(hand * 1.44 * 800e6, rel=1e-9)
    assert result.eta_total_pct < result.eta_drain_pct


def test_driver_term_through_the_command():
    done = run_model("--cp", "0", "--tau", "0", "--ron", "1", "--duty", "0.5pi", "--design",
                     str(CASES / "sizing_three_stage.toml"))
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    # budget values: 1.45 fF/um of gate, 0.54 fF/um of drain
    hand = 2 * (35 * 0.54e-15 + 70 * 1.45e-15) * 1.44 * 800e6
    assert float(lines["p_drv_w"]) == pytest.approx(hand, rel=1e-5)


# cascode leg

# single-leg figures of a bridge point, as the model gave them before the cascode leg's terms
SINGLE_LEG_POINT = dict(vdd=1.2, cp_f=0.72e-12, tau_rad=0.036 * math.pi, ron_ohm=1.83, r_ohm=25, f_hz=800e6,
                        rq_ohm=0.6, lc_db=0.3, c_drv_f=2.1e-12)
SINGLE_LEG_FIGURES = {
    "pout_w": 0.028740464213235856,
    "p_dc_w": 0.03808673386799494,
    "p_ron_w": 0.004527745786695165,
    "p_overlap_w": 0.00044174000790354,
    "p_cap_w": 0.0015821827335201087,
    "eta_drain_pct": 75.46056407159412,
    "eta_total_pct": 70.95371336678313,
}


def test_single_leg_is_unchanged_by_empty_inner_nets():
    plain = model.evaluate(model.Parameters(**SINGLE_LEG_POINT), 0.4 * math.pi)
    zeros = model.evaluate(model.Parameters(**SINGLE_LEG_POINT, **dict.fromkeys(model.INNER_FIELDS, 0.0)),
                           0.4 * math.pi)
    print(f"single leg: p_dc {plain.p_dc_w * 1e3:.6f} mW, drain efficiency {plain.eta_drain_pct:.4f}%")
    assert plain.figures() == zeros.figures()
    assert plain.p_inner_w == 0
    for name, value in SINGLE_LEG_FIGURES.items():
        assert getattr(plain, name) == pytest.approx(value, rel=1e-12), f"{name} moved"


def test_cascode_on_resistance_is_the_series_sum():
    assert model.series_ron(1.2, 0.63) == pytest.approx(1.83, rel=1e-12)
    assert model.series_ron(1.2, 0) == 1.2
    for switch, cascode in ((-0.01, 0.6), (1.2, -0.01), (1.2, math.inf), (1.2, True)):
        with pytest.raises(model.ModelError, match="on resistance must be a finite number of at least 0 ohm"):
            model.series_ron(switch, cascode)


def test_inner_nets_load_the_switch_supplies():
    inner = dict(c_inner_p_f=1e-12, dv_inner_p_v=0.85, c_inner_n_f=0.6e-12, dv_inner_n_v=0.59)
    plain = model.evaluate(model.Parameters(**SINGLE_LEG_POINT), 0.4 * math.pi)
    cascode = model.evaluate(model.Parameters(**SINGLE_LEG_POINT, **inner), 0.4 * math.pi)

    # two legs, each with one net on either side
    hand = 2 * (1e-12 * 0.85 + 0.6e-12 * 0.59) * 1.2 * 800e6
    print(f"inner nets {cascode.p_inner_w * 1e3:.4f} mW against the hand value {hand * 1e3:.4f} mW; drain "
          f"efficiency {plain.eta_drain_pct:.2f}% without, {cascode.eta_drain_pct:.2f}% with")
    assert cascode.p_inner_w == pytest.approx(hand, rel=1e-12)
    assert cascode.p_dc_w == pytest.approx(plain.p_dc_w + hand, rel=1e-12)
    assert cascode.pout_w == plain.pout_w and cascode.p_drv_w == plain.p_drv_w
    assert cascode.eta_drain_pct < plain.eta_drain_pct and cascode.eta_total_pct < plain.eta_total_pct
    losses = (cascode.pout_w + cascode.p_ron_w + cascode.p_rq_w + cascode.p_combiner_w + cascode.p_overlap_w
              + cascode.p_cap_w + cascode.p_inner_w)
    assert losses == pytest.approx(cascode.p_dc_w, rel=1e-12)


def test_inner_net_term_against_a_switched_capacitor(tmp_path):
    # the deck holds C, the start level, the rate and the supply, and prints them with its measurements
    print("charging 1 pF through a PMOS switch to the supply and dumping it every period")
    bench.stage_kit(tmp_path, bench.corner("tt"))
    shutil.copyfile(CASES / "inner_charge.sp", tmp_path / "inner_charge.sp")
    bench.run_ngspice(tmp_path, "inner_charge.sp", env=bench.ngspice_environment())
    found = characterise.read_values(tmp_path / "inner_charge.txt")
    capacitance, vdd, f_hz = found["c_inner"], found["vdd"], found["f_rep"]
    swing = vdd - found["v_start"]

    # the net must reach both ends, or a short charge could pass for the right form
    print(f"swing {found['v_bottom']:.4f} V to {found['v_top']:.4f} V, {swing:.3f} V of {vdd:g} V at "
          f"{f_hz / 1e6:g} MHz")
    assert found["v_top"] == pytest.approx(vdd, abs=2e-3)
    assert found["v_bottom"] == pytest.approx(found["v_start"], abs=2e-3)

    simulated = found["e_cycle"] * f_hz
    modelled = model.inner_power_w(capacitance, swing, vdd, f_hz)
    squared = capacitance * swing ** 2 * f_hz
    through_evaluate = model.evaluate(model.Parameters(vdd=vdd, cp_f=0, tau_rad=0, ron_ohm=1, r_ohm=25, f_hz=f_hz,
                                                       c_inner_p_f=capacitance, dv_inner_p_v=swing), math.pi / 2)
    print(f"supply power {simulated * 1e3:.4f} mW simulated, C dV Vdd f {modelled * 1e3:.4f} mW "
          f"({100 * (modelled / simulated - 1):+.2f}%), C dV^2 f {squared * 1e3:.4f} mW "
          f"({100 * (squared / simulated - 1):+.2f}%)")
    assert through_evaluate.p_inner_w == pytest.approx(2 * modelled, rel=1e-12)
    assert modelled == pytest.approx(simulated, rel=0.03)
    assert squared != pytest.approx(simulated, rel=0.03), "C dV^2 f would pass the same check"


@pytest.mark.parametrize("name", model.INNER_FIELDS)
def test_inner_net_fields_just_inside_and_just_past_their_bounds(name):
    point = dict(vdd=1.2, cp_f=0.7e-12, tau_rad=0.1, ron_ohm=1.8, r_ohm=25, f_hz=800e6)
    top = 1.2 if name.startswith("dv") else 1e-12
    for value in (0.0, top):
        model.Parameters(**point, **{name: value})
    with pytest.raises(model.ModelError, match=f"{name} must not be negative"):
        model.Parameters(**point, **{name: -1e-18})
    with pytest.raises(model.ModelError, match=f"{name} must be a finite number"):
        model.Parameters(**point, **{name: math.nan})
    if name.startswith("dv"):
        with pytest.raises(model.ModelError, match=f"{name} 1.2000001 V is larger than vdd 1.2 V"):
            model.Parameters(**point, **{name: 1.2000001})


def test_inner_nets_through_the_command():
    done = run_model("--cp", "0", "--tau", "0", "--ron", "1", "--duty", "0.5pi", "--c-inner-p", "1p",
                     "--dv-inner-p", "1.2", "--c-inner-n", "600f", "--dv-inner-n", "0.59")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    hand = 2 * (1e-12 * 1.2 + 0.6e-12 * 0.59) * 1.2 * 800e6
    print(f"p_inner_w {lines['p_inner_w']} against the hand value {hand:.6g}")
    assert float(lines["p_inner_w"]) == pytest.approx(hand, rel=1e-5)


# bad input

@pytest.mark.parametrize("options, message", [
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "-1", "--duty", "0.5pi"), "ron_ohm must not be negative"),
    (("--cp", "0.7p", "--tau", "pi", "--ron", "1", "--duty", "0.5pi"), "tau must lie in [0, pi)"),
    (("--cp", "0.7p", "--tau", "4", "--ron", "1", "--duty", "0.5pi"), "tau must lie in [0, pi)"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--pout-dbm", "30"), "lies above the most the model gives"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.51pi"), "duty must lie in (0, pi/2]"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0"), "duty must lie in (0, pi/2]"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "-0.1"), "duty must lie in (0, pi/2]"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--design",
      str(CASES / "sizing_garbled.toml")), "not a readable TOML file"),
    (("--cp", "0.7q", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi"), "--cp '0.7q' is no number"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1"), "exactly one of --duty and --pout-dbm"),
    (("--cp", "0.7p", "--ron", "1", "--duty", "0.5pi"), "give --tau"),
    (("--cp", "0.7p", "--tau", "0.3pi", "--ron", "1", "--duty", "0.1pi"), "never reaches the rail"),
    (("--published", "--ron", "1"), "leave out --ron"),
    (("--published", "--c-inner-n", "1p", "--dv-inner-n", "0.6"), "leave out --c-inner-n, --dv-inner-n"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--c-inner-p", "1p", "--dv-inner-p",
      "1.21"), "dv_inner_p_v 1.21 V is larger than vdd 1.2 V"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--c-inner-n=-1f", "--dv-inner-n", "0.6"),
     "c_inner_n_f must not be negative"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--c-inner-p", "1q", "--dv-inner-p", "0.85"),
     "--c-inner-p '1q' is no number"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--c-inner-n", "1p", "--dv-inner-n", "0.6v"),
     "--dv-inner-n '0.6v' is no number"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--c-inner-p", "1p"),
     "give --c-inner-p and --dv-inner-p together"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--dv-inner-n", "0.6"),
     "give --c-inner-n and --dv-inner-n together"),
    (("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi", "--c-inner-p", "1p", "--dv-inner-p"),
     "--dv-inner-p"),
])
def test_bad_input_fails_with_a_message(options, message):
    done = run_model(*options)
    print(f"{' '.join(options)}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_duty_just_inside_the_range_is_taken():
    done = run_model("--cp", "0.7p", "--tau", "0.1", "--ron", "1", "--duty", "0.5pi")
    assert done.returncode == 0, done.stderr


def test_angles_and_suffixes_are_read():
    assert model.parse_angle("0.1pi") == pytest.approx(0.1 * math.pi)
    assert model.parse_angle("pi") == pytest.approx(math.pi)
    assert model.parse_angle("0.25") == 0.25
    assert model.parse_value("4.7p") == pytest.approx(4.7e-12)
    assert model.parse_value("800meg") == pytest.approx(8e8)
    assert model.parse_value("800M") == pytest.approx(8e-1)
    with pytest.raises(model.ModelError):
        model.parse_value("")
    with pytest.raises(model.ModelError):
        model.parse_angle("0.1 pie")


def test_tau_from_an_edge():
    # a 10-90% time of 50 ps is a 62.5 ps ramp, 0.1 pi at 800 MHz
    assert model.tau_from_edge(50e-12, 800e6) == pytest.approx(0.1 * math.pi, rel=1e-12)
