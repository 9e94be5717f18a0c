"""Block area estimate from the sizing file."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from . import parasitics, sizing

ROOT = Path(__file__).resolve().parents[1]
CALIBRATION = parasitics.PARASITICS
GENERATOR = ROOT / "layout" / "hbridge.py"
VARIANTS = ROOT / "tests" / "cases" / "area"
WIDTH_TERMS = ("leg_um", "strap_um")
HEIGHT_TERMS = ("rows_um", "stages", "drive_ma")

# Rules of the layout generator, in um and mA
SWITCH_PITCH = 0.51
SWITCH_COLUMN = 0.3 + 2 * (0.5 + 1.64)
CHAIN_COLUMN = 1.0 + 2 * 2.5 + 0.5
STRIP_MIN = 0.67
STRIP_MA_PER_UM = 1.0 + 4 * 2.0
GATE_SPACE = 0.35
TIE_REACH = 18.0 - 1.25 - 0.81
TIE_SLOT = 0.81 + 2 * 0.75 + 1.0
SUPPLY_MIN = 0.8
TOP_METAL_MA_PER_UM = 15.0


class AreaError(ValueError):
    """An area calibration or layout that can't be used."""


# terms

def _span(width_um, ma_per_um, finger_max_um):
    """Row width of a driver drawn one finger per PCell, with strips sized for its current."""
    count, _ = sizing.fingers(width_um, finger_max_um)
    share = width_um * ma_per_um / count * (2 if count > 1 else 1)
    strip = max(STRIP_MIN, math.ceil(share / STRIP_MA_PER_UM * 100 - 1e-9) / 100)
    pitch = strip + GATE_SPACE
    run = max(2, int(TIE_REACH // pitch) + 1)
    run -= run % 2
    slot = max(0.0, TIE_SLOT - pitch)
    return (count - 1) * pitch + (count - 1) // run * slot + GATE_SPACE + 2 * strip


def terms(design, nmos_ma_per_um, pmos_ma_per_um):
    """Width and height terms of the bounding box, from the generator's floorplan.

    The block is two legs and a spine side by side, so its width follows the wider of a leg's switch column
    and driver columns, plus the supply straps. Its height stacks the driver rows of both halves, each with an
    input bar sized for the current of the stage before it.
    """
    chains = (design.pull_up.widths, design.pull_down.widths)
    switch_fingers, _ = sizing.fingers(design.wp_um, design.finger_max_um)
    driver_columns = max(max(_span(wp, pmos_ma_per_um, design.finger_max_um) for _, wp in chain)
                         + max(_span(wn, nmos_ma_per_um, design.finger_max_um) for wn, _ in chain)
                         for chain in chains)
    leg = max(SWITCH_COLUMN + SWITCH_PITCH * switch_fingers, CHAIN_COLUMN + driver_columns)
    supply = max(sum(chain[-1][0] for chain in chains) * nmos_ma_per_um,
                 sum(chain[-1][1] for chain in chains) * pmos_ma_per_um)
    rows = sum(max(sizing.fingers(wn, design.finger_max_um)[1], sizing.fingers(wp, design.finger_max_um)[1],
                   SUPPLY_MIN) for chain in chains for wn, wp in chain)
    drive = sum(max(wn * nmos_ma_per_um, wp * pmos_ma_per_um) for chain in chains for wn, wp in chain)
    return {"leg_um": leg, "strap_um": supply / TOP_METAL_MA_PER_UM, "rows_um": rows, "stages": design.stages,
            "drive_ma": drive}


def _line(coefficients, found):
    return coefficients[0] + sum(coefficient * value for coefficient, value in zip(coefficients[1:], found))


def width_height(design, calibration):
    found = terms(design, calibration["nmos_ma_per_um"], calibration["pmos_ma_per_um"])
    width = _line(calibration["width"], [found[name] for name in WIDTH_TERMS])
    height = _line(calibration["height"], [found[name] for name in HEIGHT_TERMS])
    return width, height


def estimate_um2(design, calibration):
    """Bounding box area of the layout of a sizing, in um2."""
    width, height = width_height(design, calibration)
    return width * height


# layouts

def draw(design_path, out_path):
    """Draw a sizing with the layout generator and return its bounding box (width, height) in um from the GDS."""
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-rd", f"design={design_path}", "-rd", f"out={out_path}", "-r", str(GENERATOR)]
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise AreaError("klayout is not on PATH, so no layout can be drawn") from None
    if done.returncode != 0 or not Path(out_path).exists():
        last = (done.stderr.strip() or done.stdout.strip() or "no message").splitlines()[-1]
        raise AreaError(f"the layout generator refused {design_path} (exit {done.returncode}): {last}")
    return bounding_box(out_path)


def bounding_box(gds_path):
    """(width, height) in um of the top cell of a GDS file, read by klayout."""
    script = ("layout = pya.Layout()\nlayout.read(path)\ntop = layout.top_cell()\n"
              "box = top.dbbox()\nprint(f'{top.name} {box.width():.4f} {box.height():.4f}')\n")
    script_path = Path(gds_path).with_suffix(".bbox.py")
    script_path.write_text(script)
    try:
        done = subprocess.run(["klayout", "-zz", "-rd", f"path={gds_path}", "-r", str(script_path)],
                              capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise AreaError("klayout is not on PATH, so no layout can be read") from None
    match = re.search(r"(?m)^(\S+) ([\d.]+) ([\d.]+)$", done.stdout)
    if done.returncode != 0 or not match:
        raise AreaError(f"can't read the bounding box of {gds_path}: {done.stderr.strip()[-200:]}")
    if match[1] != "hbridge":
        raise AreaError(f"{gds_path}: the top cell is {match[1]}, not hbridge")
    return float(match[2]), float(match[3])


# calibration

def _layout_currents(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle).get("layout", {})
    try:
        return float(table["nmos_ma_per_um"]), float(table["pmos_ma_per_um"])
    except (KeyError, TypeError, ValueError):
        raise AreaError(f"{path}: [layout] needs nmos_ma_per_um and pmos_ma_per_um") from None


def least_squares(matrix, values):
    """Coefficients x that minimise |matrix x - values|, by modified Gram-Schmidt QR."""
    rows, count = len(matrix), len(matrix[0])
    columns = [[matrix[row][column] for row in range(rows)] for column in range(count)]
    upper = [[0.0] * count for _ in range(count)]
    for column in range(count):
        for earlier in range(column):
            upper[earlier][column] = sum(a * b for a, b in zip(columns[earlier], columns[column]))
            columns[column] = [b - upper[earlier][column] * a for a, b in zip(columns[earlier], columns[column])]
        norm = math.sqrt(sum(value * value for value in columns[column]))
        if norm <= 1e-12 * max(1.0, max(abs(matrix[row][column]) for row in range(rows))):
            raise AreaError(f"term {column} of the area fit depends on the others, so it can't be fitted")
        upper[column][column] = norm
        columns[column] = [value / norm for value in columns[column]]

    # solve R x = Q^T b from the last row up
    projected = [sum(a * b for a, b in zip(columns[column], values)) for column in range(count)]
    found = [0.0] * count
    for column in reversed(range(count)):
        rest = sum(upper[column][later] * found[later] for later in range(column + 1, count))
        found[column] = (projected[column] - rest) / upper[column][column]
    return found


def fit(sizing_paths, work_dir):
    """Least-squares width and height lines over the layouts of the given sizings."""
    paths = [Path(path) for path in sizing_paths]
    currents = {_layout_currents(path) for path in paths}
    if len(currents) != 1:
        raise AreaError("the fitted sizings must share the driver currents of their [layout] tables")
    nmos_ma, pmos_ma = currents.pop()
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)

    found = []
    for path in paths:
        width, height = draw(path, work_dir / f"{path.stem}.gds")
        print(f"drew {path.name}: {width:.2f} x {height:.2f} um")
        found.append((path, terms(sizing.load(path), nmos_ma, pmos_ma), width, height))

    calibration = {"nmos_ma_per_um": nmos_ma, "pmos_ma_per_um": pmos_ma}
    for key, names, index in (("width", WIDTH_TERMS, 2), ("height", HEIGHT_TERMS, 3)):
        if len(found) <= len(names) + 1:
            raise AreaError(f"{len(found)} layouts can't fit the {len(names) + 1} {key} coefficients with a residual")
        matrix = [[1.0] + [entry[1][name] for name in names] for entry in found]
        measured = [entry[index] for entry in found]
        calibration[key] = least_squares(matrix, measured)
    calibration["fitted"] = []
    for path, _, width, height in found:
        estimated = estimate_um2(sizing.load(path), calibration)
        calibration["fitted"].append((_shown(path), width * height, estimated))
    return calibration


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def write(path, calibration, run):
    """Write the [area] table of path, keeping its capacitance tables."""
    def number(value):
        return repr(round(value, 6))

    lines = [
        "# Bounding box of the layout as width x height, each a least-squares line over terms that follow the",
        "# generator's floorplan (rimdrive.area.terms): width over the wider leg column and the supply strap,",
        "# height over the driver rows, the stage count and the drive current. fitted lists each sizing's drawn",
        "# and estimated area in um2.",
        "[area]",
        f"width = [{', '.join(number(value) for value in calibration['width'])}]",
        f"width_terms = [{', '.join(repr(name) for name in WIDTH_TERMS)}]".replace("'", '"'),
        f"height = [{', '.join(number(value) for value in calibration['height'])}]",
        f"height_terms = [{', '.join(repr(name) for name in HEIGHT_TERMS)}]".replace("'", '"'),
        f"nmos_ma_per_um = {number(calibration['nmos_ma_per_um'])}",
        f"pmos_ma_per_um = {number(calibration['pmos_ma_per_um'])}",
        f"run = \"{run}\"",
        "fitted = [",
    ]
    for shown, drawn, estimated in calibration["fitted"]:
        lines.append(f"    {{sizing = \"{shown}\", drawn_um2 = {drawn:.0f}, estimated_um2 = {estimated:.0f}}},")
    lines.append("]")
    parasitics.rewrite_tables(path, "area", "\n".join(lines))


def load(path=CALIBRATION):
    """The [area] calibration of a parasitics file."""
    path = Path(path)
    data = sizing.read_toml(path, "calibration file", AreaError)
    table = data.get("area")
    if not isinstance(table, dict):
        raise AreaError(f"{path}: no [area] table")
    calibration = {}
    for key, count in (("width", len(WIDTH_TERMS) + 1), ("height", len(HEIGHT_TERMS) + 1)):
        values = table.get(key)
        if (not isinstance(values, list) or len(values) != count
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                           for value in values)):
            raise AreaError(f"{path}: area.{key} must be a list of {count} numbers, got {values!r}")
        calibration[key] = [float(value) for value in values]
    for key, names in (("width_terms", WIDTH_TERMS), ("height_terms", HEIGHT_TERMS)):
        if table.get(key) != list(names):
            raise AreaError(f"{path}: area.{key} must be {list(names)}, got {table.get(key)!r}")
    for key in ("nmos_ma_per_um", "pmos_ma_per_um"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise AreaError(f"{path}: area.{key} must be a positive number, got {value!r}")
        calibration[key] = float(value)
    if not isinstance(table.get("run"), str) or not table["run"].strip():
        raise AreaError(f"{path}: area has no run")
    calibration["run"] = table["run"]
    calibration["fitted"] = table.get("fitted", [])
    return calibration


def fit_set():
    """The hand sizing and the variants of tests/cases/area/ that the formula is fitted on."""
    return [ROOT / "design" / "hbridge.toml", *sorted(VARIANTS.glob("fit_*.toml"))]


def refit(out=CALIBRATION, work_dir=ROOT / "build" / "area", run="rimdrive.area.refit"):
    """Draw the fit set again, fit the formula and write the [area] table of out."""
    calibration = fit(fit_set(), work_dir)
    write(out, calibration, run)
    return calibration
