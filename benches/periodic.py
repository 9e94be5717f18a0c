#!/usr/bin/env python3
"""hbridge periodic bench runner"""

import argparse
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimdrive import bench, measure  # noqa: E402

DECK = ROOT / "benches" / "periodic.sp"
CELL = "hbridge"
PORTS = ("INA", "INB", "OUTA", "OUTB", "VDDA", "VDDB", "VDDD", "VSSA", "VSSB", "VSS")
SWITCH_MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
LEGS = ("A", "B")

WAVES = ("v(ina)", "v(inb)", "v(outa)", "v(outb)", "v(vdda)", "v(vddb)", "v(vddd)", "v(vssa)", "v(vssb)", "v(vss)",
         "v(loadp)", "v(loadn)", "i(vload)", "i(vvdda)", "i(vvddb)", "i(vvddd)", "i(vvssa)", "i(vvssb)", "i(vvss)")
SWITCH_WAVES = ("ip_a", "in_a", "ip_b", "in_b")
WINDOW = ("fc", "period", "window_start", "window_stop", "stop_time")


class BenchError(RuntimeError):
    """A bench that can't be run or measured."""


def say(message):
    print(f"periodic: {message}", file=sys.stderr, flush=True)


# netlist

@dataclass(frozen=True)
class Switch:
    leg: str
    model: str
    path: str             # instance path below xdut, lower case, dot separated
    drain_on_node: bool   # drain on OUTx rather than on the supply

    @property
    def kind(self):
        return SWITCH_MODELS[self.model]

    def probe(self, quantity):
        return f"@n.xdut.{self.path}.n{self.model}[{quantity}]"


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
    flat = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            continue
        model = plain[-1].lower()
        local = [mapping.get(net.upper(), f"{prefix}{net.upper()}") for net in plain[:-1]]
        path = f"{prefix}{words[0].lower()}"
        if model in SWITCH_MODELS:
            flat.append((path, model, local))
        elif model in cells:
            flat += instances(cells, model, local, f"{path}.")
    return flat


def find_switches(netlist_text):
    """The switch devices of every leg, found by the nets on their drain and source."""
    cells = subcircuits(netlist_text)
    if CELL not in cells:
        raise BenchError(f"the netlist holds no .subckt {CELL}")
    ports = tuple(port.upper() for port in cells[CELL][0])
    if ports != PORTS:
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, the deck connects {' '.join(PORTS)}")

    found = []
    for path, model, nets in instances(cells, CELL):
        if len(nets) != 4:
            raise BenchError(f"{path} ({model}) has {len(nets)} terminals, a kit MOSFET has 4")
        kind = SWITCH_MODELS[model]
        drain, source = base_net(nets[0]), base_net(nets[2])
        for leg in LEGS:
            supply = f"VDD{leg}" if kind == "pmos" else f"VSS{leg}"
            if {drain, source} == {f"OUT{leg}", supply}:
                found.append(Switch(leg, model, path, drain == f"OUT{leg}"))

    for leg in LEGS:
        for kind in ("pmos", "nmos"):
            if not any(s.leg == leg and s.kind == kind for s in found):
                raise BenchError(f"no {kind} switch of leg {leg} (drain and source on OUT{leg} and "
                                 f"{'VDD' if kind == 'pmos' else 'VSS'}{leg}) in the netlist")
    return found


