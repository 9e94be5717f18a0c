"""Switch widths proposed by the loss model"""

import math

import pytest

from rimdrive import characterise, compare, model, proposal, sizing, space as spaces

RLOAD, F_HZ = 25.0, 800e6
SINGLE = {"vdd": 1.2, "ron_n_ohm": 1.5, "ron_p_ohm": 2.1, "ron_leg_ohm": 1.8, "cp_n_f": 0.3e-12, "cp_p_f": 0.42e-12,
          "cp_f": 0.72e-12, "tau_rad": 0.11, "cgate_n_f_per_um": 1.3e-15, "cgate_p_f_per_um": 1.2e-15,
          "cdrain_n_f_per_um": 0.55e-15, "cdrain_p_f_per_um": 0.5e-15}
# a slower corner: more R_on, so less power and efficiency
SLOW = SINGLE | {"vdd": 1.08, "ron_n_ohm": 2.0, "ron_p_ohm": 2.9, "ron_leg_ohm": 2.45}
STACKS = {"ron_cascode_n_ohm": 1.1, "ron_cascode_p_ohm": 1.4, "c_inner_n_f": 1.0e-12, "c_inner_p_f": 2.4e-12,
          "dv_inner_n_v": 0.88, "dv_inner_p_v": 0.89}


@pytest.fixture(scope="module")
def space():
    return spaces.load()


@pytest.fixture(scope="module")
def design():
    return sizing.load(spaces.DESIGN)


def data(*corners):
    return {"corner": dict(corners)}


def test_scaled_table_moves_each_side_by_its_own_width(design):
    moved = proposal.scaled_table(SINGLE, design, 2 * design.wn_um, 0.5 * design.wp_um, "tt")
    assert moved["ron_n_ohm"] == pytest.approx(0.75) and moved["ron_p_ohm"] == pytest.approx(4.2)
    assert moved["cp_n_f"] == pytest.approx(0.6e-12) and moved["cp_p_f"] == pytest.approx(0.21e-12)
    assert moved["cp_f"] == pytest.approx(0.81e-12) and moved["ron_leg_ohm"] == pytest.approx((0.75 + 4.2) / 2)
    assert moved["cgate_n_f_per_um"] == SINGLE["cgate_n_f_per_um"] and moved["tau_rad"] == SINGLE["tau_rad"]


def test_scaled_cascode_table_keeps_the_stacks_in_series():
    cascode = sizing.load(spaces.HAND_CUTS["cascode"])
    moved = proposal.scaled_table(SINGLE | STACKS, cascode, cascode.wn_um / 2, cascode.wp_um, "tt")
    assert moved["ron_cascode_n_ohm"] == pytest.approx(2.2) and moved["c_inner_n_f"] == pytest.approx(0.5e-12)
    assert moved["ron_leg_ohm"] == pytest.approx(((3.0 + 2.2) + (2.1 + 1.4)) / 2)
    assert moved["c_inner_p_f"] == pytest.approx(2.4e-12)


def test_resized_chains_taper_onto_the_new_switches(design):
    moved = proposal.resized(design, 500.0, 1000.0)
    first = design.first_wn_um * (1 + design.pull_up.ratios[0])
    assert moved.pull_up.taper == pytest.approx((1000.0 / first) ** (1 / design.stages))
    assert moved.pull_up.widths[0] == pytest.approx(design.pull_up.widths[0])
    assert (moved.wn_um, moved.wp_um, moved.pull_down.ratios) == (500.0, 1000.0, design.pull_down.ratios)


def test_hand_cut_figures_are_those_of_rimdrive_compare(design, tmp_path):
    # rimdrive compare evaluates the model at the hand cut's own widths from the same table
    params = compare.parameters(SINGLE, design, F_HZ, RLOAD)
    reference = model.evaluate(params, math.pi / 2)
    eta, pout = proposal.worst_corner(data(("tt", SINGLE)), design, design.wn_um, design.wp_um, F_HZ, RLOAD)
    assert eta == pytest.approx(reference.eta_total_pct, rel=1e-12)
    assert pout == pytest.approx(reference.pout_dbm, rel=1e-12)


