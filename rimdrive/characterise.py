"""Switch and chain characterisation for the loss model."""

import hashlib
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, measure, model, netlist, runner, sizing

ROOT = bench.ROOT
DECKS = ROOT / "benches"
RUNS = ROOT / "build" / "characterise"
OUTPUT = ROOT / "build" / "characterisation.toml"
FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)
FINGER_UM = 10.0
# inner nets of leg A in the periodic run's nodes.txt, by side
INNER_NODES = {"p": "v(xdut.psa)", "n": "v(xdut.nsa)"}
PERIODIC_FIGURES = ("pout_dbm", "p_load_mw", "p_vdda_mw", "p_vddb_mw", "p_vddd_mw", "eta_drain_pct",
                    "eta_total_pct", "p_switch_on_mw", "p_switch_edge_mw", "t_rise_a_ps", "t_fall_a_ps",
                    "t_rise_b_ps", "t_fall_b_ps")


class CharacterisationError(RuntimeError):
    """A characterisation that can't be run or read."""


# decks

def switch_devices(design):
    """The NMOS and PMOS switch of leg A, by kind."""
    return {device.kind: device for device in design.leg("A") if device.name.endswith("_SW")}


def cascode_devices(design):
    """The NMOS and PMOS cascode of leg A, by kind; empty for a single leg."""
    return {device.kind: device for device in design.leg("A") if device.name.endswith("_CS")}


def devices_text(design):
    """Subcircuits of the sized switches, of a cascode leg's cascodes and of one 10 um finger of each kind."""
    switches, cascodes = switch_devices(design), cascode_devices(design)
    lines = [f"* switch devices of {design.path.as_posix()} ({design.run}), written by rimdrive characterise", ""]
    for kind in ("nmos", "pmos"):
        finger = sizing.Device(f"M{kind[0].upper()}_FINGER", kind, "d", "g", "s", "b", FINGER_UM, 1, design.length_um)
        parts = [(f"{kind[0]}switch", switches[kind]), (f"{kind[0]}finger", finger)]
        if kind in cascodes:
            parts.append((f"{kind[0]}cascode", cascodes[kind]))
        for name, part in parts:
            lines += [f".subckt {name} d g s b", netlist.instance(part, "M", ("d", "g", "s", "b")), f".ends {name}", ""]
    return "\n".join(lines)


def stage(run_dir, deck, design, entry, settings=None):
    """A run folder with the corner, the sized devices and a copy of the deck, some of its .param lines set."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    bench.stage_kit(run_dir, entry)
    (run_dir / "devices.spice").write_text(devices_text(design))
    if settings:
        runner.write_deck(Path(deck), run_dir, {name: f"{value:.6g}" for name, value in settings.items()})
    else:
        shutil.copyfile(deck, run_dir / Path(deck).name)


# readers

def read_values(path):
    """name = value lines of an ngspice print, names in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"can't read {path}: {error.strerror}") from error
    try:
        found = bench.parse_figures("\n".join(line for line in text.splitlines() if line.strip()))
    except bench.BenchError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    return {name.lower(): value for name, value in found.items()}


def slope_resistance(path, column):
    """1 / least-squares slope of a current sweep through zero."""
    try:
        table = measure.read_table(path, [column])
    except measure.MeasureError as error:
        raise CharacterisationError(str(error)) from None
    voltage = table[next(iter(table))]
    current = table[column]
    mean_v = sum(voltage) / len(voltage)
    mean_i = sum(current) / len(current)
    spread = sum((v - mean_v) ** 2 for v in voltage)
    if spread <= 0:
        raise CharacterisationError(f"{path}: the sweep has a single voltage")
    slope = sum((v - mean_v) * (i - mean_i) for v, i in zip(voltage, current)) / spread
    if slope <= 0:
        raise CharacterisationError(f"{path}: the current falls with the voltage (slope {slope:.4g} S)")
    return 1 / slope


def read_ac(path):
    """Capacitance columns of switch_ac.sp by bias fraction, checked against FRACTIONS."""
    try:
        columns = measure.read_table(path, ["fraction", "cnode_n", "cnode_p", "cgate_n", "cgate_p"])
    except measure.MeasureError as error:
        raise CharacterisationError(str(error)) from None
    if tuple(columns["fraction"]) != FRACTIONS:
        raise CharacterisationError(f"{path} holds the bias fractions {columns['fraction']}, not {FRACTIONS}")
    return columns


