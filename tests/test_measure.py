"""Periodic bench figure code on synthetic waveforms"""

import math

import pytest

from rimdrive import bench, measure

PS = 1e-12
VDD = 1.2
PERIOD = 1250 * PS


# synthetic waveforms

def piecewise(knots, stop, step=PS):
    """Sample a piecewise-linear waveform on a grid that holds every knot, so crossings are exact."""
    grid = sorted({round(k * step, 18) for k in range(int(stop / step) + 1)} | {t for t, _ in knots})
    values = [_at(knots, t) for t in grid]
    return grid, values


def _at(knots, t):
    if t <= knots[0][0]:
        return knots[0][1]
    for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return knots[-1][1]


def square(commands, first_high=False, edge=20 * PS):
    """Input knots whose 50% crossings fall on the command times."""
    level = VDD if first_high else 0.0
    knots = [(0.0, level)]
    for at in commands:
        knots.append((at - edge / 2, level))
        level = VDD - level
        knots.append((at + edge / 2, level))
    return knots


def ramp(start, duration_10_90, rising):
    """Knots of a full-swing linear edge whose 10-90% time is duration_10_90, leaving the rail at start."""
    full = duration_10_90 / 0.8
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(start, low), (start + full, high)]


def leg(commands, delay, rise, fall, stop):
    """Input and node of one leg: every node edge starts delay after its command."""
    node = [(0.0, 0.0)]
    for index, at in enumerate(commands):
        node += ramp(at + delay, rise if index % 2 == 0 else fall, index % 2 == 0)
    time, drive = piecewise(square(commands), stop)
    return time, drive, [_at(node, t) for t in time]


COMMANDS = [300 * PS, 925 * PS, 1550 * PS, 2175 * PS, 2800 * PS]
STOP = 3100 * PS
WINDOW = (0.0, 2500 * PS)
BIT = 312.5 * PS
# the input ramps of square() leave their rail this long before their 50% point
LEAD = 10 * PS * (1 - 2 * measure.DEPARTURE_FRACTION)


def later_edges(first, rise=50 * PS, fall=40 * PS):
    """Knots of the regular edges from command number first on."""
    knots = []
    for index in range(first, len(COMMANDS)):
        knots += ramp(COMMANDS[index] + 100 * PS, rise if index % 2 == 0 else fall, index % 2 == 0)
    return knots


def two_leg_edges(rise_a, fall_a, rise_b, fall_b):
    time, drive_a, node_a = leg(COMMANDS, 100 * PS, rise_a, fall_a, STOP)
    _, drive_b, node_b = leg(COMMANDS, 100 * PS, rise_b, fall_b, STOP)
    return (measure.edges(time, node_a, drive_a, VDD, *WINDOW, "A", bit_time=BIT)
            + measure.edges(time, node_b, drive_b, VDD, *WINDOW, "B", bit_time=BIT))


# edge pick

@pytest.mark.parametrize("rise, fall, worst_rising", [(60, 40, True), (40, 60, False)])
def test_worst_edge_follows_the_slower_direction(rise, fall, worst_rising):
    found = two_leg_edges(rise * PS, fall * PS, rise * PS, fall * PS)
    worst = measure.worst_edge(found)
    print(f"rise {rise} ps, fall {fall} ps: worst {worst.duration / PS:.2f} ps")
    assert worst.rising is worst_rising
    assert worst.duration / PS == pytest.approx(max(rise, fall), abs=0.01)
    assert measure.worst_edge(found, rising=True).duration / PS == pytest.approx(rise, abs=0.01)
    assert measure.worst_edge(found, rising=False).duration / PS == pytest.approx(fall, abs=0.01)
    assert len(found) == 8


@pytest.mark.parametrize("rise_a, rise_b, worst_leg", [(70, 50, "A"), (50, 70, "B")])
def test_worst_edge_follows_the_slower_leg(rise_a, rise_b, worst_leg):
    found = two_leg_edges(rise_a * PS, 30 * PS, rise_b * PS, 30 * PS)
    worst = measure.worst_edge(found)
    assert worst.leg == worst_leg
    assert worst.duration / PS == pytest.approx(70, abs=0.01)


