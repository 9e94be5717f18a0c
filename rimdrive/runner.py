"""Bench runner parts"""

import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bench, measure, sizing
from .bench import BenchError
from .model import parse_value

CELL = "hbridge"
PORTS = sizing.PORTS
BIAS_PORTS = sizing.BIAS_PORTS
SWITCH_MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
LEGS = ("A", "B")
BIAS_OHM = 1000.0
DESIGN = bench.ROOT / "design" / "hbridge.toml"

WAVES = ("v(ina)", "v(inb)", "v(outa)", "v(outb)", "v(vdda)", "v(vddb)", "v(vddd)", "v(vssa)", "v(vssb)", "v(vss)",
         "v(loadp)", "v(loadn)", "i(vload)", "i(vvdda)", "i(vvddb)", "i(vvddd)", "i(vvssa)", "i(vvssb)", "i(vvss)")
SWITCH_WAVES = ("ip_a", "in_a", "ip_b", "in_b")
PIN_WAVES = {"vdda": "i(vvdda)", "vddb": "i(vvddb)", "vddd": "i(vvddd)", "vssa": "i(vvssa)", "vssb": "i(vvssb)",
             "vss": "i(vvss)", "load": "i(vload)"}
# 0 V sources inside the block whose currents the benches print, named vprobe_<device>_<terminal>
PROBE_PREFIX = "vprobe_"
ERRORS = (BenchError, measure.MeasureError, OSError, ValueError)


# netlist

@dataclass(frozen=True)
class Switch:
    leg: str
    model: str
    path: str             # instance path below xdut, lower case, dot separated
    drain_away: bool      # drain on the node side of the device rather than on the leg supply
    role: str = "switch"  # "switch" on the leg supply, "cascode" on OUTx
    nets: tuple = ()      # drain, gate, source and bulk, pieces merged

    @property
    def kind(self):
        return SWITCH_MODELS[self.model]

    def probe(self, quantity):
        return f"@n.xdut.{self.path}.n{self.model}[{quantity}]"


@dataclass(frozen=True)
class Device:
    """A kit device of the block with the bench nodes of its drain, gate, source and bulk."""
    path: str
    model: str
    nodes: tuple


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of a netlist as name -> (ports, body lines), names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt in the netlist")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
    return found


def base_net(net):
    """A net's name without the piece suffix that RC extraction adds (OUTA__3 is OUTA)."""
    return net.upper().split("__")[0]


def instances(cells, name, nets=None, prefix=""):
    """Flatten a cell into (path, model, nets) of its kit devices."""
    ports, body = cells[name]
    mapping = dict(zip([port.upper() for port in ports], nets or [port.upper() for port in ports]))
    joined = probe_joins(body)
    flat = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            continue
        model = plain[-1].lower()
        local = []
        for net in plain[:-1]:
            net = joined.get(net.upper(), net.upper())
            local.append(mapping.get(net, f"{prefix}{net}"))
        path = f"{prefix}{words[0].lower()}"
        if model in SWITCH_MODELS:
            flat.append((path, model, local))
        elif model in cells:
            flat += instances(cells, model, local, f"{path}.")
    return flat


def probe_joins(body):
    """The device-side net of every 0 V probe source in a cell, mapped to the net it measures."""
    joined = {}
    for words in body:
        if words[0].lower().startswith(PROBE_PREFIX):
            if len(words) != 4 or words[3] != "0":
                raise BenchError(f"{words[0]} is no 0 V probe source (it reads '{' '.join(words)}')")
            joined[words[2].upper()] = words[1].upper()
    return joined


def block_instances(netlist_text):
    """The block's kit devices as (path, model, nets), its ports checked against the deck's."""
    cells = subcircuits(netlist_text)
    if CELL not in cells:
        raise BenchError(f"the netlist holds no .subckt {CELL}")
    ports = tuple(port.upper() for port in cells[CELL][0])
    if ports not in (PORTS, PORTS + BIAS_PORTS):
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, the deck connects {' '.join(PORTS)} "
                         f"and, for a cascode leg, {' '.join(BIAS_PORTS)}")
    flat = instances(cells, CELL)
    for path, model, nets in flat:
        if len(nets) != 4:
            raise BenchError(f"{path} ({model}) has {len(nets)} terminals, a kit MOSFET has 4")
    return ports, flat