def saves_text(switches, source):
    """Probe lines for the switch channel currents and the control block that sums them per leg.

    PSP reports ids in its own frame, where it is never negative, and sdint is
    -1 where the model has swapped drain and source. ids*sdint therefore runs
    from the instance's drain to its source for the NMOS and from its source to
    its drain for the PMOS. It is added where the drain is on OUTx and
    subtracted where the drain is on the supply.
    """
    lines = [f"* switch channel probes, written by benches/periodic.py for {source}", ""]
    for switch in switches:
        lines.append(f".save {switch.probe('ids')} {switch.probe('sdint')}")
    lines += ["", ".control"]
    for leg in LEGS:
        for kind, tag in (("pmos", "ip"), ("nmos", "in")):
            vector = f"{tag}_{leg.lower()}"
            lines.append(f"let {vector} = 0*time")
            for switch in (s for s in switches if s.leg == leg and s.kind == kind):
                sign = "+" if switch.drain_on_node else "-"
                lines.append(f"let {vector} = {vector} {sign} {switch.probe('ids')}*{switch.probe('sdint')}")
    lines.append("wrdata switches.txt " + " ".join(SWITCH_WAVES))
    lines += [".endc", ""]
    return "\n".join(lines)


# run

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set; run this under signoff or through 'rimdrive periodic'")
    return value


def write_deck(run_dir, overrides):
    text = DECK.read_text()
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param {name}=\S+$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"{DECK.name} has no single '.param {name}=' line to override")
        text = pattern.sub(f".param {name}={value}", text)
    (run_dir / "periodic.sp").write_text(text)


def stage(run_dir, header, netlist):
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = run_dir / name
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
        if source.resolve() != target.resolve():
            shutil.copyfile(source, target)


def simulate(run_dir):
    for name in ("periodic.txt", "switches.txt", "window.txt"):
        (run_dir / name).unlink(missing_ok=True)
    bench.run_ngspice(run_dir, "periodic.sp", log_name="ngspice.log")


def read_window(run_dir):
    path = run_dir / "window.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the run did not finish")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in WINDOW if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return values


# figures

def figures(run_dir, vdd, with_switches, design_only):
    window = read_window(run_dir)
    waves = measure.read_table(run_dir / "periodic.txt", WAVES)
    time = waves["time"]
    span = (window["window_start"], window["window_stop"])
    if time[-1] < window["stop_time"] * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1]:.6g} s, short of {window['stop_time']:.6g} s")
    supply = waves["v(vdda)"][0]
    if abs(supply - vdd) > 1e-3:
        raise BenchError(f"VDDA sits at {supply:.4g} V, but the corner's vdd is {vdd:.4g} V")

    channels = None
    if with_switches:
        channels = measure.read_table(run_dir / "switches.txt", SWITCH_WAVES)
        if len(channels["time"]) != len(time) or any(abs(a - b) > 1e-18 for a, b in zip(channels["time"], time)):
            raise BenchError("switches.txt and periodic.txt do not share their time points")

    found = power_figures(waves, span)
    found.update(shoot_through_figures(waves, channels, span))
    if channels is not None:
        found.update(loss_figures(waves, channels, vdd, span))
    all_edges = []
    for leg in LEGS:
        key = leg.lower()
        all_edges += measure.edges(time, waves[f"v(out{key})"], waves[f"v(in{key})"], vdd, *span, leg)
    found.update(edge_figures(all_edges))

    stress = {leg: (waves[f"v(vdd{leg.lower()})"], waves[f"v(out{leg.lower()})"], waves[f"v(vss{leg.lower()})"])
              for leg in LEGS}
    found["vds_peak_v"] = measure.vds_peak(time, stress, *span)[0]

    if design_only:
        found.update(design_figures(waves, channels, all_edges, window))
    return found


def load_power(waves):
    voltage = [p - n for p, n in zip(waves["v(loadp)"], waves["v(loadn)"])]
    return measure.product(voltage, waves["i(vload)"])


def power_figures(waves, span):
    time = waves["time"]
    load_w = measure.average(time, load_power(waves), *span)
    supplies_w = {}
    for pin in ("vdda", "vddb", "vddd"):
        # ngspice gives a source's current into its positive node
        drawn = [-i for i in waves[f"i(v{pin})"]]
        supplies_w[pin] = measure.average(time, measure.product(waves[f"v({pin})"], drawn), *span)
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


