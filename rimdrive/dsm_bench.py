"""Stream bench timeline, inputs and figures"""

from dataclasses import dataclass

from . import measure, runner, stream
from .bench import BenchError

# leg inputs (INA, INB) of each level, as in Section III of the H-bridge paper
LEVEL_MAP = {1: (1, 0), 0: (0, 0), -1: (0, 1)}

# two repeats of a settled pattern part differ by no more than this in peak load current
SETTLE_LIMIT_PCT = 1.0


@dataclass(frozen=True)
class Timing:
    name: str
    kind: str
    start: float
    stop: float
    measured: float       # start of the measured bits
    repeat_time: float    # one repeat of a pattern, 0 for a modulator part


def timeline(parts, bit_time, lead):
    """Start, stop and measured span of every part, with the first bit starting at lead."""
    found, at = [], lead
    for part in parts:
        stop = at + len(part.levels) * bit_time
        repeat_time = part.repeat * bit_time if part.kind == "pattern" else 0.0
        found.append(Timing(part.name, part.kind, at, stop, at + part.settle_bits * bit_time, repeat_time))
        at = stop
    return found


def measured_spans(parts, bit_time, lead):
    """The measured span of every part."""
    return [(timing.measured, timing.stop) for timing in timeline(parts, bit_time, lead)]


def inputs_text(parts, vdd, bit_time, edge, lead, level_map=LEVEL_MAP):
    """PWL sources of INA and INB for the stream, and the stop time one and a half bits after its last bit.

    Each input change is a linear ramp of the edge time centred on the bit boundary. Before the first bit both
    inputs are low (level 0).
    """
    levels = [level for part in parts for level in part.levels]
    if not levels:
        raise BenchError("the stream holds no bit")
    stop_time = lead + (len(levels) + 1.5) * bit_time
    lines = [f"* leg inputs of {len(levels)} bits at {1 / bit_time:.6g} bit/s, written by the stream bench runner"]
    for index, (name, node) in enumerate((("vina", "ina"), ("vinb", "inb"))):
        state = 0
        points = [(0.0, 0.0)]
        for bit, level in enumerate(levels):
            try:
                wanted = level_map[level][index]
            except KeyError:
                raise BenchError(f"level {level} has no leg inputs in the level map") from None
            if wanted != state:
                boundary = lead + bit * bit_time
                points += [(boundary - edge / 2, state * vdd), (boundary + edge / 2, wanted * vdd)]
                state = wanted

        # hold the last level a bit past the stop time, because a source breakpoint on the stop time itself
        # stopped ngspice there with a timestep too small
        points.append((stop_time + bit_time, state * vdd))
        lines.append(f"{name} {node} 0 pwl(")
        lines += [f"+ {time:.6e} {value:.6g}" for time, value in points]
        lines.append("+ )")
    lines += [f".csparam stop_time={stop_time:.6e}", ""]
    return "\n".join(lines), stop_time


def settling(time, load, timing):
    """Peak load current in the last repeat of a pattern part and in the repeat before, and their difference in %."""
    last = measure.peak(time, [abs(i) for i in load], timing.stop - timing.repeat_time, timing.stop)
    before = measure.peak(time, [abs(i) for i in load], timing.stop - 2 * timing.repeat_time,
                          timing.stop - timing.repeat_time)
    if last <= 0:
        raise BenchError(f"part {timing.name} has no load current in its last repeat")
    return last, before, 100 * abs(last - before) / last


def check_settled(time, load, timings, limit_pct=SETTLE_LIMIT_PCT):
    """Settled peak load current of every pattern part; a part that has not settled is a bench error."""
    found = {}
    for timing in timings:
        if timing.kind != "pattern":
            continue
        if timing.stop - 2 * timing.repeat_time < timing.start - 1e-15:
            raise BenchError(f"part {timing.name} holds fewer than two repeats, so its settling can't be judged")
        last, before, drift = settling(time, load, timing)
        if drift > limit_pct:
            raise BenchError(f"part {timing.name} has not settled: its peak load current is {last * 1e3:.2f} mA in "
                             f"its last repeat and {before * 1e3:.2f} mA in the repeat before, {drift:.2f}% apart "
                             f"(at most {limit_pct:g}%), so its edges were not measured at the settled current")
        found[timing.name] = (last, drift)
    return found


def edge_span(timing, bit_time):
    """Commands of the measured bits: a part's input changes sit on its bit boundaries, half a bit from the ends."""
    return timing.measured - bit_time / 2, timing.stop - bit_time / 2