def channel_ends(nets):
    return {base_net(nets[0]), base_net(nets[2])}


def trace_side(flat, leg, kind):
    """The devices of one side of a leg: one single device, or a rail-side switch and its cascode.

    Pieces of a net that an extraction with wire resistance splits are merged by name first.
    """
    supply, node = (f"VDD{leg}" if kind == "pmos" else f"VSS{leg}"), f"OUT{leg}"
    mine = [entry for entry in flat if SWITCH_MODELS[entry[1]] == kind]
    rail = [entry for entry in mine if supply in channel_ends(entry[2])]
    single = [entry for entry in rail if channel_ends(entry[2]) == {supply, node}]
    stacked = [entry for entry in rail if node not in channel_ends(entry[2])]
    if not rail:
        raise BenchError(f"no {kind} switch of leg {leg} (no {kind} channel on {supply} in the netlist)")
    if single and stacked:
        raise BenchError(f"the {kind} side of leg {leg} has single devices from {supply} to {node} beside a "
                         f"stack, an incomplete structure")

    def side(entries, role):
        found = []
        for path, model, nets in entries:
            drain = base_net(nets[0])
            away = drain != supply if role == "switch" else drain == node
            found.append(Switch(leg, model, path, away, role, tuple(base_net(net) for net in nets)))
        return found

    # a device reaching OUTx from another net beside single devices belongs to no complete structure
    if single:
        loose = [path for path, _, nets in mine if node in channel_ends(nets) and channel_ends(nets) != {supply, node}]
        if loose:
            raise BenchError(f"{', '.join(loose)} reach {node} beside the single {kind} devices of leg {leg}")
        return side(single, "switch")

    # a stack: every rail-side switch on one inner net, every cascode from it to OUTx, nothing else on it
    inner = set().union(*(channel_ends(nets) for _, _, nets in stacked)) - {supply}
    if len(inner) != 1:
        shown = ", ".join(sorted(inner)) or "nothing"
        raise BenchError(f"the {kind} switches of leg {leg} on {supply} reach {shown}, not one inner net")
    inner_net = inner.pop()
    cascodes = [entry for entry in mine if channel_ends(entry[2]) == {inner_net, node}]
    if not cascodes:
        raise BenchError(f"the {kind} stack of leg {leg} is incomplete: {inner_net} reaches no {kind} cascode on "
                         f"{node}")
    members = {path for path, _, _ in stacked + cascodes}
    strays = [path for path, _, nets in flat if path not in members and inner_net in channel_ends(nets)]
    strays += [path for path, _, nets in mine if path not in members and node in channel_ends(nets)
               and channel_ends(nets) != {node}]
    if strays:
        raise BenchError(f"the {kind} stack of leg {leg} is incomplete: {', '.join(sorted(set(strays)))} "
                         f"also reach {inner_net} or {node}")
    return side(stacked, "switch") + side(cascodes, "cascode")


def find_switches(netlist_text):
    """The switch and cascode devices of every side of both legs, found by the nets of their channels."""
    return _traced(*block_instances(netlist_text))


def _traced(ports, flat):
    found = []
    for leg in LEGS:
        for kind in ("pmos", "nmos"):
            found += trace_side(flat, leg, kind)
    cascodes = any(switch.role == "cascode" for switch in found)
    if cascodes and ports == PORTS:
        raise BenchError(f"{CELL} has cascodes, but the block has no bias pins {' and '.join(BIAS_PORTS)}")
    if not cascodes and ports != PORTS:
        raise BenchError(f"{CELL} has the bias pins {' and '.join(BIAS_PORTS)}, but no cascode")
    return found