def charge_equivalent(values):
    """Mean of C(V) over the swing by Simpson's rule on the quarter points, which is Q(vdd)/vdd."""
    if len(values) != 5:
        raise CharacterisationError(f"need 5 bias points for Simpson's rule, got {len(values)}")
    weights = (1, 4, 2, 4, 1)
    return sum(w * v for w, v in zip(weights, values)) / 12


def read_swing(path, start, stop):
    """Lowest and highest voltage of each inner net of leg A over [start, stop], as {side: (low, high)}.

    The window's ends are interpolated, so that a swing that peaks on them is not cut short.
    """
    try:
        table = measure.read_table(path, list(INNER_NODES.values()))
        time = table[next(iter(table))]
        if not time[0] <= start < stop <= time[-1]:
            raise CharacterisationError(f"{path} runs from {time[0]:.6g} s to {time[-1]:.6g} s, which does not "
                                        f"cover the window {start:.6g} s to {stop:.6g} s")
        found = {}
        for side, column in INNER_NODES.items():
            values = [measure.interpolate(time, table[column], start), measure.interpolate(time, table[column], stop)]
            values += [value for at, value in zip(time, table[column]) if start < at < stop]
            found[side] = (min(values), max(values))
    except measure.MeasureError as error:
        raise CharacterisationError(str(error)) from None
    return found


def inner_swing(run_dir):
    """The swing of each inner net of leg A over the measuring window of a periodic run folder."""
    try:
        window = runner.read_printed(Path(run_dir) / "window.txt", ("window_start", "window_stop"))
    except (bench.BenchError, ValueError) as error:
        raise CharacterisationError(f"the periodic run's window: {error}") from None
    return read_swing(Path(run_dir) / "nodes.txt", window["window_start"], window["window_stop"])


def read_cascode_ac(path):
    """Capacitance columns of cascode_ac.sp by bias fraction, checked against FRACTIONS."""
    names = ["fraction", "c_inner_n", "c_inner_p", "cp_follow_n", "cp_follow_p", "cp_held_n", "cp_held_p"]
    try:
        columns = measure.read_table(path, names)
    except measure.MeasureError as error:
        raise CharacterisationError(str(error)) from None
    if tuple(columns["fraction"]) != FRACTIONS:
        raise CharacterisationError(f"{path} holds the bias fractions {columns['fraction']}, not {FRACTIONS}")
    for name in names[1:]:
        if any(not value > 0 for value in columns[name]):
            raise CharacterisationError(f"{path} has no positive column {name}")
    return columns


# one corner

def switch_figures(design, entry, run_dir):
    """R_on by two methods, saturation current, and the off-state and gate capacitances."""
    switches = switch_devices(design)
    wn, wp = switches["nmos"].w_um, switches["pmos"].w_um

    dc_dir, ac_dir = run_dir / "dc", run_dir / "ac"
    stage(dc_dir, DECKS / "switch_dc.sp", design, entry)
    bench.run_ngspice(dc_dir, "switch_dc.sp", env=bench.ngspice_environment())
    stage(ac_dir, DECKS / "switch_ac.sp", design, entry)
    bench.run_ngspice(ac_dir, "switch_ac.sp", env=bench.ngspice_environment())

    dc = read_values(dc_dir / "switch_dc.txt")
    missing = [name for name in ("ron_n", "ron_p", "idsat_n", "idsat_p", "idsat_vdd_n", "idsat_vdd_p")
               if name not in dc]
    if missing:
        raise CharacterisationError(f"{dc_dir / 'switch_dc.txt'} lacks {', '.join(missing)}")
    for name, value in dc.items():
        if not value > 0:
            raise CharacterisationError(f"{name} came out as {value:.4g}, which is not positive")
    ac = read_ac(ac_dir / "switch_ac.txt")
    for name in ("cnode_n", "cnode_p", "cgate_n", "cgate_p"):
        if name not in ac or any(not value > 0 for value in ac[name]):
            raise CharacterisationError(f"{ac_dir / 'switch_ac.txt'} has no positive column {name}")

    cp_n, cp_p = charge_equivalent(ac["cnode_n"]), charge_equivalent(ac["cnode_p"])
    return {
        "ron_n_ohm": dc["ron_n"],
        "ron_p_ohm": dc["ron_p"],
        "ron_n_slope_ohm": slope_resistance(dc_dir / "sweep_n.txt", "id_n"),
        "ron_p_slope_ohm": slope_resistance(dc_dir / "sweep_p.txt", "id_p"),
        "ron_leg_ohm": (dc["ron_n"] + dc["ron_p"]) / 2,
        "cp_n_f": cp_n,
        "cp_p_f": cp_p,
        "cp_f": cp_n + cp_p,
        "cp_mid_f": ac["cnode_n"][2] + ac["cnode_p"][2],
        "cgate_n_f_per_um": charge_equivalent(ac["cgate_n"]) / wn,
        "cgate_p_f_per_um": charge_equivalent(ac["cgate_p"]) / wp,
        "cdrain_n_f_per_um": cp_n / wn,
        "cdrain_p_f_per_um": cp_p / wp,
        "idsat_n_ua_per_um": dc["idsat_n"] * 1e6 / FINGER_UM,
        "idsat_p_ua_per_um": dc["idsat_p"] * 1e6 / FINGER_UM,
        "idsat_vdd_n_ua_per_um": dc["idsat_vdd_n"] * 1e6 / FINGER_UM,
        "idsat_vdd_p_ua_per_um": dc["idsat_vdd_p"] * 1e6 / FINGER_UM,
    }


