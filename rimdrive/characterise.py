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

from . import bench, measure, model, netlist, sizing

ROOT = bench.ROOT
DECKS = ROOT / "benches"
RUNS = ROOT / "build" / "characterise"
OUTPUT = ROOT / "build" / "characterisation.toml"
FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)
FINGER_UM = 10.0
PERIODIC_FIGURES = ("pout_dbm", "p_load_mw", "p_vdda_mw", "p_vddb_mw", "p_vddd_mw", "eta_drain_pct",
                    "eta_total_pct", "p_switch_on_mw", "p_switch_edge_mw", "t_rise_a_ps", "t_fall_a_ps",
                    "t_rise_b_ps", "t_fall_b_ps")


class CharacterisationError(RuntimeError):
    """A characterisation that can't be run or read."""


# decks

def switch_devices(design):
    """The NMOS and PMOS switch of leg A, by kind."""
    return {device.kind: device for device in design.leg("A") if device.name.endswith("_SW")}


def devices_text(design):
    """Subcircuits of the sized switches and of one 10 um finger of each kind."""
    switches = switch_devices(design)
    lines = [f"* switch devices of {design.path.as_posix()} ({design.run}), written by rimdrive characterise", ""]
    for kind in ("nmos", "pmos"):
        device = switches[kind]
        finger = sizing.Device(f"M{kind[0].upper()}_FINGER", kind, "d", "g", "s", "b", FINGER_UM, 1, design.length_um)
        for name, part in ((f"{kind[0]}switch", device), (f"{kind[0]}finger", finger)):
            lines += [f".subckt {name} d g s b", netlist.instance(part, "M", ("d", "g", "s", "b")), f".ends {name}", ""]
    return "\n".join(lines)


def stage(run_dir, deck, design, entry):
    """A run folder with the corner, the sized devices and a copy of the deck."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    bench.stage_kit(run_dir, entry)
    (run_dir / "devices.spice").write_text(devices_text(design))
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


def periodic_figures(cell, corner_name, run_dir, f_hz):
    """The schematic periodic run, and tau from its edges."""
    run = bench.run_periodic(corner_name, netlist=cell, design_only=True, run_dir=run_dir)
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
            print(f"characterise: {name}: switches and periodic bench", file=sys.stderr, flush=True)
            tasks[name] = (pool.submit(switch_figures, design, entries[name], runs / name),
                           pool.submit(periodic_figures, cell, name, runs / name / "periodic", f_hz))
        results = {}
        for name, (switch_task, periodic_task) in tasks.items():
            figures = switch_task.result()
            periodic, edges = periodic_task.result()
            figures.update(edges)
            results[name] = (figures, periodic)

    record = {
        "design": Path(design_path).as_posix(),
        "design_sha256": fingerprint(design_path),
        "run": f"rimdrive characterise at commit {commit()}",
        "command": command,
        "f_hz": f_hz,
    }
    write(out, record, entries, results)
    return load(out)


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
    for name, table in corners.items():
        missing = [key for key in CORNER_KEYS if not isinstance(table.get(key), (int, float))]
        if missing:
            raise CharacterisationError(f"{path}: corner {name} lacks {', '.join(missing)}")
        if not isinstance(table.get("periodic"), dict):
            raise CharacterisationError(f"{path}: corner {name} has no periodic table")
    if design_path is not None and data.get("design_sha256") != fingerprint(design_path):
        raise CharacterisationError(f"{path} was made from another version of {design_path} "
                                    "(run 'rimdrive characterise' again)")
    return data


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