def node_name(net):
    """The bench node of a block net: a port by its own name, an inner net below xdut."""
    net = base_net(net)
    return net.lower() if net in PORTS + BIAS_PORTS else f"xdut.{net.lower()}"


def block_devices(netlist_text):
    """Every kit device of the block with the bench nodes of its terminals, pieces merged."""
    return _devices(block_instances(netlist_text)[1])


def _devices(flat):
    return [Device(path, model, tuple(node_name(net) for net in nets)) for path, model, nets in flat]


def stress_nodes(devices):
    """The bench nodes that the stress figures read, ports first."""
    nodes = {node for device in devices for node in device.nodes}
    return sorted(nodes, key=lambda node: (node.startswith("xdut."), node))


def saves_text(switches, source, nodes=()):
    """Probe lines for the switch channel currents and the control block that sums them per leg.

    Only the rail-side devices are summed, because a cascode also carries the
    charge of its inner net. PSP reports ids in its own frame, where it is never
    negative, and sdint is -1 where the model has swapped drain and source.
    ids*sdint therefore runs from the instance's drain to its source for the
    NMOS and from its source to its drain for the PMOS. It is added where the
    drain is away from the leg supply and subtracted where it is on it. The
    terminal nodes of every device are written to nodes.txt.
    """
    rail = [switch for switch in switches if switch.role == "switch"]
    lines = [f"* switch channel probes for {source}", ""]
    for switch in rail:
        lines.append(f".save {switch.probe('ids')} {switch.probe('sdint')}")
    if nodes:
        lines += ["", "* terminal nodes of every device, for the stress figures"]
        lines += [f".save v({node})" for node in nodes]
    lines += ["", ".control"]
    for leg in LEGS:
        for kind, tag in (("pmos", "ip"), ("nmos", "in")):
            vector = f"{tag}_{leg.lower()}"
            lines.append(f"let {vector} = 0*time")
            for switch in (s for s in rail if s.leg == leg and s.kind == kind):
                sign = "+" if switch.drain_away else "-"
                lines.append(f"let {vector} = {vector} {sign} {switch.probe('ids')}*{switch.probe('sdint')}")
    lines.append("wrdata switches.txt " + " ".join(SWITCH_WAVES))
    if nodes:
        lines.append("wrdata nodes.txt " + " ".join(f"v({node})" for node in nodes))
    lines += [".endc", ""]
    return "\n".join(lines)


def bias_source(net):
    return f"vv{net}"


def current_columns(netlist_text):
    """The block's extra current waveforms by figure stem: its bias sources and every 0 V probe inside it."""
    cells = subcircuits(netlist_text)
    if CELL not in cells:
        raise BenchError(f"the netlist holds no .subckt {CELL}")
    ports, body = cells[CELL]
    found = {}
    if tuple(port.upper() for port in ports[len(PORTS):]) == BIAS_PORTS:
        found = {net.lower(): f"i({bias_source(net.lower())})" for net in BIAS_PORTS}
    for words in body:
        name = words[0].lower()
        if name.startswith(PROBE_PREFIX):
            found[f"probe_{name[len(PROBE_PREFIX):]}"] = f"i(v.xdut.{name})"
    return found


def current_saves_text(columns):
    """Probe lines and the control block that writes the bias and probe currents to currents.txt."""
    if not columns:
        return ""
    lines = ["", "* bias and probe currents, for the strap currents"]
    lines += [f".save {column}" for column in columns.values()]
    lines += ["", ".control", "wrdata currents.txt " + " ".join(columns.values()), ".endc", ""]
    return "\n".join(lines)


def block_parts(netlist, no_switch_devices):
    """(devices, switches) of a netlist file, both empty for a block without switch devices."""
    if no_switch_devices:
        return [], []
    ports, flat = block_instances(Path(netlist).read_text())
    return _devices(flat), _traced(ports, flat)


