"""Strap currents of a sizing file"""

import math
import shlex
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, netlist, runner, sizing, space
from .arguments import whole
from .spice import value as spice_value

PATTERN_PARTS = ("rise_b", "rise_a", "fall_a", "fall_b")
BENCHES = ("periodic", "dsm")
NETLISTS = ("schematic", "extracted", "carried")
MARGIN = 0.10
STEP_MA = space.CURRENT_STEP_MA
STEP_MA_PER_UM = 0.005

# what each key of the [layout] table sizes; the keys and their order are rimdrive.space's
DESCRIPTIONS = {
    "load_ma": "load current i(vload), not a strap",
    "vdd_switch_ma": "VDDA, VDDB source pins: supply plates and TopVia1",
    "vss_switch_ma": "VSSA, VSSB source pins",
    "output_ma": "OUTA, OUTB: output plate",
    "vddd_ma": "VDDD pin: VDDD straps",
    "vss_ma": "VSS pin: VSS spine",
    "pmos_switch_device_ma": "one leg's rail-side PMOS switch",
    "nmos_switch_device_ma": "one leg's rail-side NMOS switch",
    "gate_p_ma": "gates of one leg's PMOS switch (GPx)",
    "gate_n_ma": "gates of one leg's NMOS switch (GNx)",
    "pmos_ma_per_um": "PMOS driver drain, per um of its width",
    "nmos_ma_per_um": "NMOS driver drain, per um of its width",
    "well_ma": "PMOS switch n-well tie to VDDD",
    "substrate_ma": "NMOS switch substrate tie to VSS",
    "cascode_well_ma": "PMOS cascode n-well on PSx",
    "isolated_well_ma": "NMOS cascode isolated p-well on NSx",
    "vbp_ma": "gate of one leg's PMOS cascode",
    "vbn_ma": "gate of one leg's NMOS cascode",
    "decap_p_ma": "gate of the VBP decoupling",
    "decap_n_ma": "gate of the VBN decoupling",
}
KEYS = {key: DESCRIPTIONS[key] for key in space.LAYOUT_CURRENTS}
CASCODE_KEYS = {key: DESCRIPTIONS[key] for key in space.CASCODE_LAYOUT_CURRENTS}
ALL_KEYS = {**KEYS, **CASCODE_KEYS}
PER_UM = ("pmos_ma_per_um", "nmos_ma_per_um")

# keys seen at a bench pin, with the pins whose figures give them (the larger of two legs)
PIN_KEYS = {
    "load_ma": ("load",),
    "vdd_switch_ma": ("vdda", "vddb"),
    "vss_switch_ma": ("vssa", "vssb"),
    "output_ma": ("load",),
    "vddd_ma": ("vddd",),
    "vss_ma": ("vss",),
}

# On the schematic VDDA and VSSA reach nothing but the rail-side switch's source, so each switch's channel current
# is read at its source pin.
SOURCE_PIN_KEYS = {"pmos_switch_device_ma": ("vdda", "vddb"), "nmos_switch_device_ma": ("vssa", "vssb")}

# probed terminals by (role, kind, terminal)
PROBED = {
    ("switch", "pmos", "gate"): "gate_p_ma",
    ("switch", "nmos", "gate"): "gate_n_ma",
    ("switch", "pmos", "bulk"): "well_ma",
    ("switch", "nmos", "bulk"): "substrate_ma",
    ("cascode", "pmos", "gate"): "vbp_ma",
    ("cascode", "nmos", "gate"): "vbn_ma",
    ("cascode", "pmos", "bulk"): "cascode_well_ma",
    ("cascode", "nmos", "bulk"): "isolated_well_ma",
    ("decoupling", "pmos", "gate"): "decap_p_ma",
    ("decoupling", "nmos", "gate"): "decap_n_ma",
    ("driver", "pmos", "drain"): "pmos_ma_per_um",
    ("driver", "nmos", "drain"): "nmos_ma_per_um",
}
TERMINALS = {"drain": 0, "gate": 1, "source": 2, "bulk": 3}