def test_sag_after_a_rise_is_measured_by_its_swing():
    # rise of 50 ps, sag to 85% for 200 ps, back to the rail, then a 40 ps fall
    rise_start = COMMANDS[0] + 100 * PS
    knots = [(0.0, 0.0)] + ramp(rise_start, 50 * PS, True)
    knots += [(rise_start + 100 * PS, VDD), (rise_start + 150 * PS, 0.85 * VDD),
              (rise_start + 350 * PS, 0.85 * VDD), (rise_start + 400 * PS, VDD)]
    knots += later_edges(1)
    time, drive = piecewise(square(COMMANDS), STOP)
    node = [_at(knots, t) for t in time]

    # one bit after the command the node sits in the sag, so the swing ends at 85%
    found = measure.edges(time, node, drive, VDD, *WINDOW, "A", bit_time=BIT)
    print("sag case:", [f"{e.duration / PS:.1f}" for e in found])
    assert len(found) == 4
    assert not any(edge.stalled for edge in found)
    rise = found[0]
    assert rise.rising and rise.end_level == pytest.approx(0.85 * VDD)
    assert rise.duration / PS == pytest.approx(0.85 * 50, abs=0.01)
    assert measure.worst_edge(found, rising=True).duration / PS == pytest.approx(50, abs=0.01)
    assert measure.worst_edge(found, rising=False).duration / PS == pytest.approx(40, abs=0.01)


def plateau_leg(level, rise=40 * PS):
    """Leg A whose first rise ends on a plateau at level (a fraction of vdd) until the fall command."""
    rise_start = COMMANDS[0] + 100 * PS
    top = rise_start + rise / 0.8
    fall_start = COMMANDS[1] + 100 * PS
    knots = [(0.0, 0.0), (rise_start, 0.0), (top, level * VDD), (fall_start, level * VDD),
             (fall_start + 40 * PS / 0.8 * level, 0.0)]
    knots += later_edges(2)
    time, drive = piecewise(square(COMMANDS), STOP)
    return time, drive, [_at(knots, t) for t in time]


def test_loaded_edge_on_a_plateau_at_88_percent_counts_by_its_swing():
    # a hard rise ends at vdd minus the load current times R_on
    time, drive, node = plateau_leg(0.88)
    found = measure.edges(time, node, drive, VDD, *WINDOW, "A", bit_time=BIT)
    rise = next(edge for edge in found if edge.rising)
    print(f"plateau at 88%: {rise.duration / PS:.2f} ps, stalled {rise.stalled}")
    assert not rise.stalled
    assert rise.duration / PS == pytest.approx(40, abs=0.01)
    # the later regular rises of 50 ps are the worst edges
    assert measure.worst_edge(found).duration / PS == pytest.approx(50, abs=0.01)


def test_node_held_at_60_percent_is_a_stall_until_the_next_input_change():
    time, drive, node = plateau_leg(0.6)
    found = measure.edges(time, node, drive, VDD, *WINDOW, "A", bit_time=BIT)
    rise = next(edge for edge in found if edge.rising)
    leave = COMMANDS[0] + 100 * PS + 0.1 * 40 * PS / 0.8
    print(f"node held at 60%: {rise.duration / PS:.2f} ps, stalled {rise.stalled}")
    assert rise.stalled
    assert rise.start == pytest.approx(leave, abs=1e-15)
    assert rise.end == pytest.approx(COMMANDS[1] - LEAD, abs=1e-15)
    assert measure.worst_edge(found) is rise
    assert rise.duration > 80 * PS


@pytest.mark.parametrize("level, stalled", [(0.795, True), (0.805, False)])
def test_end_level_just_past_and_just_inside_the_stall_bound(level, stalled):
    time, drive, node = plateau_leg(level)
    rise = next(edge for edge in measure.edges(time, node, drive, VDD, *WINDOW, "A", bit_time=BIT) if edge.rising)
    assert rise.stalled is stalled


@pytest.mark.parametrize("stalled_leg", ["A", "B"])
def test_stall_on_either_leg_is_the_worst_edge(stalled_leg):
    time, drive, stalled_node = plateau_leg(0.6)
    _, _, good_node = leg(COMMANDS, 100 * PS, 50 * PS, 40 * PS, STOP)
    nodes = {"A": stalled_node, "B": good_node} if stalled_leg == "A" else {"A": good_node, "B": stalled_node}
    found = []
    for name, node in nodes.items():
        found += measure.edges(time, node, drive, VDD, *WINDOW, name, bit_time=BIT)
    worst = measure.worst_edge(found)
    assert worst.leg == stalled_leg and worst.stalled