def write_probes(run_dir, netlist, no_switch_devices, say):
    """Write saves.spice into the run folder: the channel probes of the netlist's switches and the nodes of
    every device. Returns the block's devices and switches, or empty lists for a block without devices."""
    devices, switches = block_parts(netlist, no_switch_devices)
    columns = current_columns(Path(netlist).read_text())
    if no_switch_devices:
        (run_dir / "saves.spice").write_text("* block without switch devices, no channel probes\n"
                                             + current_saves_text(columns))
        say("no switch devices, channel shoot-through left out")
        return devices, switches
    (run_dir / "saves.spice").write_text(saves_text(switches, netlist.name, stress_nodes(devices))
                                         + current_saves_text(columns))
    probes = sum(stem.startswith("probe_") for stem in columns)
    if probes:
        say(f"{probes} current probes in the block")
    counts = []
    for leg in LEGS:
        rail = sum(s.leg == leg and s.role == "switch" for s in switches)
        cascodes = sum(s.leg == leg and s.role == "cascode" for s in switches)
        counts.append(f"{leg} {rail}" + (f" + {cascodes} cascode" if cascodes else ""))
    counts = ", ".join(counts)
    say(f"switch instances per leg: {counts}; {len(devices)} devices")
    return devices, switches


def write_dut(run_dir, netlist, design, say):
    """Write dut.spice: the block's instance and, for a cascode leg, its bias sources through 1 kohm.

    Returns the bias voltages by net, empty for a single leg.
    """
    ports, _ = block_instances(netlist.read_text())
    lines = ["* the block, written by the bench runner", "xdut " + " ".join(port.lower() for port in ports) + " hbridge"]
    bias = {}
    if ports[len(PORTS):] == BIAS_PORTS:
        design = sizing.load(design)
        if design.style != "cascode":
            raise BenchError(f"the block has bias pins, but {design.path} sizes a {design.style} leg")
        bias = {"vbp": design.cascode.vbp, "vbn": design.cascode.vbn}
        lines += ["", f"* cascode bias from {design.path.name}, ideal sources through 1 kohm"]
        for net, volts in bias.items():
            lines += [f"{bias_source(net)} {net}_source 0 {volts:g}", f"r{net} {net}_source {net} {BIAS_OHM:g}"]
        lines.append(".save v(vbp) v(vbn)")
        say(f"cascode bias vbp {bias['vbp']:g} V, vbn {bias['vbn']:g} V through {BIAS_OHM:g} ohm")
    (run_dir / "dut.spice").write_text("\n".join(lines) + "\n")
    return bias


# run folder

@dataclass(frozen=True)
class Context:
    run_dir: Path
    vdd: float
    netlist: Path
    header: Path


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set; run this under signoff or through the rimdrive command")
    return value


def context():
    """The run folder, corner supply, netlist and header that signoff (or rimdrive) gives a runner."""
    found = Context(Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD")),
                    Path(environment("SIGNOFF_NETLIST")), Path(environment("SIGNOFF_HEADER")))
    found.run_dir.mkdir(parents=True, exist_ok=True)
    return found


def stage(run_dir, header, netlist, extra=()):
    """Copy the header, the cells and any shared deck parts into the run folder."""
    sources = [(header, "header.spice"), (netlist, "cells.spice")] + [(path, path.name) for path in extra]
    for source, name in sources:
        target = run_dir / name
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
        if source.resolve() != target.resolve():
            shutil.copyfile(source, target)


def write_deck(deck, run_dir, overrides):
    """Copy a deck into the run folder with some of its .param lines set."""
    text = deck.read_text()
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param {name}=\S+$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"{deck.name} has no single '.param {name}=' line to override")
        text = pattern.sub(f".param {name}={value}", text)
    (run_dir / deck.name).write_text(text)


def deck_param(path, name):
    """The value of a deck's single '.param NAME=' line."""
    found = re.findall(rf"(?m)^\.param {name}=(\S+)$", Path(path).read_text())
    if len(found) != 1:
        raise BenchError(f"{Path(path).name} has no single '.param {name}=' line")
    return parse_value(found[0], name)