# The extraction runs without probes, so each figure that no pin sees is carried from the schematic by the
# extracted-to-schematic ratio of the pins that carry the same charge, RMS by RMS and peak by peak, and never by a
# ratio below 1. Where two pins are named, the larger ratio is taken.
CARRIED_BY = {
    "pmos_switch_device_ma": ("vdd_switch_ma",),
    "well_ma": ("vdd_switch_ma",),
    "cascode_well_ma": ("vdd_switch_ma",),
    "nmos_switch_device_ma": ("vss_switch_ma",),
    "substrate_ma": ("vss_switch_ma",),
    "isolated_well_ma": ("vss_switch_ma",),
    "gate_p_ma": ("vddd_ma", "vss_ma"),
    "gate_n_ma": ("vddd_ma", "vss_ma"),
    "pmos_ma_per_um": ("vddd_ma",),
    "nmos_ma_per_um": ("vss_ma",),
    "vbp_ma": ("vbp",),
    "decap_p_ma": ("vbp",),
    "vbn_ma": ("vbn",),
    "decap_n_ma": ("vbn",),
}
PIN_NAMES = {"vdd_switch_ma": "VDDA/VDDB", "vss_switch_ma": "VSSA/VSSB", "vddd_ma": "VDDD", "vss_ma": "VSS",
             "vbp": "the VBP bias source", "vbn": "the VBN bias source"}


def grouping(keys):
    """The carrying rule in words, for the keys given."""
    groups = {}
    for key, pins in CARRIED_BY.items():
        if key in keys:
            groups.setdefault(pins, []).append(key)
    parts = []
    for pins, members in groups.items():
        names = [PIN_NAMES[pin] for pin in pins]
        by = names[0] if len(names) == 1 else f"the larger of {' and '.join(names)}"
        listed = members[0] if len(members) == 1 else f"{', '.join(members[:-1])} and {members[-1]}"
        parts.append(f"{listed} by {by}")
    return ("pin figures from the extraction, the others carried from the schematic by the ratio of extracted to "
            "schematic pin figures, never below 1: " + "; ".join(parts))


class CurrentsError(ValueError):
    """A strap current measurement or table that can't be made or read."""


# probe netlist

@dataclass(frozen=True)
class Probe:
    source: str        # the 0 V source, lower case
    key: str           # [layout] key it gives
    device: str        # instance name, lower case
    terminal: str
    width_um: float

    @property
    def stem(self):
        return f"probe_{self.source[len(runner.PROBE_PREFIX):]}"


def roles(text):
    """Each kit device of a flat block by instance name: (role, kind, nets)."""
    _, flat = runner.block_instances(text)
    switches = {switch.path: switch.role for switch in runner.find_switches(text)}
    found = {}
    for path, model, nets in flat:
        if "." in path:
            raise CurrentsError(f"{path} sits in a subcircuit of the block, and probes need a flat netlist")
        kind = runner.SWITCH_MODELS[model]
        if path in switches:
            role = switches[path]
        elif runner.base_net(nets[1]) in sizing.BIAS_PORTS:
            role = "decoupling"
        else:
            role = "driver"
        found[path] = (role, kind, nets)
    return found


