"""Block area estimate from the sizing file."""

import functools
import importlib.util
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import parasitics, sizing, space as spaces

ROOT = Path(__file__).resolve().parents[1]
CALIBRATION = parasitics.PARASITICS
GENERATOR = ROOT / "layout" / "hbridge.py"
STRAPS = ROOT / "layout" / "straps.py"
VARIANTS = ROOT / "tests" / "cases" / "area"
WIDTH_TERMS = ("leg_um", "strap_um")
HEIGHT_TERMS = ("rows_um", "stages", "drive_ma")
CASCODE_HEIGHT_TERMS = (*HEIGHT_TERMS, "stack_um")

# terms of each leg style, and the variants of tests/cases/area/ each is fitted on
TERMS = {"single": (WIDTH_TERMS, HEIGHT_TERMS), "cascode": (WIDTH_TERMS, CASCODE_HEIGHT_TERMS)}
FIT_PATTERNS = {"single": "fit_*.toml", "cascode": "cascode_fit_*.toml"}
CASCODE_CURRENTS = ("well_ma", "substrate_ma", "vbp_ma", "vbn_ma", "decap_p_ma", "decap_n_ma")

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

# Rules of the layout generator's cascode leg, in um and mA. Its driver strips take the current share rule of
# layout/straps.py, while the single leg keeps STRIP_MA_PER_UM, the rule its fit was checked with.
DRIVER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
LOWER_METALS = DRIVER_METALS[:4]
ISOLATION = 1.0 + 1.62
ISOLATION_OUTER = 1.0
WELL_ENCLOSURE = 0.31
WELLS_APART = 3.2 - 2 * 0.07
DECAP_CLEAR = 2.0
PCELL_END = 0.3
PCELL_SPACE = 0.38
TIE_HEIGHT = 0.75 + 1.0
CASCODE_TOP = {"pmos": 2 * TIE_HEIGHT + 2 * WELL_ENCLOSURE + WELLS_APART,
               "nmos": 2 * TIE_HEIGHT + ISOLATION_OUTER + ISOLATION}
WIDE_SPACE = 0.6
STRIP_SPACE = 0.3
STRIP_START = TIE_HEIGHT - STRIP_SPACE
BIAS_START = 1.0
BIAS_STEP = 0.05
STACK_END = 0.3 + 0.5
CONTACT_MA = 0.3


class AreaError(ValueError):
    """An area calibration or layout that can't be used."""


# terms