# A second run of a deck that stopped with a timestep too small puts 1 Tohm from every node to ground, which moves
# ngspice's time points and, on the sign-off runs of the signed-off block, left every figure as it was to its last
# printed digit (design note, section Extraction that sign-off simulates)
SECOND_RUN = ".options rshunt=1e12"
SECOND_PREFIX = "shunted_"


def simulate(run_dir, deck_name, outputs, say=None, second_run=False):
    """Run a deck, and with second_run run it once more with shunts if ngspice stopped it with a timestep too small.

    Sign-off voids a run with any ngspice error, so only the sizing studies ask for the second run."""
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    try:
        bench.run_ngspice(run_dir, deck_name, log_name="ngspice.log")
        return False
    except BenchError as error:
        if not second_run or "timestep too small" not in str(error).lower():
            raise
        first = str(error).replace(" (see ngspice.log)", "")

    # keep the first log and write the deck again with the shunts under its title line
    (run_dir / "ngspice.log").replace(run_dir / "ngspice_first.log")
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    title, _, rest = (run_dir / deck_name).read_text().partition("\n")
    second = SECOND_PREFIX + deck_name
    (run_dir / second).write_text(f"{title}\n{SECOND_RUN}\n{rest}")
    if say:
        say(f"{first}; running {second} with 1 Tohm from every node to ground (first log in ngspice_first.log)")
    try:
        bench.run_ngspice(run_dir, second, log_name="ngspice.log")
    except BenchError as error:
        raise BenchError(f"{error}, after a first run that stopped the same way (ngspice_first.log)") from None
    return True


def read_printed(path, names):
    """Values that an ngspice 'print ... > file' wrote, one 'name = value' a line."""
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the run did not finish")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return values


def read_waves(run_dir, table, vdd, stop_time, with_switches):
    """The bench's waveforms and, for a block with switches, the summed channel currents."""
    waves = measure.read_table(run_dir / table, WAVES)
    time = waves["time"]
    if time[-1] < stop_time * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1]:.6g} s, short of {stop_time:.6g} s")
    supply = waves["v(vdda)"][0]
    if abs(supply - vdd) > 1e-3:
        raise BenchError(f"VDDA sits at {supply:.4g} V, but the corner's vdd is {vdd:.4g} V")

    channels = None
    if with_switches:
        channels = read_beside(run_dir / "switches.txt", SWITCH_WAVES, time, table)
    return waves, channels


def read_beside(path, columns, time, table):
    """A table that the deck wrote beside the bench table, checked to share its time points."""
    found = measure.read_table(path, columns)
    if len(found["time"]) != len(time) or any(abs(a - b) > 1e-18 for a, b in zip(found["time"], time)):
        raise BenchError(f"{Path(path).name} and {table} do not share their time points")
    return found


# figures

def load_power(waves):
    voltage = [p - n for p, n in zip(waves["v(loadp)"], waves["v(loadn)"])]
    return measure.product(voltage, waves["i(vload)"])


def supply_powers(waves, span):
    """Mean power drawn from VDDA, VDDB and VDDD over a span, in W."""
    found = {}
    for pin in ("vdda", "vddb", "vddd"):
        # ngspice gives a source's current into its positive node
        drawn = [-i for i in waves[f"i(v{pin})"]]
        found[pin] = measure.average(waves["time"], measure.product(waves[f"v({pin})"], drawn), *span)
    return found