def probe_netlist(text):
    """The block with a 0 V source at every probed terminal, and the probes.

    A probe never sits on a switch's or cascode's drain or source, because the bench traces each side of a leg
    through those nets and reads the channel currents there.
    """
    found = roles(text)
    lines, probes, inside = [], [], False
    for raw in text.splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == runner.CELL:
            inside = True
        elif head == ".ends":
            inside = False
        if not inside or head not in found or raw.lstrip().startswith("+"):
            lines.append(raw)
            continue
        role, kind, _ = found[head]
        plain = [word for word in words[1:] if "=" not in word]
        widths = [spice_value(word.split("=", 1)[1]) for word in words if word.lower().startswith("w=")]
        if len(plain) != 5 or len(widths) != 1 or not widths[0]:
            raise CurrentsError(f"{words[0]} is not one line with four nets, a model and w=, so it can't be probed")
        fields = list(words)
        for terminal, position in TERMINALS.items():
            key = PROBED.get((role, kind, terminal))
            if key is None:
                continue
            net = fields[1 + position]
            source = f"{runner.PROBE_PREFIX}{head}_{terminal[0]}"
            # ngspice leaves nodes whose names begin with "probe" out of .save, so the terminal nets are TERM_*
            probe_net = f"TERM_{words[0].upper()}_{terminal[0].upper()}"
            fields[1 + position] = probe_net
            lines.append(f"V{source[1:].upper()} {net} {probe_net} 0")
            probes.append(Probe(source, key, head, terminal, round(widths[0] * 1e6, 6)))
        lines.append(" ".join(fields))
    if not probes:
        raise CurrentsError("no probe was placed, so the block's netlist is not the flat one rimdrive netlist writes")
    return "\n".join(lines) + "\n", probes


# bench figures to [layout] entries

def pin_entries(figures, keys=PIN_KEYS):
    """Entries of the keys that bench pins give, in mA."""
    found = {}
    for key, pins in keys.items():
        found[key] = {"rms": max(figure(figures, f"i_{pin}_rms_ma") for pin in pins),
                      "peak": max(figure(figures, f"i_{pin}_peak_ma") for pin in pins)}
    return found


def probe_entries(figures, probes):
    """Entries of the probed keys, the largest over the probes of each key, per um for the drivers."""
    found = {}
    for probe in probes:
        scale = 1 / probe.width_um if probe.key in PER_UM else 1.0
        entry = found.setdefault(probe.key, {"rms": 0.0, "peak": 0.0})
        entry["rms"] = max(entry["rms"], figure(figures, f"i_{probe.stem}_rms_ma") * scale)
        entry["peak"] = max(entry["peak"], figure(figures, f"i_{probe.stem}_peak_ma") * scale)
    return found


def bias_entries(figures):
    return {pin: {"rms": figure(figures, f"i_{pin}_rms_ma"), "peak": figure(figures, f"i_{pin}_peak_ma")}
            for pin in ("vbp", "vbn")}


def figure(figures, name):
    if name not in figures:
        raise CurrentsError(f"the bench printed no {name}")
    return figures[name]


def ratios(extracted, schematic):
    """Extracted over schematic figure of every pin that carries a probed figure."""
    found = {}
    for pin in sorted({pin for pins in CARRIED_BY.values() for pin in pins}):
        if pin not in schematic:
            continue
        found[pin] = {}
        for kind in ("rms", "peak"):
            if schematic[pin][kind] <= 0:
                raise CurrentsError(f"the {kind} current of {PIN_NAMES[pin]} is zero on the schematic, so no ratio "
                                    f"can carry a figure to the extraction")
            found[pin][kind] = extracted[pin][kind] / schematic[pin][kind]
    return found


def carry(probed, found_ratios):
    """Probed schematic entries raised by their pins' ratios, each ratio at least 1."""
    carried = {}
    for key, entry in probed.items():
        pins = CARRIED_BY[key]
        carried[key] = {kind: entry[kind] * max(1.0, *(found_ratios[pin][kind] for pin in pins))
                        for kind in ("rms", "peak")}
    return carried


# probe runs

@dataclass(frozen=True)
class Task:
    corner: str
    bench: str
    netlist: str       # "schematic" or "extracted"
    path: Path

    @property
    def name(self):
        return f"{self.netlist}_{self.bench}_{self.corner}"

    @property
    def where(self):
        return f"{self.bench} bench at {self.corner} on the {self.netlist} netlist"


@dataclass
class Measure:
    corner: str
    bench: str
    netlist: str
    folder: str
    currents: dict
    bias: dict
    ratios: dict | None = None