def stack_figures(design, entry, run_dir, switch):
    """R_on of each cascode alone and of each stack, with the series sums that the model takes."""
    cascode = design.cascode
    stage(run_dir, DECKS / "cascode_dc.sp", design, entry, {"vbp": cascode.vbp, "vbn": cascode.vbn})
    bench.run_ngspice(run_dir, "cascode_dc.sp", env=bench.ngspice_environment())
    dc = read_values(run_dir / "cascode_dc.txt")
    names = ("ron_cascode_n", "ron_cascode_p", "ron_stack_n", "ron_stack_p")
    missing = [name for name in names if name not in dc]
    if missing:
        raise CharacterisationError(f"{run_dir / 'cascode_dc.txt'} lacks {', '.join(missing)}")
    for name in names:
        if not dc[name] > 0:
            raise CharacterisationError(f"{name} came out as {dc[name]:.4g}, which is not positive")

    # add the separate switch and cascode figures
    series = {kind: model.series_ron(switch[f"ron_{kind}_ohm"], dc[f"ron_cascode_{kind}"]) for kind in "np"}
    return {
        "ron_leg_ohm": (series["n"] + series["p"]) / 2,
        "ron_cascode_n_ohm": dc["ron_cascode_n"],
        "ron_cascode_p_ohm": dc["ron_cascode_p"],
        "ron_stack_n_ohm": series["n"],
        "ron_stack_p_ohm": series["p"],
        "ron_stack_direct_n_ohm": dc["ron_stack_n"],
        "ron_stack_direct_p_ohm": dc["ron_stack_p"],
    }


def inner_figures(design, entry, run_dir, swing):
    """C_p of the cascodes' drains, and the capacitance and swing of each inner net, for a swing {side: (low, high)}.

    The NMOS inner net follows the switch node up to the top of its swing and
    rests there once its cascode is cut off; the PMOS one rests at the bottom of
    its swing and follows the node above it. Each part of the node's range is
    averaged over its own length.
    """
    vdd = entry["vdd"]
    (low_n, high_n), (low_p, high_p) = swing["n"], swing["p"]
    for side, (low, high) in swing.items():
        if not high > low:
            raise CharacterisationError(f"the {side}mos inner net does not swing ({low:.4g} V to {high:.4g} V)")
    rest_n, rest_p = min(max(high_n, 0.0), vdd), min(max(low_p, 0.0), vdd)
    settings = {"vbp": design.cascode.vbp, "vbn": design.cascode.vbn, "low_n": low_n, "high_n": high_n,
                "low_p": low_p, "high_p": high_p, "rest_n": rest_n, "rest_p": rest_p}
    stage(run_dir, DECKS / "cascode_ac.sp", design, entry, settings)
    bench.run_ngspice(run_dir, "cascode_ac.sp", env=bench.ngspice_environment())
    ac = read_cascode_ac(run_dir / "cascode_ac.txt")

    # weight the following and resting parts of the node's range by their length
    cp_n = (rest_n * charge_equivalent(ac["cp_follow_n"])
            + (vdd - rest_n) * charge_equivalent(ac["cp_held_n"])) / vdd
    cp_p = (rest_p * charge_equivalent(ac["cp_held_p"])
            + (vdd - rest_p) * charge_equivalent(ac["cp_follow_p"])) / vdd
    return {
        "cp_n_f": cp_n,
        "cp_p_f": cp_p,
        "cp_f": cp_n + cp_p,
        "c_inner_n_f": charge_equivalent(ac["c_inner_n"]),
        "c_inner_p_f": charge_equivalent(ac["c_inner_p"]),
        # the supply delivers the charge only between the rails; the excursions past them come from the load
        "dv_inner_n_v": min(high_n, vdd) - max(low_n, 0.0),
        "dv_inner_p_v": min(high_p, vdd) - max(low_p, 0.0),
        "v_inner_n_low_v": low_n,
        "v_inner_n_high_v": high_n,
        "v_inner_p_low_v": low_p,
        "v_inner_p_high_v": high_p,
    }