def power_figures(waves, span):
    time = waves["time"]
    load_w = measure.average(time, load_power(waves), *span)
    supplies_w = supply_powers(waves, span)
    # peak drawn currents, against the layout's strap currents
    peaks_ma = {pin: 1e3 * measure.peak(time, [abs(i) for i in waves[f"i(v{pin})"]], *span)
                for pin in ("vdda", "vddb", "vddd", "vssa", "vssb", "vss")}
    return {
        "i_vdd_switch_peak_ma": max(peaks_ma["vdda"], peaks_ma["vddb"]),
        "i_vss_switch_peak_ma": max(peaks_ma["vssa"], peaks_ma["vssb"]),
        "i_vddd_peak_ma": peaks_ma["vddd"],
        "i_vss_peak_ma": peaks_ma["vss"],
        "pout_dbm": measure.dbm(load_w),
        "p_load_mw": load_w * 1e3,
        "p_vdda_mw": supplies_w["vdda"] * 1e3,
        "p_vddb_mw": supplies_w["vddb"] * 1e3,
        "p_vddd_mw": supplies_w["vddd"] * 1e3,
        "eta_drain_pct": measure.efficiency_pct(load_w, [supplies_w["vdda"], supplies_w["vddb"]]),
        "eta_total_pct": measure.efficiency_pct(load_w, supplies_w.values()),
    }


def rms_and_peak(time, values, spans):
    """RMS and peak magnitude of a waveform over spans, on the solver's own time points.

    The RMS integrates the square by the trapezoidal rule, interpolated at the span ends. The peak is the largest
    sample inside the spans, as for the bench's other peaks.
    """
    squares = [value * value for value in values]
    magnitudes = [abs(value) for value in values]
    length = sum(stop - start for start, stop in spans)
    if length <= 0:
        raise BenchError("the current figures have no window to integrate over")
    energy = sum(measure.average(time, squares, start, stop) * (stop - start) for start, stop in spans)
    return math.sqrt(energy / length), max(measure.peak(time, magnitudes, *span) for span in spans)


def current_figures(run_dir, netlist, waves, spans):
    """RMS and peak of every supply pin, the load, the bias sources and the block's probes, in mA."""
    time = waves["time"]
    found = {pin: waves[column] for pin, column in PIN_WAVES.items()}
    columns = current_columns(Path(netlist).read_text())
    if columns:
        table = read_beside(Path(run_dir) / "currents.txt", list(columns.values()), time, "the bench table")
        found.update({stem: table[column] for stem, column in columns.items()})
    figures = {}
    for stem, values in found.items():
        rms, peak = rms_and_peak(time, values, spans)
        figures[f"i_{stem}_rms_ma"] = rms * 1e3
        figures[f"i_{stem}_peak_ma"] = peak * 1e3
    return figures


def pin_currents(waves):
    """Each leg's source-pin currents, positive from supply to ground."""
    return {leg: ([-i for i in waves[f"i(vvdd{leg.lower()})"]], waves[f"i(vvss{leg.lower()})"]) for leg in LEGS}


def channel_currents(channels):
    return {leg: (channels[f"ip_{leg.lower()}"], channels[f"in_{leg.lower()}"]) for leg in LEGS}


def shoot_through_figures(waves, channels, spans):
    """Crowbar peak over the load-current peak, both taken over every span of the window."""
    time, load = waves["time"], waves["i(vload)"]
    by_pins = measure.shoot_through_over(time, pin_currents(waves), load, spans)
    found = {}
    if channels is not None:
        by_channels = measure.shoot_through_over(time, channel_currents(channels), load, spans)
        found["shoot_through_pct"] = by_channels.pct
    found["shoot_through_pin_pct"] = by_pins.pct
    found["i_load_peak_ma"] = by_pins.load_peak_a * 1e3
    if channels is not None:
        found["i_st_peak_ma"] = by_channels.peak_a * 1e3
    return found


def loss_figures(waves, channels, vdd, span):
    legs = {leg: (channels[f"ip_{leg.lower()}"], channels[f"in_{leg.lower()}"], waves[f"v(vdd{leg.lower()})"],
                  waves[f"v(out{leg.lower()})"], waves[f"v(vss{leg.lower()})"]) for leg in LEGS}
    on_state, transition = measure.channel_loss(waves["time"], legs, vdd, *span)
    return {"p_switch_on_mw": on_state * 1e3, "p_switch_edge_mw": transition * 1e3}