def run_task(task, design, root):
    folder = root / task.name
    if task.bench == "periodic":
        return bench.run_periodic(task.corner, netlist=task.path, run_dir=folder, design=design)
    return bench.run_dsm(task.corner, netlist=task.path, run_dir=folder, parts=list(PATTERN_PARTS), design=design)


def code_state():
    """The commit of the code, and whether it holds uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=bench.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=bench.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "code outside a git checkout"
    return f"the code of commit {head}" + (" with uncommitted changes" if changed else "")


def probe(design, run_dir, corners=None, jobs=1, extracted=None, command="", say=None):
    """Run both benches on the probed schematic, and on an extraction if given, and write run_dir/currents.toml."""
    say = say or (lambda message: None)
    root = Path(run_dir)
    if root.exists() and any(root.iterdir()):
        raise CurrentsError(f"{root} is not empty, and every run needs a folder of its own")
    corners = tuple(corners or bench.corner_names())
    for corner in corners:
        bench.corner(corner)
    if extracted is not None and not Path(extracted).is_file():
        raise CurrentsError(f"{extracted}: no such extracted netlist")

    # write the schematic and its probed copy
    root.mkdir(parents=True, exist_ok=True)
    sized = netlist.write(design, root / "schematic.spice")
    probed_text, probes = probe_netlist((root / "schematic.spice").read_text())
    (root / "probed.spice").write_text(probed_text)
    cascode = sized.style == "cascode"
    say(f"wrote {root / 'probed.spice'} with {len(probes)} probes")

    # run the benches
    tasks = [Task(corner, name, "schematic", root / "probed.spice") for corner in corners for name in BENCHES]
    if extracted is not None:
        tasks += [Task(corner, name, "extracted", Path(extracted).resolve()) for corner in corners for name in BENCHES]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(task, pool.submit(run_task, task, design, root)) for task in tasks]
        for task, future in futures:
            try:
                results[task] = future.result()
            except (bench.BenchError, OSError) as error:
                failures.append(f"{task.where}: {error}")
                continue
            say(f"{task.where} took {results[task].seconds:.0f} s")
    if failures:
        raise CurrentsError("; ".join(failures))

    # turn the figures into entries
    measures = []
    for task in tasks:
        figures = results[task].figures
        try:
            entries = pin_entries(figures)
            bias = bias_entries(figures) if cascode else {}
            if task.netlist == "schematic":
                entries.update(pin_entries(figures, SOURCE_PIN_KEYS))
                entries.update(probe_entries(figures, probes))
        except CurrentsError as error:
            raise CurrentsError(f"{task.where}: {error}") from None
        measures.append(Measure(task.corner, task.bench, task.netlist, task.name, entries, bias))
    if extracted is not None:
        measures += carried_measures(measures)

    checked_keys(measures, cascode)
    source = "extracted netlist " + str(extracted) if extracted is not None else "schematic only"
    run = f"{command} on {code_state()}, {source}"
    text = report_text(command, str(design), run, measures, extracted is not None)
    (root / "currents.toml").write_text(text)
    return root / "currents.toml", measures


def carried_measures(measures):
    """A carried entry for every corner and bench with both a schematic and an extracted run."""
    found = []
    by_run = {(m.corner, m.bench, m.netlist): m for m in measures}
    for measure in measures:
        if measure.netlist != "schematic":
            continue
        other = by_run[(measure.corner, measure.bench, "extracted")]
        schematic = {**measure.currents, **measure.bias}
        extracted = {**other.currents, **other.bias}
        found_ratios = ratios(extracted, schematic)
        probed = {key: entry for key, entry in measure.currents.items() if key in CARRIED_BY}
        found.append(Measure(measure.corner, measure.bench, "carried", f"{measure.folder} and {other.folder}",
                             carry(probed, found_ratios), {}, found_ratios))
    return found


def checked_keys(measures, cascode):
    """Every key of the style must have a figure somewhere, and none may have rms above peak."""
    wanted = set(ALL_KEYS if cascode else KEYS)
    seen = {key for measure in measures for key in measure.currents}
    missing = sorted(wanted - seen)
    if missing:
        raise CurrentsError(f"no run gave {', '.join(missing)}")
    for measure in measures:
        for key, entry in measure.currents.items():
            if not 0 < entry["rms"] <= entry["peak"]:
                raise CurrentsError(f"{measure.bench} bench at {measure.corner} ({measure.netlist}) gives {key} an "
                                    f"RMS of {entry['rms']:.6g} and a peak of {entry['peak']:.6g}, which no current "
                                    f"has")


# report file

def number(value):
    return f"{value:.6g}"


def inline(entry):
    return f"{{rms = {number(entry['rms'])}, peak = {number(entry['peak'])}}}"


def report_text(command, design, run, measures, with_extraction):
    notes = ("Currents in mA (the two driver keys in mA per um of the driver's width), RMS and peak over the periodic "
             "bench window and the measured spans of the stream's pattern parts. Each switch's channel current is "
             "its source pin's current on the schematic.")
    if with_extraction:
        keys = {key for measure in measures for key in measure.currents}
        notes += (f" Extraction: {grouping(keys)}. [measure.ratios] holds each pin's extracted over schematic "
                  f"figure before the floor of 1.")
    lines = [f"# Generated by: {command}", *textwrap.wrap(notes, 118, initial_indent="# ", subsequent_indent="# ")]
    lines += [f"design = {quoted(design)}", f"run = {quoted(run)}", ""]
    for measure in measures:
        lines += ["[[measure]]", f"corner = {quoted(measure.corner)}", f"bench = {quoted(measure.bench)}",
                  f"netlist = {quoted(measure.netlist)}", f"runs = {quoted(measure.folder)}", "[measure.currents]"]
        lines += [f"{key} = {inline(entry)}" for key, entry in sorted_entries(measure.currents)]
        if measure.bias:
            lines.append("[measure.bias]")
            lines += [f"{pin} = {inline(entry)}" for pin, entry in measure.bias.items()]
        if measure.ratios:
            lines.append("[measure.ratios]")
            lines += [f"{pin} = {inline(entry)}" for pin, entry in measure.ratios.items()]
        lines.append("")
    return "\n".join(lines)


def quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def sorted_entries(entries):
    order = list(ALL_KEYS)
    return sorted(entries.items(), key=lambda item: order.index(item[0]))


def read_entry(entry, key, where):
    """An {rms, peak} entry: two positive numbers, rms not above peak."""
    if not isinstance(entry, dict):
        raise CurrentsError(f"{where}: {key} must be an inline table {{rms = ..., peak = ...}} in mA, got {entry!r}")
    if set(entry) != {"rms", "peak"}:
        raise CurrentsError(f"{where}: {key} must hold exactly rms and peak, it holds {', '.join(sorted(entry))}")
    for kind in ("rms", "peak"):
        value = entry[kind]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CurrentsError(f"{where}: {key}.{kind} must be a number, got {value!r}")
        if value <= 0:
            raise CurrentsError(f"{where}: {key}.{kind} must be positive, got {value!r}")
    if entry["rms"] > entry["peak"]:
        raise CurrentsError(f"{where}: {key} has an RMS of {entry['rms']:g} above its peak of {entry['peak']:g}")
    return float(entry["rms"]), float(entry["peak"])


def read_report(path):
    """The [[measure]] entries of a currents report, checked."""
    data = sizing.read_toml(path, "currents report", CurrentsError)
    for field in ("design", "run"):
        if not isinstance(data.get(field), str) or not data[field].strip():
            raise CurrentsError(f"{path}: the report has no {field} line")
    measures = data.get("measure")
    if not isinstance(measures, list) or not measures:
        raise CurrentsError(f"{path}: the report holds no [[measure]]")
    found = []
    for index, entry in enumerate(measures, start=1):
        where = f"{path}, measure {index}"
        if not isinstance(entry, dict):
            raise CurrentsError(f"{where} is not a table")
        for field, allowed in (("bench", BENCHES), ("netlist", NETLISTS)):
            if entry.get(field) not in allowed:
                raise CurrentsError(f"{where}: {field} is {entry.get(field)!r}, not one of {', '.join(allowed)}")
        if not isinstance(entry.get("corner"), str):
            raise CurrentsError(f"{where} names no corner")
        currents = entry.get("currents")
        if not isinstance(currents, dict) or not currents:
            raise CurrentsError(f"{where} has no [measure.currents] table")
        unknown = sorted(set(currents) - set(ALL_KEYS))
        if unknown:
            raise CurrentsError(f"{where}: {', '.join(unknown)} is no key of the [layout] table")
        found.append((entry["corner"], entry["bench"], entry["netlist"],
                      {key: read_entry(value, key, where) for key, value in currents.items()}))
    return data, found


def largest(measures):
    """The largest RMS and the largest peak of each key, from the extracted or carried entries where they hold the
    key and from the schematic ones otherwise."""
    found = {}
    for key in ALL_KEYS:
        later = [entries[key] for _, _, net, entries in measures if net != "schematic" and key in entries]
        chosen = later or [entries[key] for _, _, net, entries in measures if net == "schematic" and key in entries]
        if chosen:
            found[key] = (max(rms for rms, _ in chosen), max(peak for _, peak in chosen))
    return found


def raised(value, margin, step):
    """A figure raised by the margin and rounded up to the step."""
    return math.ceil(round(value * (1 + margin) / step, 9)) * step


def table_lines(report, margin=MARGIN):
    """The [layout] table of a report's largest figures with the margin."""
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 <= margin < 1:
        raise CurrentsError(f"the margin must lie between 0 and 1, got {margin!r}")
    data, measures = read_report(report)
    found = largest(measures)
    cascode = any(key in found for key in CASCODE_KEYS)
    wanted = ALL_KEYS if cascode else KEYS
    missing = [key for key in wanted if key not in found]
    if missing:
        raise CurrentsError(f"{report}: no [[measure]] gives {', '.join(missing)}")
    corners = sorted({corner for corner, _, _, _ in measures}, key=_corner_order)
    extracted = any(net != "schematic" for _, _, net, _ in measures)
    run = f"{data['run']}; tabled by rimdrive currents table --report {report} --margin {margin:g}"
    notes = (f"Largest RMS and peak over {', '.join(corners)}, the periodic bench and the stream's pattern parts, "
             f"raised by {100 * margin:g}% and rounded up to {STEP_MA:g} mA ({STEP_MA_PER_UM:g} mA/um for the "
             f"drivers); {grouping(wanted) if extracted else 'schematic only'}")
    lines = ["[layout]", *textwrap.wrap(notes, 118, initial_indent="# ", subsequent_indent="# "),
             f"run = {quoted(run)}"]
    width = max(len(key) for key in wanted)
    for key, note in wanted.items():
        step = STEP_MA_PER_UM if key in PER_UM else STEP_MA
        rms, peak = (raised(value, margin, step) for value in found[key])
        digits = 3 if key in PER_UM else 1
        entry = f"{key} = {{rms = {rms:.{digits}f}, peak = {peak:.{digits}f}}}"
        lines.append(f"{entry:<{width + 36}}# {note}")
    return lines


