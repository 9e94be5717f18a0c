# hbridge layout generator

import math
import os
import sys
import time
import tomllib

import pya


def fail(message):
    # KLayout ends a script that calls sys.exit with a text with exit code 0 and drops the text, so print it first
    print(f"hbridge: {message}", file=sys.stderr)
    sys.exit(1)


# Load the strap limits from beside this script. KLayout puts no script folder on sys.path, but it sets __file__.
here = globals().get("__file__")
if not here:
    fail("cannot tell which folder the generator was run from, so its straps.py cannot be found")
folder = os.path.dirname(os.path.abspath(here))
sys.path.insert(0, folder)
try:
    from straps import (CUT_LIMITS, DROP_SHARE, GATE_FF_PER_UM, RC_BUDGET_PS, WIRE_LIMITS, cut_drop_mv, drop_mv,
                        hot_sheet, rc_ps, stack_capacity, stack_ma, stack_ma_each, widest_search, wire_ma)
except ModuleNotFoundError as error:
    if error.name != "straps":
        raise
    fail(f"no straps.py in {folder}, which holds the strap current limits")

started = time.time()
design_path = globals().get("design", "design/hbridge.toml")
out_path = globals().get("out", "build/gds/hbridge.gds")

# design currents of the [layout] table, each {rms = ..., peak = ...} in mA (the driver entries per um)
CURRENTS = ("load_ma", "vdd_switch_ma", "vss_switch_ma", "output_ma", "vddd_ma", "vss_ma", "pmos_switch_device_ma",
            "nmos_switch_device_ma", "gate_p_ma", "gate_n_ma", "pmos_ma_per_um", "nmos_ma_per_um", "well_ma",
            "substrate_ma")
CASCODE_CURRENTS = ("cascode_well_ma", "isolated_well_ma", "vbp_ma", "vbn_ma", "decap_p_ma", "decap_n_ma")

# keys the generator reads, by table
NEEDED = {"switch": ("wn_um", "wp_um"), "chains": ("first_wn_um",), "chains.pull_up": ("ratios",),
          "chains.pull_down": ("ratios",), "device": ("finger_max_um", "length_um"),
          "layout": ("run",) + CURRENTS}

# keys a cascode leg adds
CASCODE_NEEDED = {"cascode": ("wn_um", "wp_um", "decap_wp_um", "decap_wn_um", "decap_l_um"),
                  "layout": CASCODE_CURRENTS}

# specification whose typical corner sets the supply for the drop budget
LIMITS = "signoff/hbridge.limits.toml"



def read_sizing(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        fail(f"no such sizing file {path}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{path} is not a readable TOML file ({error})")
    for table_name, keys in NEEDED.items():
        table = data
        for part in table_name.split("."):
            table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            fail(f"{path} lacks the table [{table_name}]")
        missing = [key for key in keys if key not in table]
        if missing:
            fail(f"{path} lacks {', '.join(missing)} in [{table_name}]")
    return data


class Current:
    """RMS and peak of a net's current in mA; the RMS sizes a strap against section 2.15, the peak its drop."""

    def __init__(self, rms, peak):
        self.rms, self.peak = rms, peak

    def __mul__(self, factor):
        return Current(self.rms * factor, self.peak * factor)

    __rmul__ = __mul__


def read_current(key, entry):
    shape = f"{design_path}: [layout] {key} must be {{rms = ..., peak = ...}} in mA"
    if not isinstance(entry, dict) or set(entry) != {"rms", "peak"}:
        fail(f"{shape}, not {entry!r}")
    for part in ("rms", "peak"):
        value = entry[part]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            fail(f"{shape}, and its {part} must be a positive number, not {value!r}")
    if entry["rms"] > entry["peak"]:
        fail(f"{shape}, and its RMS {entry['rms']:g} can't be above its peak {entry['peak']:g}")
    return Current(float(entry["rms"]), float(entry["peak"]))


def typical_vdd():
    path = os.path.join(folder, "..", LIMITS)
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"can't read the supply of the typical corner from {LIMITS} ({error})")
    for entry in corners:
        if entry.get("name") == "tt" and isinstance(entry.get("vdd"), (int, float)):
            return float(entry["vdd"])
    fail(f"{LIMITS} has no typical corner tt with a vdd")


sizing = read_sizing(design_path)
style = sizing.get("leg", {}).get("style", "single")
if style not in ("single", "cascode"):
    fail(f"{design_path} names the leg style {style!r}, which the generator does not draw")
if style == "cascode":
    for table_name, keys in CASCODE_NEEDED.items():
        missing = [key for key in keys if key not in sizing.get(table_name, {})]
        if missing:
            fail(f"{design_path} lacks {', '.join(missing)} in [{table_name}], which a cascode leg needs")
currents = {key: read_current(key, sizing["layout"][key])
            for key in CURRENTS + (CASCODE_CURRENTS if style == "cascode" else ())}
DROP_BUDGET_MV = DROP_SHARE * typical_vdd() * 1000

# GDS layers of SG13G2
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, space, space in large arrays and the row count above which it applies, in nm
CUT_RULES = {"Cont": (160, 180, 200, 4), "Via1": (190, 220, 290, 3), "Via2": (190, 220, 290, 3),
             "Via3": (190, 220, 290, 3), "Via4": (190, 220, 290, 3), "TopVia1": (420, 420, 420, 99)}

GRID = 5
TM1_SPACE = 1640
TV1_IN_M5 = 100
TV1_IN_TM1 = 420
SWITCH_PITCH = 510
TAP_HEIGHT = 1000
BOUNDARY = 2500
SUPPLY_MIN = 800

# Least VDDD and VSS strap width: the switch tap strips' via stacks under them must hold a TopVia1
STRAP_MIN = 2850
# Drawing passes while the straps are widened for their drop
DRAW_PASSES = 8

# Latch-up (LU.a, LU.b) allows 20 um from any diffusion to its tie. Every finger is kept within 18 um of a
# tie along its row, which leaves room for the finger ends that reach past the tie. An ntap1 draws nBuLay 0.24 um past
# its Activ, and NBL.f wants 0.5 um from there to P+ Activ, hence the clearance of an inner tie.
TIE_REACH = 18000
TIE_CLEAR = 750

# Switch tap strip metal, from the switch's edge and from the other half's strip
STRIP_SPACE = 300
HALF_SPACE = 600

# Metal1 wider than 10 um needs 0.6 um to a neighbour along more than 10 um (M1.f). The deck's message
# says 5 um because it prints half the width it checks.
M1_WIDE = 10000
M1_WIDE_SPACE = 600
M1_SPACE = 220

# Metal2 to Metal5 space (Mn.b)
METAL_SPACE = 210

# Metal wider than 30 um in both directions needs slits (Slt.c). Wide plates and buses are drawn as bands
# under 28 um, split by rows of 20 um slots between 8 um bridges.
SLOT_FREE = 28000
SLOT_LENGTH = 20000
SLOT_BRIDGE = 8000
SLOT_GAP = 1000

# Cascode style
# n-wells of different nets keep 1.8 um (NW.b1), but the nBuLay that each ntap1 draws 0.24 um past its Activ,
# 0.07 um inside its well, must keep 3.2 um from the other's (NBL.c)
NW_APART = 3200 - 2 * 70
ISO_INNER = 1000        # isolated p-well: Activ and poly inside the ring to its inner edge (nmosi.c)
ISO_RING = 1620         # n-well ring width, room for a 1 um ntap1 (NBL.a) with its well (NW.e)
ISO_OUTER = 1000        # ring and nBuLay to the switch's substrate tap and to unrelated Activ (NBL.e, NBL.f)
BIAS_APART = 250        # gate bar metal to the bias bus edge and to finger ends


