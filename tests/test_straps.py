"""Strap current limit tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("straps", ROOT / "layout" / "straps.py")
straps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(straps)

LOWER = ["Metal1", "Metal2", "Metal3", "Metal4"]
GATE = ["Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.mark.parametrize("milliamps, carried", [(18.99, True), (19.01, False)])
def test_even_stack_just_under_and_just_past_metal1(milliamps, carried):
    # Metal1 takes 88 / (88 + 3 x 110) = 21.05% of a 4 um Metal1 to Metal4 stack, so its 4 mA is reached
    # at 4 / 0.2105 = 19.00 mA
    capacity, limits = straps.stack_capacity(dict.fromkeys(LOWER, 4000), LOWER)
    print(f"{milliamps} mA on 4 um of Metal1 to Metal4: {capacity:.4f} mA, {limits}")
    assert capacity == pytest.approx(19.0)
    assert (capacity >= milliamps) == carried
    assert limits == ("Metal1",)


@pytest.mark.parametrize("milliamps, width", [(18.99, 4000), (19.01, 4010)])
def test_even_stack_is_sized_just_wide_enough(milliamps, width):
    # 4.75 mA per um of Metal1 to Metal4, so 18.99 mA fits 4.00 um and 19.01 mA needs 4.002 um
    found = straps.stack_width(milliamps, LOWER, 10)
    print(f"{milliamps} mA: {found} nm")
    assert found == width


@pytest.mark.parametrize("order", ["bottom up", "top down"])
@pytest.mark.parametrize("upper_nm, capacity, limit", [(200, 0.7886, "Metal1"), (300, 0.9360, "Metal2")])
def test_the_layer_with_the_least_limit_over_share_limits(order, upper_nm, capacity, limit):
    # Over 0.21 um of Metal1, 0.2 um of Metal2 takes (200 / 88) / (210 / 110 + 200 / 88) = 54.3%, so Metal1
    # reaches its 0.36 mA at 0.36 / 0.457 = 0.789 mA, before Metal2 at 0.6 / 0.543 = 1.104 mA. At 0.3 um
    # Metal2 takes 64.1% and reaches its 0.6 mA at 0.936 mA, before Metal1 at 0.36 / 0.359 = 1.003 mA.
    layers = ["Metal1", "Metal2"] if order == "bottom up" else ["Metal2", "Metal1"]
    found, limits = straps.stack_capacity({"Metal1": 210, "Metal2": upper_nm}, layers)
    print(f"{order}, Metal2 {upper_nm} nm: {found:.4f} mA, {limits}")
    assert found == pytest.approx(capacity, abs=5e-5)
    assert limits == (limit,)


def test_stripe_at_the_balance_width_names_every_layer():
    # At 0.28 um over 0.21 um of Metal1, Metal1 takes 1/6 and each upper layer 5/18, so all four reach their
    # limits together at 0.36 x 6 = 0.6 x 18 / 5 = 2.16 mA
    widths = {"Metal1": 210, "Metal2": 280, "Metal3": 280, "Metal4": 280}
    found, limits = straps.stack_capacity(widths, LOWER)
    print(f"balanced stripe: {found:.4f} mA, {limits}")
    assert found == pytest.approx(2.16)
    assert limits == tuple(LOWER)


@pytest.mark.parametrize("layer, width_nm, limit", [
    ("Metal1", 160, 0.36),
    ("Metal1", 2000, 2.0),
    ("Metal2", 2000, 4.0),
    ("TopMetal1", 10000, 150.0),
])
def test_single_layer_carries_its_own_limit(layer, width_nm, limit):
    found, limits = straps.stack_capacity({layer: width_nm}, [layer])
    print(f"{layer} at {width_nm} nm: {found} mA")
    assert found == pytest.approx(straps.wire_ma(layer, width_nm))
    assert found == pytest.approx(limit)
    assert limits == (layer,)


@pytest.mark.parametrize("milliamps, width", [(115.19, 14400), (115.21, 14450)])
def test_gate_bus_keeps_its_even_share(milliamps, width):
    # Metal2 to Metal5 have one sheet resistance, so each takes a quarter, and 4 x 2 mA/um gives 14.40 um for 115.2 mA
    found = straps.stack_width(milliamps, GATE, 50)
    print(f"{milliamps} mA on Metal2 to Metal5: {found} nm")
    assert found == width


@pytest.mark.parametrize("call, message", [
    (lambda: straps.stack_ma(1000, ["Metal1", "Metal9"]), "no current limit or sheet resistance for 'Metal9'"),
    (lambda: straps.wire_ma("Metal9", 1000), "no current limit or sheet resistance for 'Metal9'"),
    (lambda: straps.stack_ma_each({"Metal1": 210}, ["Metal1", "Metal2"]), "no width given for Metal2 in the stack"),
    (lambda: straps.stack_ma(0, LOWER), "the width of Metal1 in the stack must be a positive number of nm, not 0"),
    (lambda: straps.stack_ma_each({"Metal1": "0.21u"}, ["Metal1"]), "must be a positive number of nm, not '0.21u'"),
    (lambda: straps.stack_ma(1000, []), "a stack needs at least one layer"),
    (lambda: straps.stack_width(0, GATE, 50), "a stack is sized for a positive number of mA, not 0"),
])
def test_bad_stack_fails_with_its_own_message(call, message):
    with pytest.raises(ValueError) as raised:
        call()
    print(f"refused: {raised.value}")
    assert message in str(raised.value)


# drop and RC at the peak

def test_hot_sheet_resistance_by_hand():
    # 135 mohm at 27 C with 3400 ppm/K over 98 K gives 0.17998 ohm; TopMetal1 21 mohm with 3700 ppm/K, 0.028615
    assert straps.hot_sheet("Metal1") == pytest.approx(0.135 * (1 + 3400e-6 * 98))
    assert straps.hot_sheet("TopMetal1") == pytest.approx(0.021 * (1 + 3700e-6 * 98))
    assert straps.hot_sheet("Metal3") == pytest.approx(0.103 * 1.343)


@pytest.mark.parametrize("spread, drop", [(False, 100 * 0.028615 * 10), (True, 100 * 0.028615 * 5)])
def test_strap_drop_by_hand(spread, drop):
    # 100 mA over ten squares of TopMetal1 (100 um by 10 um), to the far end or spread along it
    found = straps.drop_mv(100, 100_000, 10_000, ["TopMetal1"], spread)
    print(f"spread {spread}: {found:.4f} mV")
    assert found == pytest.approx(drop, rel=1e-4)


@pytest.mark.parametrize("peak_ma, inside", [(83.87, True), (83.89, False)])
def test_strap_just_inside_and_just_past_its_drop_budget(peak_ma, inside):
    # ten squares of TopMetal1 at 125 C are 0.28615 ohm, so 24 mV is reached at 83.873 mA
    found = straps.drop_mv(peak_ma, 100_000, 10_000, ["TopMetal1"], False)
    print(f"{peak_ma} mA: {found:.4f} mV")
    assert (found <= 24.0) == inside


@pytest.mark.parametrize("order", [GATE, list(reversed(GATE))])
def test_stack_resistance_is_the_layers_in_parallel(order):
    # four layers of 103 mohm x 1.343 in parallel over 2 um by 20 um
    found = straps.stack_ohm(20_000, 2000, order)
    assert found == pytest.approx(0.103 * 1.343 * 10 / 4)


def test_bus_rc_by_hand():
    # 1 pF at the end of a 1 ohm lead and spread over a further 2 ohm: 1 ps + 1 ps
    sheet = straps.hot_sheet("TopMetal1")
    lead, stretch = round(1 / sheet * 1000), round(2 / sheet * 1000)
    found = straps.rc_ps(stretch, 1000, ["TopMetal1"], 1000, lead)
    print(f"{found:.4f} ps")
    assert found == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("cuts, drop", [(10, 10 / 10 * 20), (1, 10 * 4)])
def test_cut_array_drop_by_hand(cuts, drop):
    cut = "Via2" if cuts == 10 else "TopVia1"
    assert straps.cut_drop_mv(10, cuts, cut) == pytest.approx(drop)


def test_search_without_an_end_is_refused():
    with pytest.raises(ValueError, match="straps: the test strap needs more than 2 um, so it can't be drawn"):
        straps.widest_search("the test strap", lambda width: False, 10, 10, widest=2000)


@pytest.mark.parametrize("call, message", [
    (lambda: straps.stack_ohm(-1, 1000, ["Metal1"]), "a strap length must be a number of nm of at least 0"),
    (lambda: straps.stack_ohm(1000, 0, ["Metal1"]), "the width of Metal1 must be a positive number of nm"),
    (lambda: straps.cut_drop_mv(1, 0, "Via1"), "a cut array needs at least one cut"),
    (lambda: straps.cut_drop_mv(1, 3, "Via9"), "no resistance for the cut 'Via9'"),
    (lambda: straps.hot_sheet("Metal9"), "no current limit or sheet resistance for 'Metal9'"),
])
def test_bad_drop_inputs_fail_with_their_own_message(call, message):
    with pytest.raises(ValueError, match=message):
        call()