def shoot_through_figures(waves, channels, span):
    time, load = waves["time"], waves["i(vload)"]
    pins = {leg: ([-i for i in waves[f"i(vvdd{leg.lower()})"]], waves[f"i(vvss{leg.lower()})"]) for leg in LEGS}
    by_pins = measure.shoot_through(time, pins, load, *span)
    found = {}
    if channels is not None:
        legs = {leg: (channels[f"ip_{leg.lower()}"], channels[f"in_{leg.lower()}"]) for leg in LEGS}
        by_channels = measure.shoot_through(time, legs, load, *span)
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


def edge_figures(all_edges):
    return {
        "t_sw_ps": measure.worst_edge(all_edges).duration * 1e12,
        "t_rise_ps": measure.worst_edge(all_edges, rising=True).duration * 1e12,
        "t_fall_ps": measure.worst_edge(all_edges, rising=False).duration * 1e12,
        "edge_count": len(all_edges),
        "stalled_edge_count": sum(edge.stalled for edge in all_edges),
    }


def design_figures(waves, channels, all_edges, window):
    time = waves["time"]
    span = (window["window_start"], window["window_stop"])
    extra = {}
    for leg in LEGS:
        for rising, name in ((True, "rise"), (False, "fall")):
            edge = measure.worst_edge([e for e in all_edges if e.leg == leg], rising=rising)
            extra[f"t_{name}_{leg.lower()}_ps"] = edge.duration * 1e12
    if channels is not None:
        for leg in LEGS:
            key = leg.lower()
            alone = measure.shoot_through(time, {leg: (channels[f"ip_{key}"], channels[f"in_{key}"])},
                                          waves["i(vload)"], *span)
            extra[f"shoot_through_{key}_pct"] = alone.pct

    # compare the first and last period of the window to show how far the load has settled
    power = load_power(waves)
    first = measure.average(time, power, span[0], span[0] + window["period"])
    last = measure.average(time, power, span[1] - window["period"], span[1])
    extra["settle_drift_pct"] = 100 * (last - first) / last
    return extra


def report(found):
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} came out as {value}")
    for name, value in found.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hbridge periodic bench and print its figures.")
    parser.add_argument("--no-switch-devices", action="store_true",
                        help="the block has no switch transistors (ideal-source test block), so the channel "
                             "shoot-through figures are left out")
    parser.add_argument("--design-only-figures", action="store_true",
                        help="also print per-leg edges, per-leg shoot-through and the settling drift")
    parser.add_argument("--measure-only", action="store_true", help="measure the run folder again without simulating")
    parser.add_argument("--settle-periods", type=int)
    parser.add_argument("--measure-periods", type=int)
    parser.add_argument("--max-step", help="largest time step, with unit (1p)")
    args = parser.parse_args(argv)

    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        header = Path(environment("SIGNOFF_HEADER"))
        run_dir.mkdir(parents=True, exist_ok=True)

        if not args.measure_only:
            # find the switches and write their probes
            stage(run_dir, header, netlist)
            if args.no_switch_devices:
                (run_dir / "saves.spice").write_text("* block without switch devices, no channel probes\n")
                say("no switch devices, channel shoot-through left out")
            else:
                switches = find_switches(netlist.read_text())
                (run_dir / "saves.spice").write_text(saves_text(switches, netlist.name))
                counts = ", ".join(f"{leg} {sum(s.leg == leg for s in switches)}" for leg in LEGS)
                say(f"switch instances per leg: {counts}")

            # set the window and run
            overrides = {"settle_periods": args.settle_periods, "measure_periods": args.measure_periods,
                         "max_step": args.max_step}
            write_deck(run_dir, {name: value for name, value in overrides.items() if value is not None})
            say(f"running ngspice in {run_dir}")
            began = monotonic()
            simulate(run_dir)
            say(f"ngspice finished in {monotonic() - began:.1f} s")

        found = figures(run_dir, vdd, not args.no_switch_devices, args.design_only_figures)
        report(found)
    except (BenchError, bench.BenchError, measure.MeasureError, OSError, ValueError) as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