@pytest.mark.parametrize("order", [(("tt", SINGLE), ("ss_hot", SLOW)), (("ss_hot", SLOW), ("tt", SINGLE))])
def test_worst_corner_is_the_least_of_each_figure_in_both_orders(design, order):
    eta, pout = proposal.worst_corner(data(*order), design, design.wn_um, design.wp_um, F_HZ, RLOAD)
    slow = proposal.worst_corner(data(("ss_hot", SLOW)), design, design.wn_um, design.wp_um, F_HZ, RLOAD)
    fast = proposal.worst_corner(data(("tt", SINGLE)), design, design.wn_um, design.wp_um, F_HZ, RLOAD)
    assert slow[1] < fast[1]
    assert (eta, pout) == (min(slow[0], fast[0]), min(slow[1], fast[1]))


def test_proposal_lies_in_the_space_and_beats_the_hand_cut(space, design):
    offer = proposal.propose(space, data(("tt", SINGLE), ("ss_hot", SLOW)), design, 12.0, F_HZ, RLOAD)
    print(offer)
    space.values(offer.params)
    assert set(offer.params) == set(space.baseline())
    assert {name: value for name, value in offer.params.items() if name not in proposal.WIDTHS} == \
        {name: value for name, value in space.baseline().items() if name not in proposal.WIDTHS}
    assert offer.eta_total_pct >= offer.base_eta_total_pct and offer.pout_dbm >= 12.0
    assert offer.notes == ()


def test_power_floor_just_past_the_widest_switches_is_refused(space, design):
    widest = [space.ranges[name].high for name in proposal.WIDTHS]
    reach = proposal.worst_corner(data(("tt", SINGLE)), design, *widest, F_HZ, RLOAD)[1]
    offer = proposal.propose(space, data(("tt", SINGLE)), design, reach - 1e-6, F_HZ, RLOAD)
    assert [offer.params[name] for name in proposal.WIDTHS] == widest
    with pytest.raises(proposal.ProposalError, match="no switch widths of the space give the model"):
        proposal.propose(space, data(("tt", SINGLE)), design, reach + 1e-6, F_HZ, RLOAD)


@pytest.mark.parametrize("name, value, placed", [
    ("switch.wn_um", 10.0, 400.0),
    ("switch.wn_um", 5000.0, 600.0),
    ("switch.wp_um", 1012.0, 1000.0),
    ("switch.wp_um", 1038.0, 1050.0),
])
def test_proposal_outside_the_space_is_clipped_with_a_note(space, name, value, placed):
    params = space.baseline() | {name: value}
    moved, notes = proposal.inside(space, params)
    print(notes)
    assert moved[name] == placed
    assert notes == [f"proposed {name} = {value:g} moved to {placed:g}, inside {space.ranges[name].low:g} to "
                     f"{space.ranges[name].high:g} on the step {space.ranges[name].step:g}"]
    space.values(moved)


@pytest.mark.parametrize("value", [math.nan, math.inf, "600", True, None])
def test_garbled_proposal_is_refused(space, value):
    with pytest.raises(proposal.ProposalError, match="proposed switch.wn_um is .*, not a finite number"):
        proposal.inside(space, space.baseline() | {"switch.wn_um": value})


@pytest.mark.parametrize("key, value", [("cp_n_f", None), ("ron_p_ohm", 0.0), ("ron_n_ohm", math.nan)])
def test_garbled_characterisation_is_refused(space, design, key, value):
    table = dict(SINGLE)
    if value is None:
        del table[key]
    else:
        table[key] = value
    with pytest.raises(proposal.ProposalError, match=f"the characterisation at tt has no positive {key}"):
        proposal.propose(space, data(("tt", table)), design, 12.0, F_HZ, RLOAD)


def test_empty_characterisation_is_refused(space, design):
    with pytest.raises(proposal.ProposalError, match="the characterisation holds no corner"):
        proposal.propose(space, {"corner": {}}, design, 12.0, F_HZ, RLOAD)


def test_bench_constants_are_the_ones_of_these_tests():
    assert characterise.bench_constants() == (RLOAD, F_HZ)