def _span(width_um, ma_per_um, finger_max_um, strip_ma_per_um=STRIP_MA_PER_UM):
    """Row width of a driver drawn one finger per PCell, with strips sized for its current."""
    count, _ = sizing.fingers(width_um, finger_max_um)
    share = width_um * ma_per_um / count * (2 if count > 1 else 1)
    strip = max(STRIP_MIN, math.ceil(share / strip_ma_per_um * 100 - 1e-9) / 100)
    pitch = strip + GATE_SPACE
    run = max(2, int(TIE_REACH // pitch) + 1)
    run -= run % 2
    slot = max(0.0, TIE_SLOT - pitch)
    return (count - 1) * pitch + (count - 1) // run * slot + GATE_SPACE + 2 * strip


def terms(design, nmos_ma_per_um, pmos_ma_per_um):
    """Width and height terms of the bounding box, from the generator's floorplan.

    The block is two legs and a spine side by side, so its width follows the wider of a leg's switch column
    and driver columns, plus the supply straps. Its height stacks the driver rows of both halves, each with an
    input bar sized for the current of the stage before it. A cascode leg reads its bias and tie currents from
    the [layout] table of its sizing file and adds its own columns and stacks (cascode_terms).
    """
    chains = (design.pull_up.widths, design.pull_down.widths)
    switch_fingers, _ = sizing.fingers(design.wp_um, design.finger_max_um)
    driver_columns = _driver_columns(design, nmos_ma_per_um, pmos_ma_per_um, STRIP_MA_PER_UM)
    leg = max(SWITCH_COLUMN + SWITCH_PITCH * switch_fingers, CHAIN_COLUMN + driver_columns)
    supply = max(sum(chain[-1][0] for chain in chains) * nmos_ma_per_um,
                 sum(chain[-1][1] for chain in chains) * pmos_ma_per_um)
    rows = sum(max(sizing.fingers(wn, design.finger_max_um)[1], sizing.fingers(wp, design.finger_max_um)[1],
                   SUPPLY_MIN) for chain in chains for wn, wp in chain)
    drive = sum(max(wn * nmos_ma_per_um, wp * pmos_ma_per_um) for chain in chains for wn, wp in chain)
    found = {"leg_um": leg, "strap_um": supply / TOP_METAL_MA_PER_UM, "rows_um": rows, "stages": design.stages,
             "drive_ma": drive}
    if design.style == "cascode":
        found.update(cascode_terms(design, nmos_ma_per_um, pmos_ma_per_um, found["strap_um"],
                                   cascode_currents(design.path)))
    return found


def _driver_columns(design, nmos_ma_per_um, pmos_ma_per_um, strip_ma_per_um):
    """Width of the wider chain's PMOS and NMOS driver columns."""
    return max(max(_span(wp, pmos_ma_per_um, design.finger_max_um, strip_ma_per_um) for _, wp in chain)
               + max(_span(wn, nmos_ma_per_um, design.finger_max_um, strip_ma_per_um) for wn, _ in chain)
               for chain in (design.pull_up.widths, design.pull_down.widths))


@functools.cache
def _straps():
    """The generator's own strap current rules."""
    spec = importlib.util.spec_from_file_location("rimdrive_layout_straps", STRAPS)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except FileNotFoundError:
        raise AreaError(f"no {STRAPS}, which holds the layout generator's strap current limits") from None
    return module


def _lower_stack(current, start_um, step_um):
    """Least width of a Metal1 to Metal4 stack, from start_um in steps, that carries the current."""
    width, step = round(start_um * 1000), round(step_um * 1000)
    while _straps().stack_ma(width, LOWER_METALS) < current:
        width += step
    return width / 1000


def _bar_depth(length_um, current):
    """Poly depth past the finger ends of a gate bar with the contact rows its current needs."""
    span = round(length_um * 1000) - 140
    rows = 1
    while True:
        columns = (span + 180) // 340 if span >= 160 else 0
        if columns > 4 and rows > 4:
            columns = (span + 200) // 360
        if not columns:
            raise AreaError(f"a gate bar of {length_um:g} um holds no contact")
        if columns * rows * CONTACT_MA >= current:
            return 0.3 + rows * 0.34 - 0.18 + 0.07
        rows += 1


def _decap_cell(kind, width_um, length_um, finger_max_um):
    """(PCell width, poly width, finger) of the half of a bias decoupling that each leg draws."""
    count, finger = sizing.fingers(width_um / 2, finger_max_um)
    poly = count * (length_um + PCELL_SPACE) - PCELL_SPACE
    cell = PCELL_END + count * (length_um + PCELL_SPACE) + (2 * WELL_ENCLOSURE if kind == "pmos" else 0.0)
    return cell, poly, finger


def _stack(kind, cascode_um, decap, finger_max_um, tie_ma, bias_ma, decap_ma):
    """Height of one half's cascode stack from the switch's tap to the centre line."""
    count, finger = sizing.fingers(cascode_um, finger_max_um)
    _, decap_poly, decap_finger = decap
    top = max(CASCODE_TOP[kind], STRIP_SPACE + _lower_stack(tie_ma, STRIP_START, 0.01) + WIDE_SPACE + TIE_HEIGHT)
    bar = _bar_depth(SWITCH_PITCH * count, bias_ma)
    ring = ISOLATION if kind == "nmos" else 0.0
    bus = _lower_stack(bias_ma, BIAS_START, BIAS_STEP)
    decap_bar = _bar_depth(decap_poly, decap_ma)
    tap = max(STRIP_SPACE + _lower_stack(decap_ma, STRIP_START, 0.01), TIE_HEIGHT + WELL_ENCLOSURE)
    return top + finger + bar + ring + bus + decap_bar + decap_finger + tap + STACK_END


def cascode_terms(design, nmos_ma_per_um, pmos_ma_per_um, strap_um, currents):
    """The cascode leg's column and the height of both halves' cascode stacks.

    Its leg column is the widest of the PMOS switch and cascode, the NMOS switch and cascode inside the
    isolation ring, the decoupling row and the driver columns.
    """
    cascode, finger_max = design.cascode, design.finger_max_um
    p_count = max(sizing.fingers(width, finger_max)[0] for width in (design.wp_um, cascode.wp_um))
    n_count = max(sizing.fingers(width, finger_max)[0] for width in (design.wn_um, cascode.wn_um))
    decaps = {"pmos": _decap_cell("pmos", cascode.decap_wp_um, cascode.decap_l_um, finger_max),
              "nmos": _decap_cell("nmos", cascode.decap_wn_um, cascode.decap_l_um, finger_max)}
    decap_row = DECAP_CLEAR + max(decap[0] for decap in decaps.values()) - strap_um
    drivers = CHAIN_COLUMN + _driver_columns(design, nmos_ma_per_um, pmos_ma_per_um,
                                             _straps().stack_ma(1000, DRIVER_METALS))
    leg = max(drivers, SWITCH_COLUMN + SWITCH_PITCH * p_count, SWITCH_COLUMN + 2 * ISOLATION + SWITCH_PITCH * n_count,
              decap_row)
    stack = (_stack("pmos", cascode.wp_um, decaps["pmos"], finger_max, currents["well_ma"], currents["vbp_ma"],
                    currents["decap_p_ma"])
             + _stack("nmos", cascode.wn_um, decaps["nmos"], finger_max, currents["substrate_ma"],
                      currents["vbn_ma"], currents["decap_n_ma"]))
    return {"leg_um": leg, "stack_um": stack}


def cascode_currents(path):
    """The peak design currents of a cascode sizing's [layout] table that size its cascode stack."""
    table = _layout_table(path)
    return {key: spaces.design_current(table, key, path, AreaError)[1] for key in CASCODE_CURRENTS}


def _layout_table(path):
    table = sizing.read_toml(path, "sizing file", AreaError).get("layout")
    if not isinstance(table, dict):
        raise AreaError(f"{path}: no [layout] table, whose design currents the area terms read")
    return table


def _line(coefficients, found):
    return coefficients[0] + sum(coefficient * value for coefficient, value in zip(coefficients[1:], found))


def width_height(design, calibration):
    style = calibration["style"]
    if design.style != style:
        raise AreaError(f"{design.path} sizes a {design.style} leg, and the {style} leg's area formula is not "
                        f"fitted on its layouts")
    width_names, height_names = TERMS[style]
    found = terms(design, calibration["nmos_ma_per_um"], calibration["pmos_ma_per_um"])
    width = _line(calibration["width"], [found[name] for name in width_names])
    height = _line(calibration["height"], [found[name] for name in height_names])
    return width, height


def estimate_um2(design, calibration):
    """Bounding box area of the layout of a sizing, in um2."""
    width, height = width_height(design, calibration)
    return width * height


# layouts

def draw(design_path, out_path):
    """Draw a sizing with the layout generator and return its bounding box (width, height) in um from the GDS."""
    command = ["klayout", "-zz", "-rd", f"design={design_path}", "-rd", f"out={out_path}", "-r", str(GENERATOR)]

    # Give each run a temporary folder of its own, because the kit's PCell library writes and deletes a fixed
    # file name in it as it loads, and two generators started together remove each other's file
    with tempfile.TemporaryDirectory(prefix="rimdrive-klayout-") as scratch:
        environment = dict(os.environ, TMPDIR=scratch,
                           KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout")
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
    """RMS drain currents per um of the drivers, from a sizing's [layout] table; the generator sizes the driver
    strips and bars for them."""
    table = _layout_table(path)
    return tuple(spaces.design_current(table, key, path, AreaError)[0] for key in ("nmos_ma_per_um", "pmos_ma_per_um"))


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
    """Least-squares width and height lines over the layouts of the given sizings, all of one leg style."""
    paths = [Path(path) for path in sizing_paths]
    if not paths:
        raise AreaError("no sizings to fit the area formula on")
    try:
        designs = [sizing.load(path) for path in paths]
    except sizing.SizingError as error:
        raise AreaError(f"a sizing of the area fit can't be read: {error}") from None
    styles = sorted({design.style for design in designs})
    if len(styles) != 1:
        raise AreaError(f"the fitted sizings must share one leg style, but they hold {' and '.join(styles)}")
    style = styles[0]
    currents = {_layout_currents(path) for path in paths}
    if len(currents) != 1:
        raise AreaError("the fitted sizings must share the driver currents of their [layout] tables")
    nmos_ma, pmos_ma = currents.pop()
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)

    found = []
    for path, design in zip(paths, designs):
        width, height = draw(path, work_dir / f"{path.stem}.gds")
        print(f"drew {path.name} ({style} leg): {width:.2f} x {height:.2f} um")
        found.append((path, terms(design, nmos_ma, pmos_ma), width, height))

    calibration = {"style": style, "nmos_ma_per_um": nmos_ma, "pmos_ma_per_um": pmos_ma}
    width_names, height_names = TERMS[style]
    for key, names, index in (("width", width_names, 2), ("height", height_names, 3)):
        if len(found) <= len(names) + 1:
            raise AreaError(f"{len(found)} {style} layouts can't fit the {len(names) + 1} {key} coefficients "
                            "with a residual")
        matrix = [[1.0] + [entry[1][name] for name in names] for entry in found]
        measured = [entry[index] for entry in found]
        calibration[key] = least_squares(matrix, measured)
    calibration["fitted"] = []
    for (path, _, width, height), design in zip(found, designs):
        calibration["fitted"].append((_shown(path), width * height, estimate_um2(design, calibration)))
    return calibration


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def _table_lines(style, calibration, run):
    def number(value):
        return repr(round(value, 6))

    width_names, height_names = TERMS[style]
    lines = [
        "[area]" if style == "single" else f"[area.{style}]",
        f"width = [{', '.join(number(value) for value in calibration['width'])}]",
        f"width_terms = [{', '.join(repr(term) for term in width_names)}]".replace("'", '"'),
        f"height = [{', '.join(number(value) for value in calibration['height'])}]",
        f"height_terms = [{', '.join(repr(term) for term in height_names)}]".replace("'", '"'),
        f"nmos_ma_per_um = {number(calibration['nmos_ma_per_um'])}",
        f"pmos_ma_per_um = {number(calibration['pmos_ma_per_um'])}",
        f"run = \"{run}\"",
        "fitted = [",
    ]
    for shown, drawn, estimated in calibration["fitted"]:
        lines.append(f"    {{sizing = \"{shown}\", drawn_um2 = {drawn:.0f}, estimated_um2 = {estimated:.0f}}},")
    lines.append("]")
    return lines


def write(path, calibrations, run):
    """Write the [area] and [area.cascode] tables of path from the fit of each leg style, keeping its
    capacitance tables."""
    missing = [style for style in TERMS if style not in calibrations]
    if missing:
        raise AreaError(f"the area tables of every leg style are written together, and the {', '.join(missing)} "
                        "leg has no fit")
    lines = [
        "# Bounding box of the layout as width x height, each a least-squares line over terms that follow the",
        "# generator's floorplan (rimdrive.area.terms): width over the wider leg column and the supply strap,",
        "# height over the driver rows, the stage count and the drive current. fitted lists each sizing's drawn",
        "# and estimated area in um2.",
        *_table_lines("single", calibrations["single"], calibrations["single"].get("run", run)),
        "",
        "# The cascode leg's own fit, on cascode layouts only. Its leg column is the widest of the switch and",
        "# cascode columns, the NMOS column in its isolation ring, the decoupling row and the drivers, and",
        "# stack_um adds both halves' cascode stacks, from the bias and tie currents of the sizing's [layout].",
        "# The hand cut of design/hbridge_cascode.toml is kept out of the fit, to check it.",
        *_table_lines("cascode", calibrations["cascode"], calibrations["cascode"].get("run", run)),
    ]
    parasitics.rewrite_tables(path, "area", "\n".join(lines))


def load(path=CALIBRATION, style="single"):
    """The area calibration of one leg style from a parasitics file: [area], or [area.cascode]."""
    path = Path(path)
    if style not in TERMS:
        raise AreaError(f"no area terms for the leg style {style!r} (rimdrive knows {', '.join(TERMS)})")
    data = sizing.read_toml(path, "calibration file", AreaError)
    table = data.get("area")
    # a file whose [area] was lost still holds an area table if [area.cascode] remains
    if not isinstance(table, dict) or (style == "single" and not set(table) - set(TERMS)):
        raise AreaError(f"{path}: no [area] table")
    where = "area"
    if style != "single":
        where = f"area.{style}"
        table = table.get(style)
        if not isinstance(table, dict):
            raise AreaError(f"{path}: no [{where}] table, so the area of a {style} sizing can't be estimated "
                            "(no other leg style's formula stands in for it)")
    calibration = {"style": style}
    width_names, height_names = TERMS[style]
    for key, count in (("width", len(width_names) + 1), ("height", len(height_names) + 1)):
        values = table.get(key)
        if (not isinstance(values, list) or len(values) != count
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                           for value in values)):
            raise AreaError(f"{path}: {where}.{key} must be a list of {count} numbers, got {values!r}")
        calibration[key] = [float(value) for value in values]
    for key, names in (("width_terms", width_names), ("height_terms", height_names)):
        if table.get(key) != list(names):
            raise AreaError(f"{path}: {where}.{key} must be {list(names)}, got {table.get(key)!r}")
    for key in ("nmos_ma_per_um", "pmos_ma_per_um"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise AreaError(f"{path}: {where}.{key} must be a positive number, got {value!r}")
        calibration[key] = float(value)
    if not isinstance(table.get("run"), str) or not table["run"].strip():
        raise AreaError(f"{path}: {where} has no run")
    calibration["run"] = table["run"]
    calibration["fitted"] = table.get("fitted", [])
    return calibration


def fit_set(style="single"):
    """The sizings a leg style's formula is fitted on: for the single leg the hand sizing and its variants of
    tests/cases/area/, for the cascode its variants alone, which keeps design/hbridge_cascode.toml out to check
    the fit."""
    if style not in FIT_PATTERNS:
        raise AreaError(f"no area fit set for the leg style {style!r} (rimdrive knows {', '.join(FIT_PATTERNS)})")
    variants = sorted(VARIANTS.glob(FIT_PATTERNS[style]))
    return [ROOT / "design" / "hbridge.toml", *variants] if style == "single" else variants


def rescale_variants(folder=VARIANTS, bases=None):
    """Write the [layout] table of every sizing of folder again: the design currents of its leg style's design
    file, scaled to its widths as a study trial scales them. Returns the files written."""
    bases = bases or {"single": ROOT / "design" / "hbridge.toml", "cascode": ROOT / "design" / "hbridge_cascode.toml"}
    written = []
    for path in sorted(Path(folder).glob("*.toml")):
        design = sizing.load(path)
        base = sizing.load(bases[design.style])
        base_text = base.path.read_text()
        table = sizing.read_toml(base.path, "sizing file", AreaError).get("layout")
        found = [(header, body) for name, header, body in spaces.sections(base_text) if name == "layout"]
        if not found:
            raise AreaError(f"{base.path}: no [layout] table to scale to {path.name}")
        header, body = found[0]
        lines = header + [f"# This [layout] table is written by rimdrive variants from {_shown(base.path)}"]
        lines += spaces.scaled_layout(body, table, base, spaces.sizing_widths(design))
        parts = ["\n".join(lines) if name == "layout" else "\n".join(own_header + own_body)
                 for name, own_header, own_body in spaces.sections(path.read_text())]
        path.write_text("\n\n".join(part for part in parts if part.strip()) + "\n")
        written.append(path)
    return written


def refit(out=CALIBRATION, work_dir=ROOT / "build" / "area", run="rimdrive.area.refit", styles=tuple(TERMS)):
    """Draw the fit set of each named leg style again, fit its formula and write the area tables of out; every
    other style keeps the table it has, with its own run."""
    unknown = [style for style in styles if style not in TERMS]
    if unknown or not styles:
        raise AreaError(f"no area fit for the leg style {', '.join(map(repr, unknown)) or 'of an empty list'} "
                        f"(rimdrive knows {', '.join(TERMS)})")
    calibrations = {style: fit(fit_set(style), Path(work_dir) / style) for style in styles}
    kept = {style: load(out, style) for style in TERMS if style not in styles}
    for calibration in kept.values():
        calibration["fitted"] = [(entry["sizing"], entry["drawn_um2"], entry["estimated_um2"])
                                 for entry in calibration["fitted"]]
    write(out, calibrations | kept, run)
    return calibrations
