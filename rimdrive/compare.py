"""Model against simulation."""

import csv
import hashlib
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bench, characterise, model, runner, sizing

REPORT = bench.ROOT / "build" / "signoff" / "hbridge" / "report.json"
COMMITTED = bench.ROOT / "cells" / "hbridge.spice"
POWER_FLAG_DB = 1.0
EFFICIENCY_FLAG_POINTS = 5.0


class CompareError(RuntimeError):
    """Inputs the comparison can't use."""


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    flag_at: float | None

    def flagged(self, modelled, simulated):
        """True where the model and the simulation differ by more than the row's threshold."""
        if self.flag_at is None or simulated is None:
            return False
        return abs(modelled - simulated) > self.flag_at


ROWS = (
    Row("pout_dbm", "dBm", POWER_FLAG_DB),
    Row("eta_drain_pct", "%", EFFICIENCY_FLAG_POINTS),
    Row("eta_total_pct", "%", EFFICIENCY_FLAG_POINTS),
    Row("p_drain_loss_mw", "mW", None),
    Row("p_ron_mw", "mW", None),
    Row("p_overlap_mw", "mW", None),
    Row("p_cap_mw", "mW", None),
    Row("p_edge_mw", "mW", None),
    Row("p_drv_mw", "mW", None),
)
# a cascode leg's inner nets, shown before the driver row
INNER_ROW = Row("p_inner_mw", "mW", None)
CASCODE_ROWS = ROWS[:-1] + (INNER_ROW,) + ROWS[-1:]

# bench figures that the simulated side of the table needs
BENCH_FIGURES = ("pout_dbm", "eta_drain_pct", "eta_total_pct", "p_load_mw", "p_vdda_mw", "p_vddb_mw", "p_vddd_mw",
                 "p_switch_on_mw", "p_switch_edge_mw")


def modelled(result):
    """The model's side of every row."""
    return {
        "pout_dbm": result.pout_dbm,
        "eta_drain_pct": result.eta_drain_pct,
        "eta_total_pct": result.eta_total_pct,
        "p_drain_loss_mw": (result.p_dc_w - result.pout_w) * 1e3,
        "p_ron_mw": result.p_ron_w * 1e3,
        "p_overlap_mw": result.p_overlap_w * 1e3,
        "p_cap_mw": result.p_cap_w * 1e3,
        "p_edge_mw": (result.p_overlap_w + result.p_cap_w) * 1e3,
        "p_inner_mw": result.p_inner_w * 1e3,
        "p_drv_mw": result.p_drv_w * 1e3,
    }


def simulated(figures, source):
    """The simulation's side of every row.

    Overlap and capacitance loss can't be told apart there. Nor can the inner
    nets' loss, because the bench probes only the rail-side channels, whose
    current carries both the inner net's charge and the load current.
    """
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise CompareError(f"{source} has no {', '.join(missing)}")
    return {
        "pout_dbm": figures["pout_dbm"],
        "eta_drain_pct": figures["eta_drain_pct"],
        "eta_total_pct": figures["eta_total_pct"],
        "p_drain_loss_mw": figures["p_vdda_mw"] + figures["p_vddb_mw"] - figures["p_load_mw"],
        "p_ron_mw": figures["p_switch_on_mw"],
        "p_overlap_mw": None,
        "p_cap_mw": None,
        "p_edge_mw": figures["p_switch_edge_mw"],
        "p_inner_mw": None,
        "p_drv_mw": figures["p_vddd_mw"],
    }


def parameters(table, design, f_hz, rload):
    """Model parameters of one characterised corner, for the bridge at D = pi/2.

    For a cascode leg, ron_leg_ohm is already the series R_on of the stacks, and
    the inner-net keys of the file carry the model's own field names.
    """
    caps = characterise.capacitance_per_um(table, "characterised")
    inner = {name: table[name] for name in model.INNER_FIELDS} if design.style == "cascode" else {}
    return model.Parameters(vdd=table["vdd"], cp_f=table["cp_f"], tau_rad=table["tau_rad"],
                            ron_ohm=table["ron_leg_ohm"], r_ohm=rload, f_hz=f_hz, topology="bridge",
                            c_drv_f=model.driver_capacitance_f(design, caps), **inner)


# signoff's extracted figures

def spec_figures(limits=bench.LIMITS):
    """Periodic figures that rows of the specification judge and the runner prints, as row name -> figure name."""
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: row["figure"].split(".", 1)[1] for row in rows
            if row.get("figure", "").startswith("periodic.") and "samples" not in row
            and row["figure"].split(".", 1)[1] in bench.SPEC_FIGURES}