def _corner_order(name):
    try:
        return bench.corner_names().index(name)
    except (bench.BenchError, ValueError):
        return len(name)


# design figures

def read_layout(path):
    """The design currents of a sizing file's [layout] table, key -> (rms, peak) in mA."""
    data = sizing.read_toml(path, "sizing file", CurrentsError)
    leg = data.get("leg", {})
    style = leg.get("style", "single") if isinstance(leg, dict) else "single"
    return space.layout_currents(data.get("layout"), style, str(path), CurrentsError)


def measured_in(folder):
    """Measured figures of a currents run folder (its report) or of one bench run folder (its pin figures)."""
    folder = Path(folder)
    if (folder / "currents.toml").is_file():
        return largest(read_report(folder / "currents.toml")[1]), f"{folder / 'currents.toml'}"
    if (folder / "figures.txt").is_file():
        try:
            figures = bench.parse_figures((folder / "figures.txt").read_text())
            entries = pin_entries(figures)
        except (bench.BenchError, CurrentsError) as error:
            raise CurrentsError(f"{folder / 'figures.txt'}: {error}") from None
        return {key: (entry["rms"], entry["peak"]) for key, entry in entries.items()}, f"{folder / 'figures.txt'}"
    raise CurrentsError(f"{folder} holds neither a currents.toml report nor a bench run's figures.txt")