def test_edge_that_stalls_is_counted_in_full():
    # the first rise leaves 10% and stalls at 70% until the fall command
    rise_start = COMMANDS[0] + 100 * PS
    leave = rise_start + 0.1 * 30 * PS
    knots = [(0.0, 0.0), (rise_start, 0.0), (rise_start + 30 * PS, 0.7 * VDD),
             (COMMANDS[1] + 100 * PS, 0.7 * VDD), (COMMANDS[1] + 100 * PS + 0.6 * 50 * PS, 0.1 * VDD),
             (COMMANDS[1] + 100 * PS + 50 * PS, 0.0)]
    knots += later_edges(2)
    time, drive = piecewise(square(COMMANDS), STOP)
    node = [_at(knots, t) for t in time]

    found = measure.edges(time, node, drive, VDD, *WINDOW, "A", bit_time=BIT)
    stalled = [edge for edge in found if edge.stalled]
    assert len(stalled) == 1 and stalled[0].rising
    assert stalled[0].start == pytest.approx(leave, abs=1e-15)
    assert stalled[0].end == pytest.approx(COMMANDS[1] - LEAD, abs=1e-15)
    worst = measure.worst_edge(found)
    print(f"stalled rise counted as {worst.duration / PS:.1f} ps")
    assert worst is stalled[0]
    assert worst.duration > 80 * PS

    # the fall that follows swings from 70% to the rail
    fall = next(edge for edge in found if not edge.rising and edge.command == pytest.approx(COMMANDS[1]))
    assert fall.begin_level == pytest.approx(0.7 * VDD)
    assert fall.start == pytest.approx(COMMANDS[1] + 103.5 * PS, abs=1e-15)
    assert fall.end == pytest.approx(COMMANDS[1] + 136 * PS, abs=1e-15)
    assert not fall.stalled


@pytest.mark.parametrize("duration, passes", [(80.5, False), (79.5, True)])
def test_edge_just_past_and_just_under_80_ps(duration, passes):
    found = two_leg_edges(duration * PS, 30 * PS, 40 * PS, 30 * PS)
    worst = measure.worst_edge(found).duration / PS
    print(f"planted {duration} ps, read {worst:.3f} ps")
    assert worst == pytest.approx(duration, abs=0.01)
    assert (worst <= 80) is passes


def test_zero_delay_edge_starts_before_its_command():
    # an ideal source crosses 10% before its input reaches 50%
    commands = COMMANDS
    knots = [(0.0, 0.0)]
    for index, at in enumerate(commands):
        knots += ramp(at - 10 * PS, 16 * PS, index % 2 == 0)
    time, drive = piecewise(square(commands), STOP)
    node = [_at(knots, t) for t in time]
    found = measure.edges(time, node, drive, VDD, *WINDOW, "A", bit_time=BIT)
    # the swing starts where the input leaves its rail, 0.5% of vdd into the node's ramp
    assert [round(edge.duration / PS, 3) for edge in found] == [15.92] * 4


def test_command_without_a_next_command_is_a_bench_error():
    time, drive, node = leg(COMMANDS, 100 * PS, 50 * PS, 40 * PS, STOP)
    with pytest.raises(measure.MeasureError, match="no next command"):
        measure.edges(time, node, drive, VDD, 0.0, STOP, "A", bit_time=BIT)


def test_edge_pick_without_a_bit_period_fails():
    time, drive, node = leg(COMMANDS, 100 * PS, 50 * PS, 40 * PS, STOP)
    with pytest.raises(measure.MeasureError, match="bit period"):
        measure.edges(time, node, drive, VDD, *WINDOW, "A")


def test_window_without_a_rising_edge_has_no_rise_figure():
    found = two_leg_edges(50 * PS, 40 * PS, 50 * PS, 40 * PS)
    falls = [edge for edge in found if not edge.rising]
    with pytest.raises(measure.MeasureError):
        measure.worst_edge(falls, rising=True)


# shoot-through

def test_crowbar_is_the_smaller_current_and_never_negative():
    assert measure.crowbar([5.0, 1.0, -2.0, 3.0], [2.0, 4.0, 1.0, -1.0]) == [2.0, 1.0, 0.0, 0.0]