def read_log_figures(path):
    """Figures that the periodic runner printed into a signoff command log, past its progress lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"can't read {path}: {error.strerror}") from None
    printed = [line for line in text.splitlines() if line.strip() and not line.startswith("periodic: ")]
    try:
        return bench.parse_figures("\n".join(printed))
    except bench.BenchError as error:
        raise CompareError(f"{path}: {error}") from None


def committed_style(committed=COMMITTED):
    """The leg style of the committed cell that signoff extracts, told by its bias pins."""
    try:
        cells = runner.subcircuits(Path(committed).read_text())
    except OSError as error:
        raise CompareError(f"can't read {committed}: {error.strerror}") from None
    if runner.CELL not in cells:
        raise CompareError(f"{committed} holds no .subckt {runner.CELL}")
    ports = {port.upper() for port in cells[runner.CELL][0]}
    return "cascode" if set(sizing.BIAS_PORTS) <= ports else "single"


def extracted_figures(report_path, corners, committed=COMMITTED):
    """Periodic figures of signoff's extracted runs by corner.

    The spec rows come from the run's values.csv and the other figures from
    each corner's command log, which must agree with it. A report made from
    another schematic than the committed one is refused.
    """
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CompareError(f"{path} is no JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise CompareError(f"{path} has no spec check")
    recorded = report.get("inputs", {}).get("cells/hbridge.spice")
    if recorded != hashlib.sha256(Path(committed).read_bytes()).hexdigest():
        raise CompareError(f"{path} was made from another cells/hbridge.spice (run signoff again)")

    # spec rows by corner, extracted netlist only
    table = path.parent / "spec" / "values.csv"
    rows = spec_figures()
    by_row = {}
    try:
        with open(table, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry.get("row") in rows and entry.get("netlist") == "layout":
                    by_row[(rows[entry["row"]], entry["where"])] = float(entry["value"])
    except OSError as error:
        raise CompareError(f"can't read {table}: {error.strerror}") from None
    except (ValueError, TypeError, KeyError) as error:
        raise CompareError(f"{table} is garbled ({error})") from None

    found = {}
    for corner in corners:
        log = path.parent / "spec" / "periodic" / corner / "command.log"
        values = read_log_figures(log)
        missing = [name for name in BENCH_FIGURES if name not in values]
        if missing:
            raise CompareError(f"{log} has no {', '.join(missing)}")
        for figure in rows.values():
            judged = by_row.get((figure, corner))
            if judged is None:
                raise CompareError(f"{table} has no extracted {figure} at {corner}")
            if not math.isclose(judged, values.get(figure, math.nan), rel_tol=1e-4):
                raise CompareError(f"{log} gives {figure} = {values.get(figure)}, {table} gives {judged}")
        found[corner] = values
    return found


# table

@dataclass(frozen=True)
class Line:
    corner: str
    row: Row
    modelled: float
    columns: tuple     # (simulated or None, flagged) for each source

    @property
    def flags(self):
        return sum(flag for _, flag in self.columns)


def lines(corners, model_values, sources, rows=ROWS):
    """Every corner and row, with each source's value and flag."""
    found = []
    for corner in corners:
        for row in rows:
            columns = []
            for values in sources.values():
                value = values[corner][row.name]
                columns.append((value, row.flagged(model_values[corner][row.name], value)))
            found.append(Line(corner, row, model_values[corner][row.name], tuple(columns)))
    return found


def render(found, names):
    header = ["corner", "figure", "unit", "model"]
    for name in names:
        header += [name, "diff", "flag"]
    rows = [header]
    for line in found:
        cells = [line.corner, line.row.name, line.row.unit, f"{line.modelled:.3f}"]
        for value, flag in line.columns:
            if value is None:
                cells += ["-", "-", ""]
            else:
                cells += [f"{value:.3f}", f"{line.modelled - value:+.3f}", "FLAG" if flag else ""]
        rows.append(cells)
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def run(design_path, characterisation_path=characterise.OUTPUT, report_path=REPORT):
    """The table for the current sizing: model, rimdrive's schematic run and, where it exists, signoff's extraction."""
    design = sizing.load(design_path)
    data = characterise.load(characterisation_path, design_path)
    rload, f_hz = characterise.bench_constants()
    corners = list(data["corner"])

    model_values, schematic, inputs = {}, {}, {}
    for corner in corners:
        table = data["corner"][corner]
        params = parameters(table, design, f_hz, rload)
        model_values[corner] = modelled(model.evaluate(params, math.pi / 2))
        schematic[corner] = simulated(table["periodic"], f"the schematic run at {corner} in {characterisation_path}")
        inputs[corner] = params

    sources = {"schematic": schematic}
    notes = [f"model: Section V with the driver term, bridge at D = pi/2, parameters from {characterisation_path} "
             f"({data.get('run', 'no run name')})",
             f"schematic: rimdrive's periodic bench on the schematic, the same run ({data.get('run', '')})"]
    rows = ROWS
    if design.style == "cascode":
        rows = CASCODE_ROWS
        notes.append("cascode leg: R_on is the series R_on of switch and cascode, and p_inner_mw has no simulated "
                     "value, because the bench probes only the rail-side channels")
    if report_path is None:
        notes.append("extracted: not shown, because this sizing has not been laid out and extracted")
    elif (committed := committed_style()) != design.style:
        notes.append(f"extracted: not shown, because signoff extracts the {committed} leg of cells/hbridge.spice, "
                     f"not this {design.style} leg")
    elif Path(report_path).exists():
        extracted = extracted_figures(report_path, corners)
        sources["extracted"] = {corner: simulated(values, f"{report_path} at {corner}")
                                for corner, values in extracted.items()}
        notes.append(f"extracted: signoff's periodic bench on the capacitance-only extraction, {report_path}")
    else:
        notes.append(f"extracted: not shown, because {report_path} does not exist (run signoff first)")
    return inputs, lines(corners, model_values, sources, rows), list(sources), notes