def periodic_figures(cell, corner_name, run_dir, f_hz, design=None):
    """The schematic periodic run, and tau from its edges; design is the sizing file that gives a cascode's bias."""
    run = bench.run_periodic(corner_name, netlist=cell, design_only=True, run_dir=run_dir, design=design)
    missing = [name for name in PERIODIC_FIGURES if name not in run.figures]
    if missing:
        raise CharacterisationError(f"the periodic run at {corner_name} printed no {', '.join(missing)}")
    figures = {name: run.figures[name] for name in PERIODIC_FIGURES}
    rises = (figures["t_rise_a_ps"], figures["t_rise_b_ps"])
    falls = (figures["t_fall_a_ps"], figures["t_fall_b_ps"])
    edge_ps = (sum(rises) + sum(falls)) / 4
    return figures, {
        "t_rise_ps": sum(rises) / 2,
        "t_fall_ps": sum(falls) / 2,
        "t_edge_ps": edge_ps,
        "tau_rad": model.tau_from_edge(edge_ps * 1e-12, f_hz),
    }


# whole run

def bench_constants(deck=DECKS / "periodic.sp", load=DECKS / "load.spice"):
    """Load resistance and carrier frequency of the periodic bench, read from its deck and its load."""
    text = Path(deck).read_text() + "\n" + Path(load).read_text()
    found = {}
    for name in ("rload", "fc"):
        matches = re.findall(rf"(?m)^\.param {name}=(\S+)$", text)
        if len(matches) != 1:
            raise CharacterisationError(f"{deck} and {load} hold no single '.param {name}=' line")
        found[name] = model.parse_value(matches[0], name)
    return found["rload"], found["fc"]


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def run(design_path, corners=None, jobs=1, out=OUTPUT, runs=RUNS, command=""):
    """Characterise a sizing at the given corners (default: every corner of the specification)."""
    design = sizing.load(design_path)
    cascode = design.style == "cascode"
    with open(bench.LIMITS, "rb") as handle:
        known = [entry["name"] for entry in tomllib.load(handle).get("corner", [])]
    corners = list(corners or known)
    entries = {name: bench.corner(name) for name in corners}
    _, f_hz = bench_constants()

    # clear the run folders and write the cell once
    runs = Path(runs)
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)
    cell = runs / "hbridge.spice"
    cell.write_text(netlist.text(design))

    tasks = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name in corners:
            parts = "switches, cascodes and periodic bench" if cascode else "switches and periodic bench"
            print(f"characterise: {name}: {parts}", file=sys.stderr, flush=True)
            tasks[name] = (pool.submit(device_figures, design, entries[name], runs / name),
                           pool.submit(node_figures, design, design_path, cell, name, entries[name], runs / name,
                                       f_hz))
        results = {}
        for name, (device_task, node_task) in tasks.items():
            figures = device_task.result()
            periodic, edges = node_task.result()
            figures.update(edges)
            if cascode:
                figures.pop("cp_mid_f")
            results[name] = (figures, periodic)

    record = {
        "design": Path(design_path).as_posix(),
        "design_sha256": fingerprint(design_path),
        "run": f"rimdrive characterise at commit {commit()}",
        "command": command,
        "f_hz": f_hz,
    }
    if cascode:
        record["style"] = "cascode"
    write(out, record, entries, results)
    return load(out)


def device_figures(design, entry, run_dir):
    """The switch benches and, for a cascode leg, the cascode and stack R_on."""
    figures = switch_figures(design, entry, run_dir)
    if design.style == "cascode":
        print(f"characterise: {entry['name']}: cascode and stack R_on", file=sys.stderr, flush=True)
        figures.update(stack_figures(design, entry, run_dir / "cascode_dc", figures))
    return figures