def leg_edges(waves, vdd, spans, bit_time):
    """Every commanded switch-node edge of both legs inside the spans."""
    found = []
    for leg in LEGS:
        key = leg.lower()
        for span in spans:
            found += measure.edges(waves["time"], waves[f"v(out{key})"], waves[f"v(in{key})"], vdd, *span, leg,
                                   bit_time=bit_time)
    return found


def edge_figures(all_edges):
    return {
        "t_sw_ps": measure.worst_edge(all_edges).duration * 1e12,
        "t_rise_ps": measure.worst_edge(all_edges, rising=True).duration * 1e12,
        "t_fall_ps": measure.worst_edge(all_edges, rising=False).duration * 1e12,
        "edge_count": len(all_edges),
        "stalled_edge_count": sum(edge.stalled for edge in all_edges),
    }


def leg_edge_figures(all_edges):
    found = {}
    for leg in LEGS:
        for rising, name in ((True, "rise"), (False, "fall")):
            edge = measure.worst_edge([e for e in all_edges if e.leg == leg], rising=rising)
            found[f"t_{name}_{leg.lower()}_ps"] = edge.duration * 1e12
    return found


def read_nodes(run_dir, devices, time):
    """The terminal node waveforms that saves.spice had written, on the bench's time points."""
    names = [f"v({node})" for node in stress_nodes(devices)]
    table = read_beside(run_dir / "nodes.txt", names, time, "the bench table")
    return {name[2:-1]: table[name] for name in names}


@dataclass
class BlockStress:
    """The stress and bias figures of one run; a block without devices is judged at its pins."""
    waves: dict
    devices: list
    switches: list
    bias: dict
    nodes: dict | None = None

    @classmethod
    def read(cls, run_dir, waves, devices, switches, bias):
        nodes = read_nodes(run_dir, devices, waves["time"]) if devices else None
        return cls(waves, devices, switches, bias, nodes)

    def figures(self, spans, say=None):
        time = self.waves["time"]
        if not self.devices:
            return {"vds_peak_v": max(measure.vds_peak(time, stress_legs(self.waves), *span)[0] for span in spans)}
        found = stress_figures(time, self.nodes, self.devices, self.switches, spans, say)
        found.update(bias_figures(time, self.nodes, self.bias, spans))
        return found


def stress_figures(time, nodes, devices, switches, spans, say):
    """vds_peak_v over every switch and cascode device and soa_peak_v over every pair of every device."""
    members = {switch.path for switch in switches}
    judged = [device for device in devices if device.path in members]
    vds = measure.terminal_peak(time, nodes, [(d.path, d.nodes) for d in judged], spans, pairs=("ds",))
    soa = measure.terminal_peak(time, nodes, [(d.path, d.nodes) for d in devices], spans)
    if say is not None:
        say(f"vds_peak {vds.value:.4f} V across {vds.pair} of {vds.device} at {vds.time * 1e9:.4f} ns")
        say(f"soa_peak {soa.value:.4f} V across {soa.pair} of {soa.device} ({soa.first} to {soa.second}) at "
            f"{soa.time * 1e9:.4f} ns")
    return {"vds_peak_v": vds.value, "soa_peak_v": soa.value}


def bias_figures(time, nodes, bias, spans):
    """How far each bias net moves from its source value over the spans, in mV."""
    found = {}
    for net, volts in bias.items():
        if net not in nodes:
            raise BenchError(f"no waveform of the bias net {net}")
        moved = [abs(value - volts) for value in nodes[net]]
        found[f"{net}_move_mv"] = 1e3 * max(measure.peak(time, moved, *span) for span in spans)
    return found


def stress_legs(waves):
    return {leg: (waves[f"v(vdd{leg.lower()})"], waves[f"v(out{leg.lower()})"], waves[f"v(vss{leg.lower()})"])
            for leg in LEGS}


def report(found):
    """Print every figure as 'name = value'; a figure that is not finite is a bench error."""
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} came out as {value}")
    for name, value in found.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def teller(bench_name):
    def say(message):
        print(f"{bench_name}: {message}", file=sys.stderr, flush=True)
    return say