@pytest.mark.parametrize("peak_a, peak_b, worst_leg", [(0.012, 0.005, "A"), (0.005, 0.012, "B")])
def test_shoot_through_takes_the_worse_leg(peak_a, peak_b, worst_leg):
    time = [k * PS for k in range(5)]
    legs = {"A": ([0, peak_a, 0.02, 0, 0], [0, 0.03, peak_a, 0, 0]),
            "B": ([0, 0, peak_b, 0.02, 0], [0, 0, 0.03, peak_b, 0])}
    load = [0.01, 0.03, -0.06, 0.02, 0.0]
    result = measure.shoot_through(time, legs, load, 0.0, 4 * PS)
    assert result.leg == worst_leg
    assert result.load_peak_a == pytest.approx(0.06)
    assert result.pct == pytest.approx(100 * max(peak_a, peak_b) / 0.06)


def test_shoot_through_uses_the_load_peak_magnitude_of_either_sign():
    time = [k * PS for k in range(3)]
    legs = {"A": ([0, 0.01, 0], [0, 0.01, 0])}
    assert measure.shoot_through(time, legs, [0.02, -0.05, 0.01], 0, 2 * PS).load_peak_a == pytest.approx(0.05)
    assert measure.shoot_through(time, legs, [-0.02, 0.05, 0.01], 0, 2 * PS).load_peak_a == pytest.approx(0.05)


def test_shoot_through_without_load_current_is_an_error():
    time = [0.0, PS]
    with pytest.raises(measure.MeasureError):
        measure.shoot_through(time, {"A": ([1, 1], [1, 1])}, [0.0, 0.0], 0, PS)


def test_shoot_through_peak_is_taken_inside_the_window_only():
    time = [k * PS for k in range(6)]
    legs = {"A": ([0.5, 0, 0.01, 0, 0, 0.5], [0.5, 0, 0.01, 0, 0, 0.5])}
    load = [1.0, 0.1, 0.1, 0.1, 0.1, 1.0]
    result = measure.shoot_through(time, legs, load, 1 * PS, 4 * PS)
    assert result.peak_a == pytest.approx(0.01)
    assert result.load_peak_a == pytest.approx(0.1)


# drain-source stress

@pytest.mark.parametrize("a_low, b_low, worst", [(-0.3, -0.1, ("A", "pmos")), (-0.1, -0.3, ("B", "pmos"))])
def test_vds_peak_takes_the_worse_leg(a_low, b_low, worst):
    time = [0.0, PS, 2 * PS]
    supply, ground = [1.2] * 3, [0.0] * 3
    legs = {"A": (supply, [0.0, a_low, 1.2], ground), "B": (supply, [1.2, b_low, 0.0], ground)}
    value, leg_name, switch = measure.vds_peak(time, legs, 0, 2 * PS)
    assert (leg_name, switch) == worst
    assert value == pytest.approx(1.5)


@pytest.mark.parametrize("node, worst_switch, expected", [([0.0, -0.2, 1.2], "pmos", 1.4),
                                                        ([0.0, 1.45, 1.2], "nmos", 1.45)])
def test_vds_peak_takes_the_worse_switch(node, worst_switch, expected):
    time = [0.0, PS, 2 * PS]
    value, _, switch = measure.vds_peak(time, {"A": ([1.2] * 3, node, [0.0] * 3)}, 0, 2 * PS)
    assert switch == worst_switch
    assert value == pytest.approx(expected)


# power and efficiency

def test_average_is_exact_for_a_ramp_and_interpolates_the_ends():
    time = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 1.0, 3.0, 4.0]
    assert measure.average(time, values, 0.5, 3.5) == pytest.approx(2.0)