def hard_edges(time, load, all_edges):
    """For each leg and direction, the largest load current that opposes a commanded edge, with the edge.

    A rise is opposed by current out of OUTx into the load, a fall by current into OUTx from the load. The load
    current i(vload) is positive out of OUTA and into OUTB. It is read halfway through the node's edge, because
    the chain delay puts the edge up to a tenth of a carrier period after its command.
    """
    worst = {}
    for edge in all_edges:
        middle = (edge.start + edge.end) / 2
        out_of_node = measure.interpolate(time, load, middle) * (1 if edge.leg == "A" else -1)
        opposing = out_of_node if edge.rising else -out_of_node
        key = (edge.leg, edge.rising)
        if key not in worst or opposing > worst[key][0]:
            worst[key] = (opposing, edge)
    return worst


def resonator_energy(time, load, inductance, capacitance):
    """Energy stored in the series resonator at every time point, from the load current alone.

    Both halves carry the load current, so the inductors hold L i^2 / 2 in all and the two series capacitors of 2C,
    which start empty, hold q^2 / 2C with q the integral of the load current.
    """
    charge, energy = 0.0, []
    for index, current in enumerate(load):
        if index:
            charge += (time[index] - time[index - 1]) * (current + load[index - 1]) / 2
        energy.append(inductance * current ** 2 / 2 + charge ** 2 / (2 * capacitance))
    return energy


def figures(waves, channels, parts, vdd, bit_time, lead, resonator, design_only=False, stress=None, say=None):
    """The stream's figures; without stress (a runner.BlockStress) the drain-source stress is judged at the
    block's pins."""
    time, load = waves["time"], waves["i(vload)"]
    if stress is None:
        stress = runner.BlockStress(waves, [], [], {})
    timings = timeline(parts, bit_time, lead)
    settled = check_settled(time, load, timings)
    spans = [(timing.measured, timing.stop) for timing in timings]

    # spec figures over the measured bits of every part
    found = runner.shoot_through_figures(waves, channels, spans)
    all_edges = []
    for timing in timings:
        all_edges += runner.leg_edges(waves, vdd, [edge_span(timing, bit_time)], bit_time)
    found.update(runner.edge_figures(all_edges))
    found.update(stress.figures(spans, say))

    # supporting figures of each part
    for timing, span in zip(timings, spans):
        per_part = stress.figures([span])
        for name in ("vds_peak", "soa_peak"):
            if f"{name}_v" in per_part:
                found[f"{name}_{timing.name}_v"] = per_part[f"{name}_v"]
        if timing.name in settled:
            found[f"i_load_peak_{timing.name}_ma"] = settled[timing.name][0] * 1e3
            found[f"settle_{timing.name}_pct"] = settled[timing.name][1]
            last = (timing.stop - timing.repeat_time, timing.stop)
            found[f"p_load_{timing.name}_mw"] = 1e3 * measure.average(time, runner.load_power(waves), *last)
        if timing.kind == "modulator":
            found.update(segment_figures(waves, timing.name, span, resonator))

    # load current against the hardest edges
    for (leg, rising), (current, _) in sorted(hard_edges(time, load, all_edges).items()):
        found[f"i_hard_{'rise' if rising else 'fall'}_{leg.lower()}_ma"] = current * 1e3
    if design_only:
        found.update(runner.leg_edge_figures(all_edges))
    return found


def segment_figures(waves, name, span, resonator):
    """Output power and efficiency of a stream segment.

    A segment as short as this one starts and ends with different energy in the resonator, and that difference
    reaches the load without passing the supplies. It is therefore counted as drawn from the switch supplies.
    """
    time = waves["time"]
    load_w = measure.average(time, runner.load_power(waves), *span)
    supplies_w = runner.supply_powers(waves, span)
    energy = resonator_energy(time, waves["i(vload)"], *resonator)
    stored_w = (measure.interpolate(time, energy, span[1]) - measure.interpolate(time, energy, span[0])) / (
        span[1] - span[0])
    drain_w = supplies_w["vdda"] + supplies_w["vddb"] - stored_w
    return {
        f"pout_{name}_dbm": measure.dbm(load_w),
        f"p_stored_{name}_mw": stored_w * 1e3,
        f"eta_drain_{name}_pct": measure.efficiency_pct(load_w, [drain_w]),
        f"eta_total_{name}_pct": measure.efficiency_pct(load_w, [drain_w, supplies_w["vddd"]]),
    }


def read_parts(path):
    """The parts of a stream file, each pattern part checked for its settle length."""
    parts = stream.read(path).parts
    for part in parts:
        if part.kind == "pattern":
            stream.check_settle(part)
    return parts
