"""Periodic bench figures."""

import math
from dataclasses import dataclass


class MeasureError(ValueError):
    """Bench data that can't give a figure."""


# data tables

def read_table(path, required):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into columns by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")

    names = [name.lower() for name in lines[0]]
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header names {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(_number(field, path, number))

    time = columns[names[0]]
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise MeasureError(f"{path}: time runs backwards at {later:.6g} s")
    return columns


def _number(field, path, line):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path} line {line}: '{field}' is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path} line {line}: '{field}' is not finite")
    return value


# window averages and peaks

def interpolate(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def average(time, values, start, stop):
    """Trapezoidal mean of values over [start, stop], interpolated at both ends."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    points = [(start, interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak(time, values, start, stop):
    """Largest value inside [start, stop]."""
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:.6g} and {stop:.6g} s")
    return max(inside)


def product(first, second):
    return [a * b for a, b in zip(first, second)]


def dbm(power_w):
    if power_w <= 0:
        raise MeasureError(f"load power {power_w:.6g} W is not positive, so it has no dBm value")
    return 10 * math.log10(power_w / 1e-3)


# power and efficiency

def efficiency_pct(load_w, supplies_w):
    """Load power over the summed supply powers, in %."""
    drawn = sum(supplies_w)
    if drawn <= 0:
        raise MeasureError(f"supply power {drawn:.6g} W is not positive")
    return 100 * load_w / drawn


# shoot-through

@dataclass(frozen=True)
class ShootThrough:
    leg: str
    peak_a: float
    load_peak_a: float
    per_leg_a: dict

    @property
    def pct(self):
        return 100 * self.peak_a / self.load_peak_a


def crowbar(pull_up, pull_down):
    """i_st(t) = max(0, min(i_p, i_n)), both positive from supply to ground."""
    return [max(0.0, min(up, down)) for up, down in zip(pull_up, pull_down)]


def shoot_through(time, legs, load_current, start, stop):
    """Worst leg's crowbar peak over the peak load current magnitude.

    legs maps a leg name to (i_p, i_n), each positive in the direction supply to
    ground through that switch.
    """
    load_peak = peak(time, [abs(i) for i in load_current], start, stop)
    if load_peak <= 0:
        raise MeasureError("the load current is zero over the window, so shoot-through has no reference")
    per_leg = {leg: peak(time, crowbar(up, down), start, stop) for leg, (up, down) in legs.items()}
    worst = max(per_leg, key=per_leg.get)
    return ShootThrough(worst, per_leg[worst], load_peak, per_leg)


def shoot_through_over(time, legs, load_current, spans):
    """shoot_through over several spans: the worst leg's crowbar peak in any of them over the largest load peak."""
    if not spans:
        raise MeasureError("no span to judge for shoot-through")
    load_peak = max(peak(time, [abs(i) for i in load_current], *span) for span in spans)
    if load_peak <= 0:
        raise MeasureError("the load current is zero over the window, so shoot-through has no reference")
    per_leg = {leg: max(peak(time, crowbar(up, down), *span) for span in spans) for leg, (up, down) in legs.items()}
    worst = max(per_leg, key=per_leg.get)
    return ShootThrough(worst, per_leg[worst], load_peak, per_leg)


# switch-node edges

@dataclass(frozen=True)
class Crossing:
    time: float
    rising: bool


@dataclass(frozen=True)
class Edge:
    leg: str
    rising: bool
    command: float
    deadline: float
    start: float
    end: float
    stalled: bool
    begin_level: float = 0.0
    end_level: float = 0.0

    @property
    def duration(self):
        return self.end - self.start


# a node that ends further than this from its rail, in parts of vdd, has stalled
STALL_FRACTION = 0.2

# an input has left its rail once it is this far from it, in parts of vdd
DEPARTURE_FRACTION = 0.005


def crossings(time, values, level):
    """Every crossing of level, linearly interpolated, in time order."""
    found = []
    above = values[0] >= level
    for index in range(1, len(values)):
        now = values[index] >= level
        if now != above:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            at = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
            found.append(Crossing(at, now))
            above = now
    return found


def commands(time, drive, vdd):
    """Command times from the 50% crossings of a leg input."""
    return crossings(time, drive, vdd / 2)


@dataclass(frozen=True)
class Command:
    rising: bool
    departure: float      # the input leaves its rail
    middle: float         # the input crosses 50% of vdd


def input_changes(time, drive, vdd):
    """Every change of a leg input, with the time it left its rail and the time it crossed half supply."""
    found = []
    near_low = crossings(time, drive, DEPARTURE_FRACTION * vdd)
    near_high = crossings(time, drive, (1 - DEPARTURE_FRACTION) * vdd)
    for middle in commands(time, drive, vdd):
        leaving = near_low if middle.rising else near_high
        before = [c.time for c in leaving if c.rising == middle.rising and c.time <= middle.time]
        found.append(Command(middle.rising, before[-1] if before else middle.time, middle.time))
    return found


def edges(time, node, drive, vdd, start, stop, leg="", bit_time=None):
    """Every switch-node edge commanded inside [start, stop).

    The swing runs from the node's level where the input leaves its rail to
    its level one bit period later, or at the leg's next input change if that
    comes first. The edge runs from the last crossing of 10% of the swing to
    the first crossing of 90% of it. An end level further than STALL_FRACTION
    of vdd from the rail is a stall, and the edge then lasts until the next
    input change. A node that does not move towards an end level that is at
    its rail gives an edge of zero length.
    """
    if bit_time is None or bit_time <= 0:
        raise MeasureError("the edge pick needs the bit period of the drive")
    ordered = input_changes(time, drive, vdd)
    found = []
    for index, command in enumerate(ordered):
        if not start <= command.middle < stop:
            continue
        following = ordered[index + 1].departure if index + 1 < len(ordered) else None
        settled = command.departure + bit_time
        if following is None and settled > time[-1]:
            raise MeasureError(
                f"leg {leg} command at {command.middle * 1e12:.1f} ps has no next command and no full bit "
                "period in the data, so the bench window is laid too close to the end of the run")
        deadline = following if following is not None else time[-1]
        found.append(_edge(time, node, vdd, leg, command, min(settled, deadline), deadline))
    return found


def _edge(time, node, vdd, leg, command, settled, deadline):
    begin_level = interpolate(time, node, command.departure)
    end_level = interpolate(time, node, settled)
    rail = vdd if command.rising else 0.0
    swing = end_level - begin_level
    towards = swing > 0 if command.rising else swing < 0
    stalled = abs(end_level - rail) > STALL_FRACTION * vdd

    if not towards and not stalled:
        return Edge(leg, command.rising, command.middle, deadline, command.middle, command.middle, False,
                    begin_level, end_level)

    low = begin_level + 0.1 * swing
    high = begin_level + 0.9 * swing
    if stalled:
        end = deadline
    else:
        arrivals = [c.time for c in crossings(time, node, high)
                    if c.rising == command.rising and command.departure < c.time <= settled]
        if not arrivals:
            raise MeasureError(f"leg {leg} edge at {command.middle * 1e12:.1f} ps never crosses 90% of its swing")
        end = arrivals[0]
    departures = [c.time for c in crossings(time, node, low)
                  if c.rising == command.rising and command.departure <= c.time <= end] if towards else []
    begin = departures[-1] if departures else command.departure
    return Edge(leg, command.rising, command.middle, deadline, begin, end, stalled, begin_level, end_level)


def worst_edge(found, rising=None):
    """Longest edge, of one direction if rising is given."""
    chosen = [edge for edge in found if rising is None or edge.rising == rising]
    if not chosen:
        kind = {None: "", True: "rising ", False: "falling "}[rising]
        raise MeasureError(f"no {kind}switch-node edge was commanded inside the window")
    return max(chosen, key=lambda edge: edge.duration)


# drain-source stress

def vds_peak(time, legs, start, stop):
    """Largest V(VDDx) - V(OUTx) or V(OUTx) - V(VSSx); legs maps a name to (v_vdd, v_out, v_vss)."""
    worst = None
    for leg, (supply, node, ground) in legs.items():
        across_up = peak(time, [s - n for s, n in zip(supply, node)], start, stop)
        across_down = peak(time, [n - g for n, g in zip(node, ground)], start, stop)
        for value, switch in ((across_up, "pmos"), (across_down, "nmos")):
            if worst is None or value > worst[0]:
                worst = (value, leg, switch)
    if worst is None:
        raise MeasureError("no leg to judge for drain-source voltage")
    return worst


# terminal-pair stress

# terminal pairs of a MOSFET by (drain, gate, source, bulk) position
PAIRS = {"gs": (1, 2), "gd": (1, 0), "gb": (1, 3), "ds": (0, 2), "db": (0, 3), "sb": (2, 3)}


@dataclass(frozen=True)
class Stress:
    value: float
    device: str
    pair: str
    first: str
    second: str
    time: float


def terminal_peak(time, nodes, devices, spans, pairs=tuple(PAIRS)):
    """Largest |V(a) - V(b)| inside the spans across the given terminal pairs of every device.

    devices lists (name, (drain, gate, source, bulk) node names) and nodes maps a node name to its waveform.
    On a tie the first device in the list and its first pair in order are named.
    """
    if not devices:
        raise MeasureError("no device to judge for terminal-pair voltage")
    unknown = [pair for pair in pairs if pair not in PAIRS]
    if unknown:
        raise MeasureError(f"no terminal pair {', '.join(unknown)} (pairs are {', '.join(PAIRS)})")
    inside = [index for index, at in enumerate(time) if any(start <= at <= stop for start, stop in spans)]
    if not inside:
        raise MeasureError("no sample inside the window for the terminal-pair voltages")

    peaks, best = {}, None
    for name, terminals in devices:
        if len(terminals) != 4:
            raise MeasureError(f"{name} has {len(terminals)} terminals, a MOSFET has 4")
        for node in terminals:
            if node not in nodes:
                raise MeasureError(f"no waveform of node {node}, a terminal of {name}")
            if len(nodes[node]) != len(time):
                raise MeasureError(f"node {node} has {len(nodes[node])} points, the time axis {len(time)}")
        for pair in pairs:
            first, second = (terminals[position] for position in PAIRS[pair])
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            if key not in peaks:
                high, low = nodes[key[0]], nodes[key[1]]
                index = max(inside, key=lambda at: abs(high[at] - low[at]))
                peaks[key] = (abs(high[index] - low[index]), time[index])
            value, at = peaks[key]
            if best is None or value > best.value:
                best = Stress(value, name, pair, first, second, at)
    if best is None:
        raise MeasureError("every judged terminal pair joins a node to itself")
    return best


# switch channel dissipation

def channel_loss(time, legs, vdd, start, stop, on_fraction=0.2):
    """Mean channel dissipation of the switches over [start, stop], as (on-state, transition) in W.

    legs maps a leg name to (i_p, i_n, v_vdd, v_out, v_vss), with i_p and i_n
    positive from supply to ground. A switch is in its on state while its
    drain-source voltage is at most on_fraction of vdd, where it dissipates
    only by its resistance; above that it is charging the node or
    overlapping with the other switch.
    """
    if not legs:
        raise MeasureError("no leg to judge for channel dissipation")
    limit = on_fraction * vdd
    count = len(time)
    on_state, transition = [0.0] * count, [0.0] * count
    for leg, waves in legs.items():
        if len(waves) != 5 or any(len(wave) != count for wave in waves):
            raise MeasureError(f"leg {leg} needs i_p, i_n, v_vdd, v_out and v_vss, each with {count} points")
        up, down, supply, node, ground = waves
        for index in range(count):
            for current, across in ((up[index], supply[index] - node[index]),
                                    (down[index], node[index] - ground[index])):
                target = on_state if abs(across) <= limit else transition
                target[index] += current * across
    return average(time, on_state, start, stop), average(time, transition, start, stop)