def check_lines(design, folder):
    """Measured against design figures, and the figures above their design figures."""
    designed = read_layout(design)
    measured, source = measured_in(folder)
    judged = [key for key in designed if key in measured]
    if not judged:
        raise CurrentsError(f"{source} measures none of the keys of {design}")
    lines = [f"measured in {source}, design figures of {design}",
             f"{'key':<24}{'rms':>10}{'design':>10}{'peak':>10}{'design':>10}"]
    over = []
    for key, (design_rms, design_peak) in designed.items():
        if key not in measured:
            lines.append(f"{key:<24}{'-':>10}{design_rms:>10.4g}{'-':>10}{design_peak:>10.4g}  not measured")
            continue
        rms, peak = measured[key]
        unit = "mA/um" if key in PER_UM else "mA"
        flags = [f"{key} {kind} {value:.4g} {unit} is above its design figure of {limit:.4g} {unit}"
                 for kind, value, limit in (("rms", rms, design_rms), ("peak", peak, design_peak)) if value > limit]
        over += flags
        lines.append(f"{key:<24}{rms:>10.4g}{design_rms:>10.4g}{peak:>10.4g}{design_peak:>10.4g}"
                     + ("  OVER" if flags else ""))
    return lines, over


# command line

def add_parser(commands):
    command = commands.add_parser("currents", help="measure the strap currents of a sizing file and write its "
                                                   "[layout] table")
    actions = command.add_subparsers(dest="action", required=True)

    measure = actions.add_parser("probe", help="run both benches on the probed schematic (and an extraction) at "
                                               "every corner and write DIR/currents.toml")
    measure.add_argument("--design", required=True, help="sizing file")
    measure.add_argument("--corners", help="corners, names with commas between them (default every corner)")
    measure.add_argument("--jobs", type=whole, default=1, help="ngspice runs side by side")
    measure.add_argument("--run-dir", required=True, help="an empty or new folder for the runs and the report")
    measure.add_argument("--extracted", help="extracted netlist of the sizing file's layout, run without probes")
    measure.set_defaults(run=_probe)

    table = actions.add_parser("table", help="print the [layout] table of a currents report")
    table.add_argument("--report", required=True, help="currents.toml written by rimdrive currents probe")
    table.add_argument("--margin", type=float, default=MARGIN, help="design margin (default 0.10)")
    table.set_defaults(run=_table)

    judge = actions.add_parser("check", help="compare measured currents with a sizing file's [layout] table")
    judge.add_argument("--design", required=True, help="sizing file")
    judge.add_argument("--run-dir", required=True, help="a currents run folder or a bench run folder")
    judge.set_defaults(run=_check)


def _say(message):
    print(f"rimdrive currents: {message}", file=sys.stderr, flush=True)


def _probe(args):
    command = "rimdrive currents probe " + " ".join(shlex.quote(word) for word in args.raw[1:])
    corners = [name for name in (args.corners or "").split(",") if name] or None
    path, measures = probe(args.design, args.run_dir, corners, args.jobs, args.extracted, command, _say)
    _say(f"wrote {path} ({len(measures)} measures)")


def _table(args):
    for line in table_lines(args.report, args.margin):
        print(line)


def _check(args):
    lines, over = check_lines(args.design, args.run_dir)
    for line in lines:
        print(line)
    for flag in over:
        _say(flag)
    if over:
        raise SystemExit(1)