def slot_rows(y0, y1):
    """Centres of the slot rows that keep every band of a box under SLOT_FREE."""
    height = y1 - y0
    count = math.ceil(height / SLOT_FREE)
    return [ceil_grid(y0 + height * index // count) for index in range(1, count)]


def nm(value):
    return GRID * round(value * 1000 / GRID)


def ceil_grid(value_nm, step=GRID):
    return step * math.ceil(value_nm / step - 1e-9)


def cut_inset(cut):
    return TV1_IN_M5 if cut == "TopVia1" else 50


def metal1_space(width):
    return M1_WIDE_SPACE if width >= M1_WIDE else M1_SPACE


def layer_names(layers):
    order = METALS if layers[0] in METALS else CUTS
    first = order.index(layers[0]) if layers[0] in order else None
    running = first is not None and list(layers) == order[first:first + len(layers)]
    return f"{layers[0]} to {layers[-1]}" if running and len(layers) > 2 else ", ".join(layers)


def stripe_widths(upper):
    return {"Metal1": 210, "Metal2": upper, "Metal3": upper, "Metal4": upper}


def limited_by(layers):
    return f"{layer_names(layers)} limit{'' if len(layers) > 1 else 's'}"


def array(cut, x0, y0, x1, y1):
    """Cut positions (lower left corners) that fill a region, spread wider in x when the array is large."""
    size, space, wide, limit = CUT_RULES[cut]

    def fit(length, gap):
        count = (length + gap) // (size + gap) if length >= size else 0
        return count, GRID * ((length - (count * (size + gap) - gap)) // (2 * GRID))

    columns, x_offset = fit(x1 - x0, space)
    rows, y_offset = fit(y1 - y0, space)
    x_pitch = size + space
    if columns > limit and rows > limit:
        columns, x_offset = fit(x1 - x0, wide)
        x_pitch = size + wide
    return [(x0 + x_offset + column * x_pitch, y0 + y_offset + row * (size + space))
            for column in range(columns) for row in range(rows)]


# Derive the devices exactly as rimdrive.sizing does
device_table = sizing["device"]
finger_max = device_table["finger_max_um"]
length_um = device_table["length_um"]


def fingers(width):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    finger = max(0.15, round(width / count / 0.01) * 0.01)
    return count, round(finger, 4)


class Device:
    def __init__(self, name, kind, width, ma_per_um=None, length=None):
        self.name, self.kind = name, kind
        self.count, self.finger_um = fingers(width)
        self.width_um = round(self.finger_um * self.count, 4)
        self.finger = nm(self.finger_um)
        self.current = ma_per_um * self.width_um if ma_per_um else Current(0.0, 0.0)
        self.length_um = length or length_um

    def cell(self):
        return pcell(self.kind, w=f"{self.width_um:g}u", l=f"{self.length_um:g}u", ng=f"{self.count}")


def chain_widths(ratios, load):
    """(wn, wp) of every stage, input first, tapered onto the switch width given in the file."""
    first = sizing["chains"]["first_wn_um"] * (1 + ratios[0])
    taper = (load / first) ** (1 / len(ratios))
    return [(first * taper**stage / (1 + ratio), first * taper**stage * ratio / (1 + ratio))
            for stage, ratio in enumerate(ratios)]


switch_n = Device("MN_SW", "nmos", sizing["switch"]["wn_um"])
switch_p = Device("MP_SW", "pmos", sizing["switch"]["wp_um"])

# Draw the cascodes like the switches, and half of each bias decoupling device in each leg, because leg B
# is a mirror of leg A
cascodes, decaps = {}, {}
if style == "cascode":
    table = sizing["cascode"]
    cascodes = {"pmos": Device("MP_CS", "pmos", table["wp_um"]), "nmos": Device("MN_CS", "nmos", table["wn_um"])}
    for kind, key, name in (("pmos", "decap_wp_um", "MP_DCP"), ("nmos", "decap_wn_um", "MN_DCN")):
        decaps[kind] = Device(name, kind, table[key] / 2, length=table["decap_l_um"])
chains = {}
for name, tag, load in (("pull_up", "PU", sizing["switch"]["wp_um"]), ("pull_down", "PD", sizing["switch"]["wn_um"])):
    chains[name] = [(Device(f"MN_{tag}{stage}", "nmos", wn, currents["nmos_ma_per_um"]),
                     Device(f"MP_{tag}{stage}", "pmos", wp, currents["pmos_ma_per_um"]))
                    for stage, (wn, wp) in enumerate(chain_widths(sizing["chains"][name]["ratios"], load), start=1)]

# Size the straps from the design currents: each row holds its RMS current against its section 2.15 limit,
# and, where it lies on a budgeted path, its peak current's drop (mV) or RC (ps) against the budget
report = []


def check(what, current, capacity, detail, drop=None, budget=None, unit="mV"):
    report.append((what, current, capacity, detail, drop, budget, unit))


def tm1_width(current):
    # round up from the exact width, so that a width that falls just past a 5 nm step still carries the current
    return ceil_grid(current / WIRE_LIMITS["TopMetal1"][0] * 1000, 50)


def bounded(what, fits, start, step):
    try:
        return widest_search(what, fits, start, step)
    except ValueError as error:
        fail(str(error))


gate_layers = ["Metal2", "Metal3", "Metal4", "Metal5"]


# A driver strip's TopVia1 column spans its finger less this much, so a finger shorter than STRIP_FINGER_MIN
# holds no TopVia1 at any strip width
STRIP_TV1_SHORTER = 520
STRIP_FINGER_MIN = STRIP_TV1_SHORTER + CUT_RULES["TopVia1"][0]


def strip_width(finger, current, name):
    """Narrowest driver strip whose metals and via columns carry the strip's RMS current."""
    def fits(width):
        metals = stack_ma(width, METALS[:5])
        vias = len(array("Via1", 0, 0, width - 100, finger - 100)) * CUT_LIMITS["Via1"]
        tops = len(array("TopVia1", 0, 0, width - 200, finger - STRIP_TV1_SHORTER)) * CUT_LIMITS["TopVia1"]
        return min(metals, vias, tops) >= current

    return bounded(f"the strip of {name} for {current:.2f} mA", fits, 670, 10)


def tap_width(current, stack_length, what):
    """Narrowest switch tap strip whose Metal1 to Metal4 and cuts up to the supply strap carry the tie current."""
    if stack_length - 2 * TV1_IN_M5 < CUT_RULES["TopVia1"][0]:
        fail(f"{what}: its via stack under the supply strap is {stack_length / 1000:.2f} um long, too short for "
             f"one TopVia1")

    def fits(width):
        metals = stack_ma(width, METALS[:4])
        cuts = [len(array(cut, 0, 0, stack_length - 2 * cut_inset(cut), width - 2 * cut_inset(cut))) * CUT_LIMITS[cut]
                for cut in CUTS]
        return min(metals, *cuts) >= current

    return bounded(f"{what} for {current:.2f} mA", fits, TIE_CLEAR + TAP_HEIGHT - STRIP_SPACE, 10)


# Drivers are drawn one finger per PCell, with a strip between fingers as wide as its current needs. A
# driver finger at saturation carries up to 7 mA, which the 0.51 um pitch of a multi-finger PCell cannot.
for chain in chains.values():
    for stage in chain:
        for device in stage:
            share = device.current.rms / device.count * (2 if device.count > 1 else 1)
            if device.finger < STRIP_FINGER_MIN:
                fail(f"{device.name}: a driver finger of {device.finger / 1000:.3f} um is too short for the TopVia1 "
                     f"of its strip, which needs {STRIP_FINGER_MIN / 1000:.2f} um")
            device.strip = strip_width(device.finger, share, device.name)
            device.pitch = device.strip + 350

            # Split long rows into runs with a tie between them. Runs hold an even number of fingers, so
            # every inner tie sits in a supply strip.
            clear = max(TIE_CLEAR, BOUNDARY - 250 - TAP_HEIGHT)
            run = (TIE_REACH - clear - 810) // device.pitch + 1
            device.run = max(2, run - run % 2)
            device.slot = max(0, 810 + 2 * TIE_CLEAR + TAP_HEIGHT - device.pitch)


# Lay out in nm
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}
drawn = []


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {name: value for name, value in params.items()})
    return pcells[key]


def draw(strap_width):
    """Draw the block with VDDD and VSS straps of the given width; returns the width their drops need."""
    global top, leg_width, spine_width, switch_x, switch_left, cascode_x, cascode_span
    global switch_span, plate_x, plate_length, plate_widths, tie_stacks, tie_widths, reach, cascode_plans
    report.clear()

    # Remove the last pass's own cells; the PCells stay, since the devices do not move with the straps
    for cell in reversed(drawn):
        layout.delete_cell(cell.cell_index())
    drawn.clear()

    def metal1_of(cell):
        """Metal1 extent of a PCell, which for a tap depends on how its contacts fill it."""
        return cell.bbox_per_layer(layer_index["Metal1"])


    def contacts_per_column(cell, columns):
        return cell.shapes(layer_index["Cont"]).size() // columns


    class Sheet:
        def __init__(self, name):
            self.cell = layout.create_cell(name)
            drawn.append(self.cell)

        def box(self, layer, x0, y0, x1, y1):
            x0, x1 = sorted((x0, x1))
            y0, y1 = sorted((y0, y1))
            self.cell.shapes(layer_index[layer]).insert(pya.Box(x0, y0, x1, y1))

        def cuts(self, cut, x0, y0, x1, y1):
            size = CUT_RULES[cut][0]
            found = array(cut, x0, y0, x1, y1)
            for x, y in found:
                self.box(cut, x, y, x + size, y + size)
            return len(found)

        def stack(self, x0, y0, x1, y1, bottom, top):
            """Metals bottom to top over one rectangle, joined by via arrays; returns the cut count of each level."""
            first, last = METALS.index(bottom), METALS.index(top)
            for layer in METALS[first:last + 1]:
                self.box(layer, x0, y0, x1, y1)
            counts = {}
            for level in range(first, last):
                inset = cut_inset(CUTS[level])
                counts[CUTS[level]] = self.cuts(CUTS[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset)
            return counts

        def place(self, cell, x, y):
            self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

        def slotted(self, layers, x0, y0, x1, y1, cuts=(), rows=None):
            """Layers over a box that may be wider than the slit rule allows, split into bands by rows of slots
            with bridges; cut arrays fill each band. Returns the bands' total height and the bands."""
            gap = TM1_SPACE if "TopMetal1" in layers else SLOT_GAP
            if rows is None:
                rows = slot_rows(y0, y1) if x1 - x0 > SLOT_FREE else []
            rows = [row for row in rows if y0 + gap < row < y1 - gap]
            edges = [y0] + [edge for row in rows for edge in (row - gap // 2, row + gap // 2)] + [y1]
            bands = list(zip(edges[0::2], edges[1::2]))
            bridges = list(range(x0, x1 - SLOT_BRIDGE, SLOT_LENGTH + SLOT_BRIDGE)) + [x1 - SLOT_BRIDGE]
            for layer in layers:
                for low, high in bands:
                    self.box(layer, x0, low, x1, high)
                for row in rows:
                    for left in bridges:
                        self.box(layer, left, row - gap // 2, left + SLOT_BRIDGE, row + gap // 2)
            for cut in cuts:
                inset = cut_inset(cut)
                for low, high in bands:
                    self.cuts(cut, x0 + inset, low + inset, x1 - inset, high - inset)
            return sum(high - low for low, high in bands), bands


    # Floorplan in x, leg A with its outer edge at 0 and the VSS spine beyond its inner edge
    switch_span = {device: 300 + SWITCH_PITCH * device.count for device in (switch_p, switch_n)}


    def device_span(device):
        inner = (device.count - 1) // device.run
        return (device.count - 1) * device.pitch + inner * device.slot + 350 + 2 * device.strip


    def column_widths(chain):
        return (max(device_span(p) for _, p in chain), max(device_span(n) for n, _ in chain))


    switch_x = strap_width + TM1_SPACE + 500
    cascode_span = {kind: 300 + SWITCH_PITCH * device.count for kind, device in cascodes.items()}
    leg_width = switch_x + max(switch_span[switch_p], cascode_span.get("pmos", 0)) + 500 + TM1_SPACE
    if style == "cascode":
        ring = ISO_INNER + ISO_RING
        decap_width = max(device.cell().bbox().width() for device in decaps.values())
        leg_width = max(leg_width, decap_width + 2000,
                        switch_x + 2 * ring + max(switch_span[switch_n], cascode_span["nmos"]) + 500 + TM1_SPACE)
    for chain in chains.values():
        p_width, n_width = column_widths(chain)
        leg_width = max(leg_width, strap_width + 1000 + p_width + 2 * BOUNDARY + n_width + 500)
    leg_width = ceil_grid(leg_width, 50)

    # Left edges of the switch rows, NMOS rows flush with the leg's inner edge, clear of the isolation ring
    nmos_right = leg_width - TM1_SPACE - 500
    if style == "cascode":
        nmos_right = min(nmos_right, leg_width - 500 - ISO_INNER - ISO_RING)
    switch_left = {"pmos": switch_x, "nmos": nmos_right - switch_span[switch_n]}
    cascode_x = {"pmos": switch_x, "nmos": nmos_right - cascode_span.get("nmos", 0)}
    spine_width = strap_width
    plate_x = (strap_width + TM1_SPACE, leg_width - TM1_SPACE)
    input_route = (300, 800)

    # Size the switch tap strips and the gap between the halves that holds them
    tie_stacks = {"pmos": (1500, strap_width - 500), "nmos": (leg_width + 500, leg_width + spine_width // 2 - 300)}
    tie_currents = {"pmos": currents["well_ma"], "nmos": currents["substrate_ma"]}
    tie_widths = {kind: tap_width(tie_currents[kind].rms, tie_stacks[kind][1] - tie_stacks[kind][0],
                                  f"the {kind} switch's tap strip")
                  for kind in ("pmos", "nmos")}
    tie_reach = {kind: max(STRIP_SPACE + width, TIE_CLEAR + TAP_HEIGHT + 310) for kind, width in tie_widths.items()}
    # The gap also gives the output plate between the two switches the height its RMS current needs
    splits = sum(ceil_grid(device.finger // 2) for device in (switch_p, switch_n))
    gap = ceil_grid(max(800, tie_reach["pmos"] + tie_reach["nmos"] + HALF_SPACE,
                        tm1_width(currents["output_ma"].rms) - splits + 1640), 2 * GRID)
    reach = {"pmos": gap // 2, "nmos": gap // 2}

    # Give each supply plate the height that carries its RMS current. A path starts where it leaves its pin's
    # labelled shape, and a supply plate is that shape over its switch, so its drop budget is the stripes'.
    plate_length = plate_x[1] - plate_x[0]


    def stripe_drop(device, current):
        """Drop at the peak along the half finger that one stripe of a switch-like row feeds."""
        stripe = current.peak / device.count * 2
        return drop_mv(stripe / 2, device.finger // 2, stripe_widths(200), METALS[:4], True)


    # The plate also covers its switch's supply half with the TopMetal1 enclosure of that half's TopVia1
    plate_widths = {kind: max(tm1_width(currents[key].rms), device.finger - ceil_grid(device.finger // 2) - 500)
                    for kind, key, device in (("pmos", "vdd_switch_ma", switch_p), ("nmos", "vss_switch_ma", switch_n))}

    # Cascode rows below each switch, in its half's frame (y = 0 at the switch's edge that faces the centre
    # line): the inner-net tap next to the switch's tap, the cascode, its gate bar, the bias bus, the
    # decoupling's gate bar, the decoupling and its tap strip, then the centre line


    def bar_rows(bar_length, current, what):
        """Contact rows a gate bar needs for its RMS current."""
        return bounded(f"the gate bar of {what} for {current:.2f} mA",
                       lambda rows: len(array("Cont", 0, 0, bar_length - 140, rows * 340 - 180)) * CUT_LIMITS["Cont"]
                       >= current, 1, 1)


    def bar_depth(rows):
        """Extent of a gate bar's poly past the finger ends."""
        return 300 + rows * 340 - 180 + 70


    def bias_height(current, what, load_ff, lead, stretch):
        """Least height of a Metal1 to Metal4 bias bus that carries its RMS current along it and keeps its RC
        inside the bus budget."""
        rms = bounded(f"{what} for {current.rms:.2f} mA", lambda height: stack_ma(height, METALS[:4]) >= current.rms,
                      1000, 50)
        rc = bounded(f"{what} for {RC_BUDGET_PS:g} ps",
                     lambda height: rc_ps(stretch, height, METALS[:4], load_ff, lead) <= RC_BUDGET_PS, 1000, 50)
        return max(rms, rc)


    def bias_span(kind):
        """Lead from the bias pin over the spine to the cascode's near end, and the stretch over its fingers."""
        x0 = cascode_x[kind]
        span = 300 + SWITCH_PITCH * cascodes[kind].count
        return leg_width + spine_width // 2 - (x0 + span), span


    def plan_cascode(kind):
        """Rows of one half's cascode stack, y of each edge in the switch's frame (all negative)."""
        cascode, decap = cascodes[kind], decaps[kind]
        bias_ma = currents["vbp_ma" if kind == "pmos" else "vbn_ma"]
        decap_ma = currents["decap_p_ma" if kind == "pmos" else "decap_n_ma"]
        tie = tie_widths[kind]
        plan = {"bias_ma": bias_ma, "decap_ma": decap_ma}
        switch_tap_bottom = -(TIE_CLEAR + TAP_HEIGHT)
        strip_bottom = -(STRIP_SPACE + tie)
        inner_tap = TIE_CLEAR + TAP_HEIGHT
        if kind == "pmos":
            # the cascode's own n-well keeps NW.b1 from the switch's, and its tap stack keeps the wide-metal
            # space from the switch's tap strip
            top = -max(-switch_tap_bottom + 310 + NW_APART + 310 + inner_tap, -strip_bottom + M1_WIDE_SPACE + inner_tap)
        else:
            top = -max(-switch_tap_bottom + ISO_OUTER + ISO_RING + ISO_INNER + inner_tap,
                       -strip_bottom + M1_WIDE_SPACE + inner_tap)
        plan["cascode_top"] = top = -ceil_grid(-top)
        plan["cascode_bottom"] = bottom = top - cascode.finger
        plan["inner_tap"] = (top + TIE_CLEAR, top + TIE_CLEAR + TAP_HEIGHT)
        plan["cascode_rows"] = bar_rows(SWITCH_PITCH * cascode.count, bias_ma.rms, cascode.name)
        cascode_bar = bottom - bar_depth(plan["cascode_rows"])
        plan["cascode_bar"] = cascode_bar
        if kind == "nmos":
            plan["ring"] = (cascode_bar - ISO_INNER - ISO_RING, top + inner_tap + ISO_INNER + ISO_RING)
            bus_top = plan["ring"][0] - BIAS_APART
        else:
            bus_top = cascode_bar - BIAS_APART
        lead, stretch = bias_span(kind)
        plan["bias_load_ff"] = cascode.width_um * GATE_FF_PER_UM
        plan["bus"] = (bus_top - bias_height(bias_ma, f"the {'VBP' if kind == 'pmos' else 'VBN'} bus",
                                             plan["bias_load_ff"], lead, stretch), bus_top)
        decap_cell = decap.cell()
        poly = decap_cell.bbox_per_layer(layer_index["GatPoly"])
        plan["decap_rows"] = bar_rows(poly.width(), decap_ma.rms, decap.name)
        depth = bar_depth(plan["decap_rows"])
        # the decoupling's gate bar metal reaches into the bus from below
        decap_top = plan["bus"][0] + BIAS_APART - depth
        if kind == "nmos":
            decap_top = min(decap_top, plan["ring"][0] - ISO_OUTER - 310)
        plan["decap_top"] = decap_top = -ceil_grid(-decap_top)
        plan["decap_bottom"] = decap_bottom = decap_top - decap.finger
        plan["decap_tie"] = tap_width(decap_ma.rms, tie_stacks[kind][1] - tie_stacks[kind][0],
                                      f"{decap.name}'s tap strip")
        plan["decap_strip"] = (decap_bottom - STRIP_SPACE - plan["decap_tie"], decap_bottom - STRIP_SPACE)
        plan["decap_tap"] = (decap_bottom - TIE_CLEAR - TAP_HEIGHT, decap_bottom - TIE_CLEAR)
        lowest = min(plan["decap_strip"][0], plan["decap_tap"][0] - 310)
        plan["reach"] = ceil_grid(-lowest + HALF_SPACE // 2 + 500, 2 * GRID)
        return plan


    cascode_plans = {}
    if style == "cascode":
        cascode_plans = {kind: plan_cascode(kind) for kind in ("pmos", "nmos")}
        reach = {kind: plan["reach"] for kind, plan in cascode_plans.items()}


    def driver_strips(device, boundary):
        """Gate centres and strips (x0, x1, supply side) of a driver, with its supply strip facing the boundary."""
        def offset(index):
            return index * device.pitch + index // device.run * device.slot

        if device.kind == "pmos":
            last = boundary - BOUNDARY - 405
            gates = [last - offset(device.count - 1 - index) for index in range(device.count)]
        else:
            first = boundary + BOUNDARY + 405
            gates = [first + offset(index) for index in range(device.count)]
        strips = []
        for index in range(device.count + 1):
            if index == 0:
                x0, x1 = gates[0] - 175 - device.strip, gates[0] - 175
            elif index == device.count:
                x0, x1 = gates[-1] + 175, gates[-1] + 175 + device.strip
            else:
                x0, x1 = gates[index - 1] + 175, gates[index] - 175
            supply = (device.count - index) % 2 == 0 if device.kind == "pmos" else index % 2 == 0
            strips.append((x0, x1, supply))
        return gates, strips


    def inner_ties(device):
        """Strips that hold a tie between two runs of fingers, counted from the boundary."""
        parts = range(device.run, device.count, device.run)
        return [device.count - part if device.kind == "pmos" else part for part in parts]


    def runs(device):
        """First and last gate index of every run of fingers, left to right."""
        edges = sorted([0, device.count] + inner_ties(device))
        return list(zip(edges[:-1], [edge - 1 for edge in edges[1:]]))


    def draw_stripes(sheet, device, x0, y0, device_ma):
        """Metal1 to Metal4 over every stripe of a switch-like row, Via4 in the stripe's own half; even stripes
        land in the upper half. Returns the stripe's RMS current, the widths, the full-length layer count and the
        fewest Via4 of any stripe."""
        top = device.finger
        split = ceil_grid(top // 2)
        stripe = device_ma.rms / device.count * 2
        full = 1
        while full < 4 and stack_ma_each(stripe_widths(200), METALS[:full]) < stripe / 2:
            full += 1

        # Widen Metal2 to Metal4 when all four layers at 0.2 um are not enough. Their limit stays fixed up to
        # 0.3 um, but their larger share unloads the narrow Metal1, so the capacity peaks at 0.28 um and falls past it.
        # With no width enough, the strongest is drawn and reported over.
        options = [stripe_widths(upper) for upper in range(200, SWITCH_PITCH - METAL_SPACE + 1, 2 * GRID)]
        enough = [widths for widths in options if stack_ma_each(widths, METALS[:full]) >= stripe / 2]
        widths = enough[0] if enough else max(options, key=lambda widths: stack_ma_each(widths, METALS[:full]))
        fewest_via4 = None
        for index in range(device.count + 1):
            centre = x0 + 150 + SWITCH_PITCH * index
            band = (split + 300, top) if index % 2 == 0 else (0, split - 300)
            for level, layer in enumerate(METALS[:4]):
                span_y = (0, top) if level < full else band
                sheet.box(layer, centre - widths[layer] // 2, y0 + span_y[0], centre + widths[layer] // 2,
                          y0 + span_y[1])
                if level:
                    sheet.cuts(CUTS[level - 1], centre - 95, y0 + span_y[0] + 50, centre + 95, y0 + span_y[1] - 50)
            count = sheet.cuts("Via4", centre - 95, y0 + band[0] + 50, centre + 95, y0 + band[1] - 50)
            fewest_via4 = count if fewest_via4 is None else min(fewest_via4, count)
        return stripe, widths, full, fewest_via4


    def gate_bar(sheet, cell, x0, edge, direction, rows):
        """Poly, contacts and Metal1 over the finger ends at edge, growing in direction (+1 or -1); returns the
        contact count and the Metal1's far edge."""
        poly = cell.bbox_per_layer(layer_index["GatPoly"])
        x_left, x_right = x0 + poly.left, x0 + poly.right
        near, far = edge + direction * 300, edge + direction * (300 + rows * 340 - 180)
        sheet.box("GatPoly", x_left, edge + direction * 150, x_right, far + direction * 70)
        contacts = sheet.cuts("Cont", x_left + 70, min(near, far), x_right - 70, max(near, far))
        metal_far = far + direction * 50
        sheet.box("Metal1", x_left, edge + direction * 250, x_right, metal_far)
        return contacts, metal_far


    def tap_strip(sheet, kind, x_range, strip_y, tie_ma, what):
        """A Metal1 to Metal4 strip over a tap row, taken up to TopMetal1 under the VDDD strap or the VSS spine."""
        stack_x = tie_stacks[kind]
        via_clear = CUT_RULES["Via1"][2] + 50
        if kind == "pmos":
            strip_x, vias_x = (stack_x[0], x_range[1]), (stack_x[1] + via_clear, x_range[1])
        else:
            strip_x, vias_x = (x_range[0], stack_x[1]), (x_range[0], stack_x[0] - via_clear)
        for layer in METALS[:4]:
            sheet.box(layer, strip_x[0], strip_y[0], strip_x[1], strip_y[1])
        for cut in CUTS[:3]:
            sheet.cuts(cut, vias_x[0] + 50, strip_y[0] + 50, vias_x[1] - 50, strip_y[1] - 50)
        tie_cuts = sheet.stack(stack_x[0], strip_y[0], stack_x[1], strip_y[1], "Metal1", "Metal5")
        tie_cuts["TopVia1"] = sheet.cuts("TopVia1", stack_x[0] + TV1_IN_M5, strip_y[0] + TV1_IN_M5,
                                         stack_x[1] - TV1_IN_M5, strip_y[1] - TV1_IN_M5)
        net = "VDDD" if kind == "pmos" else "VSS"
        weakest = min(CUTS, key=lambda cut: tie_cuts[cut] * CUT_LIMITS[cut])
        width = strip_y[1] - strip_y[0]
        strip_ma, strip_limits = stack_capacity(dict.fromkeys(METALS[:4], width), METALS[:4])
        check(f"{what} tap strip ({layer_names(METALS[:4])})", tie_ma, strip_ma,
              f"{width / 1000:.2f} um, tied at the {net} end, {limited_by(strip_limits)}")
        check(f"{what} tap cuts to {net} ({layer_names(CUTS)})", tie_ma, tie_cuts[weakest] * CUT_LIMITS[weakest],
              f"{tie_cuts[weakest]} {weakest} cuts, {cut_drop_mv(tie_ma.peak, tie_cuts[weakest], weakest):.1f} mV")


    def draw_cascode(sheet, kind, x0, reach_down):
        """The cascode stack of one half below its switch: inner-net tap, well or isolated p-well, cascode,
        gate bar, bias bus, decoupling and its tap strip, the output plate and the inner net's labels."""
        plan = cascode_plans[kind]
        cascode, decap = cascodes[kind], decaps[kind]
        span = 300 + SWITCH_PITCH * cascode.count
        top, bottom = plan["cascode_top"], plan["cascode_bottom"]
        split = ceil_grid(cascode.finger // 2)
        inner = "PSX" if kind == "pmos" else "NSX"
        device_ma = currents[f"{kind}_switch_device_ma"]

        # Place the cascode; its even stripes go to the inner net, its odd ones to the output
        cascode_cell = cascode.cell()
        sheet.place(cascode_cell, x0, bottom)
        stripe, widths, full, fewest_via4 = draw_stripes(sheet, cascode, x0, bottom, device_ma)
        stripe_ma, stripe_limits = stack_capacity(widths, METALS[:full])
        per_stripe = device_ma * (2 / cascode.count)
        check(f"{cascode.name} stripe half ({layer_names(METALS[:full])})", per_stripe * 0.5, stripe_ma,
              f"{cascode.count + 1} stripes, {widths['Metal2'] / 1000:.2f} um, {limited_by(stripe_limits)}")
        stripe_contacts = contacts_per_column(cascode_cell, cascode.count + 1)
        check(f"{cascode.name} contacts per stripe", per_stripe, stripe_contacts * CUT_LIMITS["Cont"],
              f"{stripe_contacts} cuts")
        check(f"{cascode.name} Via4 per stripe", per_stripe, fewest_via4 * CUT_LIMITS["Via4"],
              f"{fewest_via4} cuts, {cut_drop_mv(per_stripe.peak / 2, fewest_via4, 'Via4'):.1f} mV")

        # Join the output halves on Metal5 and TopMetal1, which runs to the centre line
        sheet.box("Metal5", x0, bottom, x0 + span, bottom + split - 300)
        output_tv1 = sheet.cuts("TopVia1", x0 + 100, bottom + 100, x0 + span - 100, bottom + split - 820 - TV1_IN_TM1)
        check(f"{cascode.name} TopVia1 to the output", device_ma, output_tv1 * CUT_LIMITS["TopVia1"],
              f"{output_tv1} cuts, {cut_drop_mv(device_ma.peak, output_tv1, 'TopVia1'):.1f} mV")

        # Tie the cascode's well to its inner net from a tap next to the switch, stacked up to the inner Metal5
        well_ma = currents["cascode_well_ma" if kind == "pmos" else "isolated_well_ma"]
        inner_tap = pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{span / 1000:g}u", l=f"{TAP_HEIGHT / 1000:g}u")
        sheet.place(inner_tap, x0, plan["inner_tap"][0])
        tap_metal = metal1_of(inner_tap)
        stack_y = (plan["inner_tap"][0] + tap_metal.bottom, plan["inner_tap"][0] + tap_metal.top)
        inner_cuts = sheet.stack(x0 + tap_metal.left, stack_y[0], x0 + tap_metal.right, stack_y[1], "Metal1", "Metal5")
        sheet.box("Metal5", x0, stack_y[0], x0 + span, top)
        weakest = min(inner_cuts, key=lambda cut: inner_cuts[cut] * CUT_LIMITS[cut])
        tap_contacts = inner_tap.shapes(layer_index["Cont"]).size()
        check(f"{cascode.name} tap contacts", well_ma, tap_contacts * CUT_LIMITS["Cont"], f"{tap_contacts} cuts")
        check(f"{cascode.name} tap cuts to {inner}", well_ma, inner_cuts[weakest] * CUT_LIMITS[weakest],
              f"{inner_cuts[weakest]} {weakest} cuts")

        # Draw the cascode's own n-well, or its isolated p-well: an n-well ring on VDDD over nBuLay
        if kind == "pmos":
            sheet.box("NWell", x0 - 310, bottom - 310, x0 + span + 310, plan["inner_tap"][1] + 310)
        else:
            ring_low, ring_high = plan["ring"]
            ring_x = (x0 - ISO_INNER - ISO_RING, x0 + span + ISO_INNER + ISO_RING)
            for box in ((ring_x[0], ring_low, ring_x[1], ring_low + ISO_RING),
                        (ring_x[0], ring_high - ISO_RING, ring_x[1], ring_high),
                        (ring_x[0], ring_low, ring_x[0] + ISO_RING, ring_high),
                        (ring_x[1] - ISO_RING, ring_low, ring_x[1], ring_high)):
                sheet.box("NWell", *box)
            sheet.box("nBuLay", ring_x[0], ring_low, ring_x[1], ring_high)
            ring_tap = pcell("ntap1", w=f"{(ISO_RING - 620) / 1000:g}u",
                             l=f"{(ring_high - ring_low - 620) / 1000:g}u")
            sheet.place(ring_tap, ring_x[0] + 310, ring_low + 310)
            ring_metal = metal1_of(ring_tap)
            # take the ring to the VDDD strap on Metal1 and Metal2 at the cascode's height
            link_y = (bottom + 1000, top - 1000)
            stack_x = tie_stacks["pmos"]
            for layer in ("Metal1", "Metal2"):
                sheet.box(layer, stack_x[0], link_y[0], ring_x[0] + 310 + ring_metal.right, link_y[1])
            sheet.cuts("Via1", ring_x[0] + 310 + ring_metal.left + 50, link_y[0] + 50,
                       ring_x[0] + 310 + ring_metal.right - 50, link_y[1] - 50)
            ring_cuts = sheet.stack(stack_x[0], link_y[0], stack_x[1], link_y[1], "Metal1", "Metal5")
            ring_cuts["TopVia1"] = sheet.cuts("TopVia1", stack_x[0] + TV1_IN_M5, link_y[0] + TV1_IN_M5,
                                              stack_x[1] - TV1_IN_M5, link_y[1] - TV1_IN_M5)
            check("isolation ring link to VDDD (Metal1, Metal2)", currents["isolated_well_ma"],
                  stack_ma(link_y[1] - link_y[0], ["Metal1", "Metal2"]), f"{(link_y[1] - link_y[0]) / 1000:.2f} um")

        # Draw the cascode's gate bar and the bias bus it shares with the decoupling
        contacts, _ = gate_bar(sheet, cascode_cell, x0, bottom, -1, plan["cascode_rows"])
        bias = "VBP" if kind == "pmos" else "VBN"
        check(f"{cascode.name} gate contacts ({bias})", plan["bias_ma"], contacts * CUT_LIMITS["Cont"],
              f"{contacts} cuts")
        decap_cell = decap.cell()
        decap_span = decap_cell.bbox().width()
        decap_x = leg_width - 500 - decap_span if kind == "nmos" else min(leg_width - 500 - decap_span, x0)
        bus = plan["bus"]
        bus_x = (min(decap_x, x0), leg_width + spine_width // 2)
        sheet.box("Metal1", x0, bus[0], x0 + span, plan["cascode_bar"] + 70)
        # The bus meets leg B's mirror at the block's centre, so its cut arrays stop short of it
        for layer in METALS[:4]:
            sheet.box(layer, bus_x[0], bus[0], bus_x[1], bus[1])
        for cut in CUTS[:3]:
            sheet.cuts(cut, bus_x[0] + 50, bus[0] + 50, bus_x[1] - 400, bus[1] - 50)
        lead, stretch = bias_span(kind)
        check(f"{bias} bus ({layer_names(METALS[:4])})", plan["bias_ma"], stack_ma(bus[1] - bus[0], METALS[:4]),
              f"{(bus[1] - bus[0]) / 1000:.2f} um, {(lead + stretch) / 1000:.1f} um long",
              rc_ps(stretch, bus[1] - bus[0], METALS[:4], plan["bias_load_ff"], lead), RC_BUDGET_PS, "ps")

        # Place the decoupling with its gate bar in the bus and its stripes run down to its tap strip
        decap_top, decap_bottom = plan["decap_top"], plan["decap_bottom"]
        sheet.place(decap_cell, decap_x, decap_bottom)
        contacts, _ = gate_bar(sheet, decap_cell, decap_x, decap_top, 1, plan["decap_rows"])
        check(f"{decap.name} gate contacts ({bias})", plan["decap_ma"], contacts * CUT_LIMITS["Cont"],
              f"{contacts} cuts")
        strip_y = plan["decap_strip"]
        stripes = [box for box in (shape.bbox() for shape in decap_cell.shapes(layer_index["Metal1"]).each())
                   if box.height() >= decap.finger]
        per_stripe = plan["decap_ma"] * (1 / decap.count)
        widths = {"Metal1": 210, "Metal2": 200, "Metal3": 200, "Metal4": 200}
        for box in stripes:
            centre = decap_x + box.center().x
            for level, layer in enumerate(METALS[:4]):
                width = max(widths[layer], box.width()) if level == 0 else widths[layer]
                sheet.box(layer, centre - width // 2, strip_y[1], centre + width // 2, decap_top)
                if level:
                    sheet.cuts(CUTS[level - 1], centre - 95, decap_bottom + 50, centre + 95, decap_top - 50)
        check(f"{decap.name} stripes ({layer_names(METALS[:4])})", per_stripe, stack_ma_each(widths, METALS[:4]),
              f"{len(stripes)} stripes")
        decap_tap = pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{decap_span / 1000:g}u",
                          l=f"{TAP_HEIGHT / 1000:g}u")
        sheet.place(decap_tap, decap_x, plan["decap_tap"][0])
        tap_strip(sheet, kind, (decap_x, decap_x + decap_span), strip_y, plan["decap_ma"], decap.name)
        if kind == "pmos":
            sheet.box("NWell", decap_x - 310, plan["decap_tap"][0] - 310, decap_x + decap_span + 310, decap_top + 310)

        return {"output": (-reach_down, bottom + split - 820), "inner_m5": bottom + split + 300,
                "upper_middle": (bottom + split + top) // 2,
                "inner_tm1": bottom + split + 820, "bus": bus, "bias": bias}


    def build_half(name, switch, tap, chain, gap):
        """One switch with its gate bus and driver chain, the switch's gate up; y = 0 at the switch's outer edge."""
        sheet = Sheet(name)
        side = "pull-up" if switch.kind == "pmos" else "pull-down"
        leg = "GP" if switch.kind == "pmos" else "GN"
        gate_current = currents["gate_p_ma" if switch.kind == "pmos" else "gate_n_ma"]
        gate_ma = gate_current.rms
        switch_ma = currents["vdd_switch_ma" if switch.kind == "pmos" else "vss_switch_ma"]
        device_ma = currents[f"{switch.kind}_switch_device_ma"]
        x0 = switch_left[switch.kind]
        span = switch_span[switch]
        top = switch.finger
        split = ceil_grid(top // 2)
        facts = {}

        # Size the gate bus for its RMS current and for the RC from the last stage to the far finger. The whole
        # gate load is taken to hang beyond the lead from the driver's middle to the switch's near end.
        p_width, n_width = column_widths(chain)
        boundary = leg_width - 500 - n_width - BOUNDARY
        last_strips = [strip for device in chain[-1] for strip in driver_strips(device, boundary)[1]]
        driver_x = (min(strip[0] for strip in last_strips), max(strip[1] for strip in last_strips))
        driver_middle = (driver_x[0] + driver_x[1]) // 2
        gate_lead = max(0, x0 - driver_middle, driver_middle - (x0 + span))
        gate_load = switch.width_um * GATE_FF_PER_UM
        gate_bus = max(bounded(f"the {leg}X gate bus for {gate_ma:.2f} mA",
                               lambda height: stack_ma(height, gate_layers) >= gate_ma, 50, 50),
                       bounded(f"the {leg}X gate bus for {RC_BUDGET_PS:g} ps",
                               lambda height: rc_ps(span, height, gate_layers, gate_load, gate_lead) <= RC_BUDGET_PS,
                               50, 50))
        gate_bus += SLOT_GAP * len(slot_rows(0, gate_bus + SLOT_GAP))

        # Place the switch
        sheet.place(switch.cell(), x0, 0)

        # Stack metals over every stripe. A stripe carries at most half its current, because each half of the
        # finger feeds its own Metal5 band. Only the layers needed for that run the full finger, the rest land
        # the Via4 in the stripe's own half, which keeps the source to drain coupling low. Stripes at the narrow
        # width have the same fixed limit as wider ones.
        stripe, widths, full, fewest_via4 = draw_stripes(sheet, switch, x0, 0, device_ma)

        # Join the supply half and the lower half on Metal5, then TopMetal1; below a cascode the lower half is the
        # inner net, which runs down to the cascode's upper half
        sheet.box("Metal5", x0, split + 300, x0 + span, top)
        supply_tv1 = sheet.cuts("TopVia1", x0 + 100, split + 820 + TV1_IN_TM1, x0 + span - 100, top - 100)
        if style == "cascode":
            stack = draw_cascode(sheet, switch.kind, cascode_x[switch.kind], reach[switch.kind])
            inner_x = (min(x0, cascode_x[switch.kind]),
                       max(x0 + span, cascode_x[switch.kind] + cascode_span[switch.kind]))
            sheet.box("Metal5", inner_x[0], stack["inner_m5"], inner_x[1], 0)
            sheet.box("Metal5", x0, 0, x0 + span, split - 300)
            tv1_x = (max(x0, cascode_x[switch.kind]) + 100,
                     min(x0 + span, cascode_x[switch.kind] + cascode_span[switch.kind]) - 100)
            lower_tv1 = sheet.cuts("TopVia1", tv1_x[0], stack["inner_tm1"] + TV1_IN_TM1, tv1_x[1],
                                   split - 820 - TV1_IN_TM1)
            sheet.box("TopMetal1", plate_x[0], stack["inner_tm1"], plate_x[1], split - 820)
            lower = "inner net"
            facts["stack"] = stack
        else:
            sheet.box("Metal5", x0, -reach[switch.kind], x0 + span, split - 300)
            lower_tv1 = sheet.cuts("TopVia1", x0 + 100, 100, x0 + span - 100, split - 820 - TV1_IN_TM1)
            sheet.box("TopMetal1", plate_x[0], -reach[switch.kind], plate_x[1], split - 820)
            lower = "output"
        stripe_ma, stripe_limits = stack_capacity(widths, METALS[:full])
        per_stripe = device_ma * (2 / switch.count)
        check(f"{switch.name} stripe half ({layer_names(METALS[:full])})", per_stripe * 0.5, stripe_ma,
              f"{switch.count + 1} stripes, {widths['Metal2'] / 1000:.2f} um, {limited_by(stripe_limits)}",
              drop_mv(per_stripe.peak / 2, split, widths, METALS[:4], True), None)
        stripe_contacts = contacts_per_column(switch.cell(), switch.count + 1)
        check(f"{switch.name} contacts per stripe", per_stripe, stripe_contacts * CUT_LIMITS["Cont"],
              f"{stripe_contacts} cuts")
        check(f"{switch.name} Via4 per stripe", per_stripe, fewest_via4 * CUT_LIMITS["Via4"],
              f"{fewest_via4} cuts, {cut_drop_mv(per_stripe.peak / 2, fewest_via4, 'Via4'):.1f} mV")
        fewest_tv1 = min(supply_tv1, lower_tv1)
        check(f"{switch.name} TopVia1, supply and {lower}", switch_ma, fewest_tv1 * CUT_LIMITS["TopVia1"],
              f"{supply_tv1} and {lower_tv1} cuts, {cut_drop_mv(switch_ma.peak, fewest_tv1, 'TopVia1'):.1f} mV")
        if style == "cascode":
            # The inner net runs from the switch's lower half to the cascode's upper half on Metal5 and TopMetal1
            inner_length = split // 2 - stack["upper_middle"]
            inner_width = tv1_x[1] - tv1_x[0] + 200
            check(f"{'PSX' if switch.kind == 'pmos' else 'NSX'} inner net (Metal5, TopMetal1)", device_ma,
                  stack_capacity(dict.fromkeys(["Metal5", "TopMetal1"], inner_width), ["Metal5", "TopMetal1"])[0],
                  f"{inner_width / 1000:.2f} um wide, {inner_length / 1000:.2f} um",
                  drop_mv(device_ma.peak, inner_length, inner_width, ["Metal5", "TopMetal1"], False), DROP_BUDGET_MV)

        # Draw the gate bar: poly over the finger ends, contacts, Metal1
        bar_x = (x0 + 340, x0 + 470 + SWITCH_PITCH * (switch.count - 1))
        rows = bar_rows(bar_x[1] - bar_x[0], gate_ma, switch.name)
        contact_top = top + 300 + rows * 340 - 180
        # The bus keeps 0.6 um from the stripes, since it can be wider than 10 um (Mn.f)
        bus_bottom = top + 600
        via1_needed = math.ceil(gate_ma / CUT_LIMITS["Via1"])
        bar_top = max(contact_top + 50, bus_bottom + 290)
        bar_top += 410 * bounded(f"the Via1 rows of {switch.name}'s gate bar for {gate_ma:.2f} mA",
                                 lambda more: len(array("Via1", bar_x[0] + 50, bus_bottom + 50, bar_x[1] - 50,
                                                        bar_top + 410 * more - 50)) >= via1_needed, 0, 1)
        sheet.box("GatPoly", bar_x[0], top + 150, bar_x[1], contact_top + 70)
        contacts = sheet.cuts("Cont", bar_x[0] + 70, top + 300, bar_x[1] - 70, contact_top)
        sheet.box("Metal1", bar_x[0], top + 250, bar_x[1], bar_top)
        gate_via1 = sheet.cuts("Via1", bar_x[0] + 50, bus_bottom + 50, bar_x[1] - 50, bar_top - 50)
        check(f"{leg}X gate contacts", gate_ma, contacts * CUT_LIMITS["Cont"], f"{contacts} cuts")

        # Tie the switch's well or substrate with a tap strip along its outer edge, taken to the VDDD strap or
        # the VSS spine. The gate side has the gate bus on Metal2 to Metal5 and the supply plate on TopMetal1,
        # which leave nothing to stack over a strip there.
        if top + TIE_CLEAR > TIE_REACH:
            fail(f"the {side} switch's tap strip is {(top + TIE_CLEAR) / 1000:.2f} um from the far finger "
                 f"ends, more than the {TIE_REACH / 1000:g} um that latch-up allows")
        tie_ma = tie_currents[switch.kind]
        tie_width = tie_widths[switch.kind]
        tap_cell = pcell(tap, w=f"{span / 1000:g}u", l=f"{TAP_HEIGHT / 1000:g}u")
        tap_box = metal1_of(tap_cell)
        sheet.place(tap_cell, x0, -TIE_CLEAR - TAP_HEIGHT)
        if switch.kind == "pmos":
            sheet.box("NWell", x0 - 310, -TIE_CLEAR - TAP_HEIGHT - 310, x0 + span + 310, top + 310)

        # Check the strip at the strap end, where it is tied. With a single tie the whole current can reach that
        # end, and every cut level of the stack is held to the whole current too.
        tap_contacts = tap_cell.shapes(layer_index["Cont"]).size()
        check(f"{switch.name} tap contacts", tie_ma, tap_contacts * CUT_LIMITS["Cont"], f"{tap_contacts} cuts")
        tap_strip(sheet, switch.kind, (x0 + tap_box.left, x0 + tap_box.right), (-STRIP_SPACE - tie_width, -STRIP_SPACE),
                  tie_ma, switch.name)

        # Plan the driver stages outward from the gate bus, last stage first; each stage's input bar sits
        # over its gates
        p_left = min(driver_strips(p, boundary)[1][0][0] for _, p in chain)
        overhang = TV1_IN_TM1 - TV1_IN_M5
        plate_top_needed = split + 820 + plate_widths[switch.kind] + TM1_SPACE + overhang
        bus_top = ceil_grid(max(bus_bottom + gate_bus, plate_top_needed - 240))
        stages = list(reversed(chain))
        plan = []
        base = bus_top + 240
        for position, (n_dev, p_dev) in enumerate(stages):
            ceiling = base + max(n_dev.finger, p_dev.finger, SUPPLY_MIN)
            first = position + 1 == len(stages)
            feeding = (n_dev, p_dev) if first else stages[position + 1]
            feed_current = max((device.current for device in feeding), key=lambda current: current.rms)
            feed = feed_current.rms
            poly_x = (driver_strips(p_dev, boundary)[0][0] - 65, driver_strips(n_dev, boundary)[0][-1] + 65)
            rows = bar_rows(poly_x[1] - poly_x[0], feed, f"{n_dev.name} and {p_dev.name}")
            contact_top = ceiling + 300 + rows * 340 - 180
            layers = METALS[:2] if first else METALS[:5]
            band = bounded(f"the input bar of {n_dev.name} and {p_dev.name} for {feed:.2f} mA",
                           lambda height: stack_ma(height, layers) >= feed,
                           max(contact_top + 50 - ceiling - 250, 500), 10)
            # Give every stage its own TopMetal1, from the outer strap over the PMOS and from the spine over
            # the NMOS, 1.64 um from the next stage. No piece is then over 30 um in both directions (Slt.c).
            piece = (base - overhang, ceiling + (400 if first else overhang))
            plan.append({"base": base, "ceiling": ceiling, "feed": feed_current, "poly_x": poly_x,
                         "contact_top": contact_top,
                         "layers": layers, "band": band, "first": first, "piece": piece,
                         "drains_to": bus_top if position == 0 else plan[-1]["ceiling"] + 250 + plan[-1]["band"]})
            base = max(ceiling + 250 + band + 240, piece[1] + TM1_SPACE + overhang)
        # Let a stage's TopMetal1 run on over the bar above it, up to the next stage's piece, only where its own
        # height can't carry the stage's RMS current or holds more than half the supply path's drop budget,
        # because over the bar it adds capacitance to the chain net
        supply_columns = {"pmos": (strap_width - 10, boundary - 820), "nmos": (boundary + 820, leg_width + 10)}

        def piece_short(piece, stage):
            height = piece[1] - piece[0]
            return any(wire_ma("TopMetal1", height) < device.current.rms
                       or drop_mv(device.current.peak, supply_columns[device.kind][1] - supply_columns[device.kind][0],
                                  height, ["TopMetal1"], True) > DROP_BUDGET_MV / 2 for device in stage)

        for (lower_slot, upper_slot), stage in zip(zip(plan, plan[1:]), stages):
            if piece_short(lower_slot["piece"], stage):
                lower_slot["piece"] = (lower_slot["piece"][0], upper_slot["piece"][0] - TM1_SPACE)
        vss_top = plan[-1]["piece"][1]

        # Draw the stages
        worst_piece = None
        for position, ((n_dev, p_dev), slot) in enumerate(zip(stages, plan)):
            base, ceiling, piece = slot["base"], slot["ceiling"], slot["piece"]
            for device in (p_dev, n_dev):
                gates, strips = driver_strips(device, boundary)
                finger_cell = pcell(device.kind, w=f"{device.finger_um:g}u", l=f"{length_um:g}u", ng="1")
                for gate in gates:
                    sheet.place(finger_cell, gate - 405, base)
                    if base + device.finger < ceiling:
                        sheet.box("GatPoly", gate - 65, base + device.finger, gate + 65, ceiling + 200)
                if device.kind == "pmos":
                    for first, final in runs(device):
                        sheet.box("pSD", gates[first] - 585, base - 300, gates[final] + 585, base + device.finger + 300)

                # Stack Metal1 to Metal5 over every strip; supply strips rise to TopMetal1, the others run
                # down into the output bar below
                column = supply_columns[device.kind]
                sheet.box("TopMetal1", column[0], piece[0], column[1], piece[1])
                capacity = wire_ma("TopMetal1", piece[1] - piece[0])
                if worst_piece is None or capacity / device.current.rms < worst_piece[2] / worst_piece[1].rms:
                    worst_piece = (device.name, device.current, capacity, piece[1] - piece[0])
                facts.setdefault("pieces", []).append((device, piece, column))
                per_finger = device.current.rms / device.count
                column_contacts = contacts_per_column(finger_cell, 2)
                worst = None
                for index, (x_left, x_right, supply) in enumerate(strips):
                    fingers_fed = 1 if index in (0, device.count) else 2
                    if supply:
                        low, high = base, base + max(device.finger, SUPPLY_MIN)
                    else:
                        low, high = slot["drains_to"] - 100, base + device.finger
                    for layer in METALS[:5]:
                        sheet.box(layer, x_left, low, x_right, high)
                    limits = [stack_capacity(dict.fromkeys(METALS[:5], x_right - x_left), METALS[:5]),
                              (fingers_fed * column_contacts * CUT_LIMITS["Cont"], ("Cont",))]
                    for cut in CUTS[:4]:
                        found = sheet.cuts(cut, x_left + 50, base + 50, x_right - 50, high - 50)
                        limits.append((found * CUT_LIMITS[cut], (cut,)))
                    if supply:
                        found = sheet.cuts("TopVia1", max(x_left + TV1_IN_M5, column[0] + TV1_IN_TM1), base + TV1_IN_M5,
                                           min(x_right - TV1_IN_M5, column[1] - TV1_IN_TM1), high - TV1_IN_M5)
                        limits.append((found * CUT_LIMITS["TopVia1"], ("TopVia1",)))
                    strip_ma, weakest = min(limits, key=lambda limit: limit[0])
                    load = fingers_fed * per_finger
                    ratio = (strip_ma / load, load, strip_ma, weakest)
                    worst = ratio if worst is None else min(worst, ratio)
                check(f"{device.name} strip ({device.count} x {device.finger_um:g} um)",
                      device.current * (worst[1] / device.current.rms), worst[2],
                      f"{device.strip / 1000:.2f} um, Metal1 to Metal5 and cuts, {limited_by(worst[3])}")

                # Tie the driver's well or substrate next to its supply strip
                length = max(TAP_HEIGHT, device.finger - 1000)
                tap_base = base + (device.finger - length) // 2 // GRID * GRID
                tap_x = boundary - 250 - TAP_HEIGHT if device.kind == "pmos" else boundary + 550
                tie = pcell("ntap1" if device.kind == "pmos" else "ptap1", w=f"{TAP_HEIGHT / 1000:g}u",
                            l=f"{length / 1000:g}u")
                sheet.place(tie, tap_x, tap_base)
                tie_metal = metal1_of(tie)
                facing = strips[-1] if device.kind == "pmos" else strips[0]
                bridge = (min(facing[0], tap_x + tie_metal.left), max(facing[1], tap_x + tie_metal.right))
                sheet.box("Metal1", bridge[0], tap_base + tie_metal.bottom, bridge[1], tap_base + tie_metal.top)

                # Tie the inner runs from the middle of their shared supply strip
                for index in inner_ties(device):
                    x_left, x_right, _ = strips[index]
                    sheet.place(tie, (x_left + x_right - TAP_HEIGHT) // 2 // GRID * GRID, tap_base)

            # Draw the input bar: poly over the gates, contacts, and the input net's metal
            poly_x, contact_top, band_top = slot["poly_x"], slot["contact_top"], ceiling + 250 + slot["band"]
            sheet.box("GatPoly", poly_x[0], ceiling + 150, poly_x[1], contact_top + 70)
            contacts = sheet.cuts("Cont", poly_x[0] + 70, ceiling + 300, poly_x[1] - 70, contact_top)
            if slot["first"]:
                sheet.box("Metal1", poly_x[0], ceiling + 250, poly_x[1], band_top)
                sheet.box("Metal2", input_route[0], ceiling + 250, poly_x[1], band_top)
                sheet.cuts("Via1", poly_x[0] + 50, ceiling + 300, poly_x[1] - 50, band_top - 50)
                facts["input"] = (ceiling + 250, band_top)
                net = "INX"
            else:
                upper_n, upper_p = stages[position + 1]
                band_x = (min(poly_x[0], driver_strips(upper_p, boundary)[1][0][0]),
                          max(poly_x[1], driver_strips(upper_n, boundary)[1][-1][1]))
                sheet.stack(band_x[0], ceiling + 250, band_x[1], band_top, "Metal1", "Metal5")
                net = f"{'PU' if switch.kind == 'pmos' else 'PD'}X{len(stages) - position - 1}"
            capacity, weakest = min(stack_capacity(dict.fromkeys(slot["layers"], slot["band"]), slot["layers"]),
                                    (contacts * CUT_LIMITS["Cont"], ("Cont",)), key=lambda limit: limit[0])
            check(f"{net} bar ({layer_names(slot['layers'])})", slot["feed"], capacity,
                  f"{slot['band'] / 1000:.2f} um, {contacts} contacts, {limited_by(weakest)}")
        check(f"{worst_piece[0]} supply (TopMetal1)", worst_piece[1], worst_piece[2], f"{worst_piece[3] / 1000:.2f} um")

        # Draw the gate bus from the switch's gate bar to the last stage's drains
        last_base = plan[0]["base"]
        bus_x = (min(x0, driver_x[0]), max(x0 + span, driver_x[1]))
        # The collector's slot rows line up with the bus's, so that every Via1 keeps its Metal2 enclosure
        bus_rows = slot_rows(bus_bottom, bus_top) if bus_x[1] - bus_x[0] > SLOT_FREE else []
        bus_height, _ = sheet.slotted(gate_layers, bus_x[0], bus_bottom, bus_x[1], bus_top, ("Via2", "Via3", "Via4"),
                                      bus_rows)
        collector_space = metal1_space(min(driver_x[1] - driver_x[0], bus_top - bar_top))
        collector = (bar_top + collector_space, bus_top)
        sheet.slotted(["Metal1"], driver_x[0], collector[0], driver_x[1], collector[1], ("Via1",), bus_rows)
        bus_ma, bus_limits = stack_capacity(dict.fromkeys(gate_layers, bus_height), gate_layers)
        check(f"{leg}X gate bus ({layer_names(gate_layers)})", gate_current, bus_ma,
              f"{bus_height / 1000:.2f} um in bands, {(gate_lead + span) / 1000:.1f} um long, {limited_by(bus_limits)}",
              rc_ps(span, bus_height, gate_layers, gate_load, gate_lead), RC_BUDGET_PS, "ps")
        check(f"{leg}X gate Via1", gate_ma, gate_via1 * CUT_LIMITS["Via1"], f"{gate_via1} cuts")

        # Cover the wells of the drivers' PMOS column
        sheet.box("NWell", p_left - 310, last_base - 310, boundary, plan[-1]["ceiling"] + 310)

        # Cover the switch's supply half with TopMetal1
        plate = (split + 820, plan[0]["piece"][0] - TM1_SPACE)
        plate_height, plate_bands = sheet.slotted(["TopMetal1"], plate_x[0], plate[0], plate_x[1], plate[1])
        check(f"{'VDD' if switch.kind == 'pmos' else 'VSS'}X plate (TopMetal1)", switch_ma,
              wire_ma("TopMetal1", plate_height),
              f"{plate_height / 1000:.2f} um in bands, the pin, with the stripe half",
              stripe_drop(switch, device_ma), DROP_BUDGET_MV)

        facts.update(vss_top=vss_top, split=split, plate=plate_bands[0])
        print(f"placed the {side} half: switch {switch.count} x {switch.finger_um:g} um, {len(stages)} driver stages",
              file=sys.stderr)
        return sheet, facts


    # Build the two halves and the leg
    upper, upper_facts = build_half("hbridge_pull_up", switch_p, "ntap1", chains["pull_up"], gap)
    lower, lower_facts = build_half("hbridge_pull_down", switch_n, "ptap1", chains["pull_down"], gap)

    leg = Sheet("hbridge_leg")
    up, down = reach["pmos"], reach["nmos"]
    leg.cell.insert(pya.CellInstArray(upper.cell.cell_index(), pya.Trans(pya.Trans.R0, 0, up)))
    leg.cell.insert(pya.CellInstArray(lower.cell.cell_index(), pya.Trans(pya.Trans.M0, 0, -down)))
    rail_y = up + upper_facts["vss_top"] + TM1_SPACE
    bottom_y = -down - lower_facts["vss_top"]
    low_rail = bottom_y - TM1_SPACE
    leg.box("TopMetal1", 0, low_rail - 10, strap_width, rail_y + 10)
    if style == "cascode":
        output_y = (-down - lower_facts["stack"]["output"][1], up + upper_facts["stack"]["output"][1])
        output_height, output_bands = leg.slotted(["TopMetal1"], plate_x[0], output_y[0], plate_x[1], output_y[1])
        # label the output on its middle band
        output_y = output_bands[len(output_bands) // 2]
    else:
        output_y = (-down - lower_facts["split"] + 820, up + upper_facts["split"] - 820)
        output_height = output_y[1] - output_y[0]
    input_low = -down - lower_facts["input"][1]
    input_high = up + upper_facts["input"][1]
    leg.box("Metal2", input_route[0], input_low, input_route[1], input_high)

    # Mirror leg B about the centre line, and join the supplies
    top = Sheet("hbridge")
    block_width = 2 * leg_width + spine_width
    top.cell.insert(pya.CellInstArray(leg.cell.cell_index(), pya.Trans(pya.Trans.R0, 0, 0)))
    top.cell.insert(pya.CellInstArray(leg.cell.cell_index(), pya.Trans(pya.Trans.M90, block_width, 0)))
    top.box("TopMetal1", 0, rail_y, block_width, rail_y + strap_width)
    top.box("TopMetal1", 0, low_rail - strap_width, block_width, low_rail)
    top.box("TopMetal1", leg_width, bottom_y, leg_width + spine_width, rail_y - TM1_SPACE)

    # Judge the output plate from its pin in the middle to the switches or cascodes at its two ends
    output = currents["output_ma"]
    output_span = (-down - lower_facts["stack"]["output"][1], up + upper_facts["stack"]["output"][1]) \
        if style == "cascode" else output_y
    ends = [cascodes[kind] if style == "cascode" else device
            for kind, device in (("pmos", switch_p), ("nmos", switch_n))]
    output_stripe = max(stripe_drop(device, currents[f"{device.kind}_switch_device_ma"]) for device in ends)
    check("OUTX plate (TopMetal1)", output, wire_ma("TopMetal1", output_height),
          f"{output_height / 1000:.2f} um in bands, with the stripe half",
          drop_mv(output.peak, (output_span[1] - output_span[0]) // 2, plate_length, ["TopMetal1"], False)
          + output_stripe, DROP_BUDGET_MV)

    # Judge the VDDD and VSS straps from their pins to the farthest driver stage. VDDD is pinned on a rail at the
    # top and at the bottom, each leg's strap runs between them, and each carries half the pin's current,
    # because the legs switch together. The VSS spine is itself the pin, so its stages see only their pieces.
    stage_pieces = [(device, up + sum(piece) // 2, piece, column) for device, piece, column in upper_facts["pieces"]]
    stage_pieces += [(device, -down - sum(piece) // 2, piece, column)
                     for device, piece, column in lower_facts["pieces"]]
    vddd = currents["vddd_ma"]
    ends = {"top": lambda y: rail_y - y, "bottom": lambda y: y - low_rail}
    strap_needed, worst = 0, {}
    for device, y, piece, column in stage_pieces:
        piece_drop = drop_mv(device.current.peak, column[1] - column[0], piece[1] - piece[0], ["TopMetal1"], True)
        net = "VDDD" if device.kind == "pmos" else "VSS"
        if piece_drop >= DROP_BUDGET_MV:
            fail(f"the {net} path: the TopMetal1 piece of {device.name} alone takes {piece_drop:.1f} mV of the "
                 f"{DROP_BUDGET_MV:.1f} mV budget")
        if net == "VSS":
            if "VSS" not in worst or piece_drop > worst["VSS"][0]:
                worst["VSS"] = (piece_drop, 0, device.name)
            continue

        # Walk from the nearer rail: each stretch of the strap carries the peaks of the stages beyond it on that
        # side, at most the leg's share
        end = min(ends, key=lambda name: ends[name](y))
        side = sorted(((ends[end](other_y), other) for other, other_y, _, _ in stage_pieces
                       if other.kind == "pmos" and min(ends, key=lambda name: ends[name](other_y)) == end),
                      key=lambda entry: entry[0])
        ohm_ma, reached = 0.0, 0
        for index, (length, other) in enumerate(side):
            if length > ends[end](y):
                break
            beyond = min(vddd.peak / 2, sum(entry[1].current.peak for entry in side[index:]))
            ohm_ma += beyond * drop_mv(1, length - reached, 1000, ["TopMetal1"], False)
            reached = length
        drop = ohm_ma * 1000 / strap_width + piece_drop
        strap_needed = max(strap_needed, ceil_grid(ohm_ma * 1000 / (DROP_BUDGET_MV - piece_drop), 50))
        if "VDDD" not in worst or drop > worst["VDDD"][0]:
            worst["VDDD"] = (drop, ends[end](y), device.name)
    for net, current in (("VDDD", vddd), ("VSS", currents["vss_ma"])):
        drop, length, name = worst[net]
        where = f"{length / 1000:.1f} um to {name}" if net == "VDDD" else f"the pin, with the piece of {name}"
        check(f"{net} {'strap' if net == 'VDDD' else 'spine'} (TopMetal1)", current, wire_ma("TopMetal1", strap_width),
              f"{strap_width / 1000:.2f} um, {where}", drop, DROP_BUDGET_MV)

    # Label the ports
    upper_plate = [up + value for value in upper_facts["plate"]]
    lower_plate = [-down - value for value in lower_facts["plate"]]
    labels = [("VDDD", "TopMetal1", (0, rail_y, block_width, rail_y + strap_width)),
              ("VDDD", "TopMetal1", (0, low_rail - strap_width, block_width, low_rail)),
              ("VSS", "TopMetal1", (leg_width, bottom_y, leg_width + spine_width, rail_y - TM1_SPACE))]
    for letter, mirror in (("A", False), ("B", True)):
        def flip(x0, y0, x1, y1):
            return (block_width - x1, y0, block_width - x0, y1) if mirror else (x0, y0, x1, y1)
        labels += [(f"VDD{letter}", "TopMetal1", flip(plate_x[0], upper_plate[0], plate_x[1], upper_plate[1])),
                   (f"VSS{letter}", "TopMetal1", flip(plate_x[0], lower_plate[1], plate_x[1], lower_plate[0])),
                   (f"OUT{letter}", "TopMetal1", flip(plate_x[0], output_y[0], plate_x[1], output_y[1])),
                   (f"IN{letter}", "Metal2", flip(input_route[0], input_low, input_route[1], input_high))]
    # Label the bias pins on their buses over the spine, and name the inner nets on their plates
    inner_labels = []
    if style == "cascode":
        for facts, bias, sign, offset in ((upper_facts, "VBP", 1, up), (lower_facts, "VBN", -1, down)):
            bus = sorted(sign * (offset + value) for value in facts["stack"]["bus"])
            labels.append((bias, "Metal2", (leg_width, bus[0], block_width - leg_width, bus[1])))
            plate = sorted(sign * (offset + value) for value in (facts["stack"]["inner_tm1"], facts["split"] - 820))
            for letter, mirror in (("A", False), ("B", True)):
                x = block_width - (plate_x[0] + plate_x[1]) // 2 if mirror else (plate_x[0] + plate_x[1]) // 2
                inner_labels.append((f"{'PS' if bias == 'VBP' else 'NS'}{letter}", x, (plate[0] + plate[1]) // 2))
    for text, layer, (x0, y0, x1, y1) in labels:
        number = LAYERS[layer][0]
        top.cell.shapes(layout.layer(number, 2)).insert(pya.Box(x0, y0, x1, y1))
        top.cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans((x0 + x1) // 2 // GRID * GRID,
                                                                                   (y0 + y1) // 2 // GRID * GRID)))
    for text, x, y in inner_labels:
        top.cell.shapes(layout.layer(LAYERS["TopMetal1"][0], 25)).insert(
            pya.Text(text, pya.Trans(x // GRID * GRID, y // GRID * GRID)))
    return strap_needed


# Draw with the straps that carry their RMS current, then once more for as long as their drops need them wider.
# Their lengths run in y, which the strap width does not move, so the second pass is normally the last.
strap_width = max(tm1_width(currents["vddd_ma"].rms), tm1_width(currents["vss_ma"].rms), STRAP_MIN)
for attempt in range(DRAW_PASSES):
    needed = draw(strap_width)
    if needed <= strap_width:
        break
    print(f"hbridge: the VDDD and VSS straps need {needed / 1000:.2f} um for their drop, drawing again",
          file=sys.stderr)
    strap_width = needed
else:
    fail(f"the VDDD and VSS straps still needed more width after {DRAW_PASSES} passes ({needed / 1000:.2f} um)")


# Write the GDS and the strap table
os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)


def rms_of(current):
    return current.rms if isinstance(current, Current) else current


over = [what for what, current, capacity, detail, drop, budget, unit in report if rms_of(current) > capacity]
beyond = [what for what, current, capacity, detail, drop, budget, unit in report
          if budget is not None and drop > budget]
if over or beyond:
    # Leave no GDS behind, so that make does not take a layout with an overloaded strap as built
    if os.path.exists(out_path):
        os.remove(out_path)
else:
    layout.write(out_path)
box = top.cell.dbbox()
print(f"hbridge: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2"
      + ("" if over or beyond else f", written to {out_path}"),
      file=sys.stderr)
print(f"design currents: {sizing['layout']['run']}; drop budget {DROP_BUDGET_MV:.1f} mV on supply, output and inner "
      f"nets, {RC_BUDGET_PS:g} ps on gate and bias buses", file=sys.stderr)
print(f"{'strap or cut':46} {'RMS mA':>8} {'limit mA':>9} {'peak mA':>8} {'drop':>8} {'budget':>8}  size",
      file=sys.stderr)
for what, current, capacity, detail, drop, budget, unit in report:
    peak = f"{current.peak:8.2f}" if isinstance(current, Current) else f"{'':8}"
    shown = f"{drop:6.2f}{unit:>2}" if drop is not None else f"{'':8}"
    allowed = f"{budget:6.2f}{unit:>2}" if budget is not None else f"{'':8}"
    flags = ("  OVER" if rms_of(current) > capacity else "") + \
        ("  DROP" if budget is not None and drop > budget else "")
    print(f"{what:46} {rms_of(current):8.2f} {capacity:9.2f} {peak} {shown} {allowed}  {detail}{flags}",
          file=sys.stderr)
if over:
    print(f"error: {len(over)} straps or cuts carry more RMS current than section 2.15 allows "
          f"({', '.join(over)}), no GDS written", file=sys.stderr)
if beyond:
    print(f"error: {len(beyond)} straps drop more at their peak current than their path's budget allows "
          f"({', '.join(beyond)}), no GDS written", file=sys.stderr)
if over or beyond:
    sys.exit(1)
print(f"done in {time.time() - started:.1f} s", file=sys.stderr)