def node_figures(design, design_path, cell, corner_name, entry, run_dir, f_hz):
    """The periodic run and, for a cascode leg, the capacitances over the swing of its inner nets."""
    periodic, edges = periodic_figures(cell, corner_name, run_dir / "periodic", f_hz, design_path)
    if design.style == "cascode":
        swing = inner_swing(run_dir / "periodic")
        print(f"characterise: {corner_name}: inner nets swing {swing['p'][0]:.3f} V to {swing['p'][1]:.3f} V "
              f"(PSA) and {swing['n'][0]:.3f} V to {swing['n'][1]:.3f} V (NSA)", file=sys.stderr, flush=True)
        edges.update(inner_figures(design, entry, run_dir / "cascode_ac", swing))
    return periodic, edges


def write(path, record, entries, results):
    lines = ["# Switch and chain characterisation, generated by rimdrive characterise; do not edit.",
             f"# {record['command']}" if record["command"] else "#", ""]
    for key, value in record.items():
        if key != "command":
            lines.append(f"{key} = {_toml(value)}")
    for name, (figures, periodic) in results.items():
        entry = entries[name]
        lines += ["", f"[corner.{name}]", f"process = {_toml(entry['process'])}", f"vdd = {_toml(entry['vdd'])}",
                  f"temp = {_toml(entry['temp'])}"]
        lines += [f"{key} = {_toml(value)}" for key, value in figures.items()]
        lines += ["", f"[corner.{name}.periodic]"]
        lines += [f"{key} = {_toml(value)}" for key, value in periodic.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float) and not math.isfinite(value):
        raise CharacterisationError(f"{value} can't be written to TOML")
    return repr(value)


# reading back

CORNER_KEYS = ("vdd", "ron_n_ohm", "ron_p_ohm", "ron_leg_ohm", "cp_f", "tau_rad", "cgate_n_f_per_um",
               "cgate_p_f_per_um", "cdrain_n_f_per_um", "cdrain_p_f_per_um")
CASCODE_KEYS = ("ron_cascode_n_ohm", "ron_cascode_p_ohm", "ron_stack_n_ohm", "ron_stack_p_ohm",
                "ron_stack_direct_n_ohm", "ron_stack_direct_p_ohm", "c_inner_n_f", "c_inner_p_f", "dv_inner_n_v",
                "dv_inner_p_v")


def load(path=OUTPUT, design_path=None):
    """Read a characterisation file; with design_path, refuse one made from another sizing."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"{path} does not exist (run 'rimdrive characterise')") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path}: not a readable TOML file ({error})") from None
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise CharacterisationError(f"{path} has no [corner.NAME] tables")
    style = data.get("style", "single")
    if style not in sizing.STYLES:
        raise CharacterisationError(f"{path}: style is {style!r}, not one of {', '.join(sizing.STYLES)}")
    for name, table in corners.items():
        missing = [key for key in CORNER_KEYS if not isinstance(table.get(key), (int, float))]
        if missing:
            raise CharacterisationError(f"{path}: corner {name} lacks {', '.join(missing)}")
        if style == "cascode":
            missing = [key for key in CASCODE_KEYS if not _number(table.get(key))]
            if missing:
                raise CharacterisationError(f"{path}: corner {name} of a cascode leg lacks {', '.join(missing)} "
                                            "(run 'rimdrive characterise' again)")
            invalid = [key for key in CASCODE_KEYS if not table[key] > 0]
            if invalid:
                raise CharacterisationError(f"{path}: corner {name} has {', '.join(invalid)} at or below 0")
        if not isinstance(table.get("periodic"), dict):
            raise CharacterisationError(f"{path}: corner {name} has no periodic table")
    if design_path is not None:
        if data.get("design_sha256") != fingerprint(design_path):
            raise CharacterisationError(f"{path} was made from another version of {design_path} "
                                        "(run 'rimdrive characterise' again)")
        sized = sizing.load(design_path).style
        if sized != style:
            raise CharacterisationError(f"{path} holds the figures of a {style} leg, but {design_path} sizes a "
                                        f"{sized} leg")
    return data


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def corner_table(data, corner_name):
    try:
        return data["corner"][corner_name]
    except KeyError:
        raise CharacterisationError(f"the characterisation has no corner {corner_name} "
                                    f"(it has {', '.join(data['corner'])})") from None


def capacitance_per_um(table, source):
    """Driver capacitances per um of one characterised corner."""
    return model.DriverCapacitance(table["cgate_n_f_per_um"], table["cgate_p_f_per_um"], table["cdrain_n_f_per_um"],
                                   table["cdrain_p_f_per_um"], source=source)


def driver_capacitance(path, corner_name):
    return capacitance_per_um(corner_table(load(path), corner_name), f"characterised at {corner_name}, {path}")