def test_average_outside_the_data_is_an_error():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def test_efficiency_and_dbm():
    assert measure.efficiency_pct(0.03, [0.02, 0.02]) == pytest.approx(75.0)
    assert measure.dbm(0.0467) == pytest.approx(16.69, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(0.03, [0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


# bench output

TABLE = " time v(outa) i(vload)\n 0.0 0.0 0.0\n 1e-12 0.5 0.01\n 2e-12 1.0 0.02\n"


def test_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(TABLE)
    columns = measure.read_table(path, ["v(outa)", "i(vload)"])
    assert columns["v(outa)"] == [0.0, 0.5, 1.0]


@pytest.mark.parametrize("text, message", [
    (TABLE.replace(" i(vload)", ""), "lacks the columns i\\(vload\\)"),
    (TABLE.replace(" time", " time extra"), "fields"),
    (TABLE.replace("v(outa)", "v(outb)"), "lacks the columns v\\(outa\\)"),
    (TABLE.replace("0.5", "0.5.1"), "is no number"),
    (TABLE.replace("0.5", "nan"), "not finite"),
    (TABLE.replace(" 2e-12 1.0 0.02", " 2e-12 1.0"), "fields"),
    (TABLE.splitlines()[0], "too few"),
    ("", "too few"),
])
def test_table_with_a_missing_or_garbled_column_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(path, ["v(outa)", "i(vload)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(outa)"])


FIGURES = "pout_dbm = 15.3\neta_drain_pct = 82\neta_total_pct = 70\nt_sw_ps = 104\nvds_peak_v = 1.19\n"


def test_figure_lines_parse():
    found = bench.parse_figures(FIGURES)
    assert found["t_sw_ps"] == 104 and found["vds_peak_v"] == pytest.approx(1.19)


@pytest.mark.parametrize("text", [
    FIGURES.replace("t_sw_ps = 104\n", ""),
    FIGURES.replace("= 104", "= 1O4"),
    FIGURES.replace("= 104", "= nan"),
    FIGURES.replace("= 104", "= inf"),
    FIGURES.replace("t_sw_ps = 104", "t_sw_ps = "),
    FIGURES + "periodic: done\n",
])
def test_missing_or_garbled_figure_line_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, required=("pout_dbm", "t_sw_ps"))


def test_dbm_of_the_hand_value():
    hand = 8 / math.pi ** 2 * VDD ** 2 / 25
    assert measure.dbm(hand) == pytest.approx(16.69, abs=0.01)


# switch channel dissipation

def sine_leg(amplitude, resistance, count=2000):
    """One period of a leg whose PMOS conducts a sine of current with its drop i R across it."""
    time = [k * PERIOD / count for k in range(count + 1)]
    current = [amplitude * math.sin(2 * math.pi * t / PERIOD) for t in time]
    supply = [VDD] * len(time)
    node = [VDD - i * resistance for i in current]
    zero = [0.0] * len(time)
    return time, (current, zero, supply, node, zero)


def test_on_state_loss_of_a_sine_is_half_i_squared_r():
    time, waves = sine_leg(0.05, 2.0)
    on_state, transition = measure.channel_loss(time, {"A": waves}, VDD, 0, PERIOD)
    print(f"on-state {on_state * 1e3:.5f} mW against {0.5 * 0.05 ** 2 * 2 * 1e3:.5f} mW, transition {transition}")
    assert on_state == pytest.approx(0.5 * 0.05 ** 2 * 2.0, rel=1e-4)
    assert transition == 0


def test_channel_loss_splits_at_the_on_state_limit():
    # 1 mA at a drain-source voltage just below and just above 20% of vdd
    time = [0.0, 1e-9]
    for across, on_expected in ((0.2 * VDD - 1e-6, True), (0.2 * VDD + 1e-6, False)):
        node = [VDD - across] * 2
        legs = {"A": ([1e-3] * 2, [0.0] * 2, [VDD] * 2, node, [0.0] * 2)}
        on_state, transition = measure.channel_loss(time, legs, VDD, 0, 1e-9)
        print(f"{across:.6f} V: on-state {on_state:.4g} W, transition {transition:.4g} W")
        assert (on_state > 0) == on_expected and (transition > 0) == (not on_expected)
        assert on_state + transition == pytest.approx(1e-3 * across)


def test_channel_loss_adds_both_legs_and_both_switches():
    # NMOS of leg B conducting 2 mA at 0.1 V, PMOS of leg A at 0.6 V and 1 mA
    time = [0.0, 1e-9]
    legs = {"A": ([1e-3] * 2, [0.0] * 2, [VDD] * 2, [VDD - 0.6] * 2, [0.0] * 2),
            "B": ([0.0] * 2, [2e-3] * 2, [VDD] * 2, [0.1] * 2, [0.0] * 2)}
    on_state, transition = measure.channel_loss(time, legs, VDD, 0, 1e-9)
    assert on_state == pytest.approx(2e-4)
    assert transition == pytest.approx(6e-4)


def test_channel_loss_refuses_short_or_missing_waves():
    time = [0.0, 1e-9]
    with pytest.raises(measure.MeasureError, match="each with 2 points"):
        measure.channel_loss(time, {"A": ([1e-3], [0.0] * 2, [VDD] * 2, [0.0] * 2, [0.0] * 2)}, VDD, 0, 1e-9)
    with pytest.raises(measure.MeasureError, match="needs i_p, i_n"):
        measure.channel_loss(time, {"A": ([1e-3] * 2, [0.0] * 2)}, VDD, 0, 1e-9)
    with pytest.raises(measure.MeasureError, match="no leg"):
        measure.channel_loss(time, {}, VDD, 0, 1e-9)


# terminal-pair stress

STRESS_TIME = [0.0, 1e-12, 2e-12, 3e-12]
STRESS_NODES = {
    "out": [0.0, -0.3, 1.2, 0.6],
    "gate": [1.2, 1.2, 0.0, 0.0],
    "supply": [1.2, 1.2, 1.2, 1.2],
    "ground": [0.0, 0.0, 0.0, 0.0],
    "inner": [0.9, 0.1, 0.5, 0.5],
    "bias": [0.25, 0.25, 0.25, 0.25],
}


@pytest.mark.parametrize("devices, expected", [
    # gate-drain of the first device is the largest pair: 1.2 - (-0.3) = 1.5 V at 1 ps
    ([("first", ("out", "gate", "ground", "ground")), ("second", ("inner", "bias", "out", "out"))],
     (1.5, "first", "gd", "gate", "out", 1e-12)),
    # listed last, the same device and pair is still the worst
    ([("second", ("inner", "bias", "out", "out")), ("first", ("out", "gate", "ground", "ground"))],
     (1.5, "first", "gd", "gate", "out", 1e-12)),
    # a PMOS from the supply to a node that dips: gate-drain, drain-source and drain-bulk all read
    # 1.2 - (-0.3) = 1.5 V, so the first pair in order, gate-drain, is named
    ([("pmos", ("out", "supply", "supply", "supply"))], (1.5, "pmos", "gd", "supply", "out", 1e-12)),
    # source-bulk as the last pair of the last device: 0.9 V from inner to ground at 0 ps
    ([("small", ("bias", "bias", "bias", "bias")), ("last", ("bias", "bias", "inner", "ground"))],
     (0.9, "last", "sb", "inner", "ground", 0.0)),
])
def test_terminal_peak_names_the_worst_pair_in_both_orders(devices, expected):
    found = measure.terminal_peak(STRESS_TIME, STRESS_NODES, devices, [(0.0, 3e-12)])
    print(found)
    value, device, pair, first, second, at = expected
    assert found.value == pytest.approx(value)
    assert (found.device, found.pair, found.first, found.second, found.time) == (device, pair, first, second, at)


def test_terminal_peak_keeps_to_the_window():
    devices = [("first", ("out", "gate", "ground", "ground"))]
    found = measure.terminal_peak(STRESS_TIME, STRESS_NODES, devices, [(1.5e-12, 3e-12)])
    # past the dip gate-drain and drain-source both read 1.2 V at 2 ps, and gate-drain comes first
    assert found.value == pytest.approx(1.2) and found.time == 2e-12 and found.pair == "gd"
    spans = [(0.0, 0.5e-12), (2.5e-12, 3e-12)]
    assert measure.terminal_peak(STRESS_TIME, STRESS_NODES, devices, spans).value == pytest.approx(1.2)


def test_drain_source_alone_reads_the_switch_stress():
    devices = [("pmos", ("out", "gate", "supply", "supply"))]
    found = measure.terminal_peak(STRESS_TIME, STRESS_NODES, devices, [(0.0, 3e-12)], pairs=("ds",))
    assert found.value == pytest.approx(1.5) and found.pair == "ds"


@pytest.mark.parametrize("nodes, devices, words", [
    ({k: v for k, v in STRESS_NODES.items() if k != "bias"}, [("cascode", ("out", "bias", "inner", "inner"))],
     "no waveform of node bias, a terminal of cascode"),
    (dict(STRESS_NODES, out=[0.0, 0.1]), [("first", ("out", "gate", "ground", "ground"))], "node out has 2 points"),
    (STRESS_NODES, [("three", ("out", "gate", "ground"))], "three has 3 terminals"),
    (STRESS_NODES, [], "no device to judge"),
    (STRESS_NODES, [("tied", ("bias", "bias", "bias", "bias"))], "joins a node to itself"),
])
def test_terminal_peak_refuses_missing_or_garbled_input(nodes, devices, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.terminal_peak(STRESS_TIME, nodes, devices, [(0.0, 3e-12)])


def test_terminal_peak_needs_a_sample_in_the_window():
    with pytest.raises(measure.MeasureError, match="no sample inside the window"):
        measure.terminal_peak(STRESS_TIME, STRESS_NODES, [("first", ("out", "gate", "ground", "ground"))],
                              [(4e-12, 5e-12)])
