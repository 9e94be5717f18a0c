# Strap current limits

# Maximum current densities, SG13G2 Process Specification, section 2.15 (11 years at 105 C):
# mA per um of width, and the fixed limit of a line no wider than the given width (um)
WIRE_LIMITS = {"Metal1": (1.0, 0.36, 0.36), "Metal2": (2.0, 0.3, 0.6), "Metal3": (2.0, 0.3, 0.6),
               "Metal4": (2.0, 0.3, 0.6), "Metal5": (2.0, 0.3, 0.6), "TopMetal1": (15.0, 0.0, 0.0)}
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# Target sheet resistance in mohm per square, SG13G2 Process Specification, section 2.13
SHEET_RESISTANCE = {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88, "TopMetal1": 18}

# Layers within this fraction of the least capacity are named as limiting too
TOLERANCE = 1e-9


def known(layer):
    if layer not in WIRE_LIMITS or layer not in SHEET_RESISTANCE:
        raise ValueError(f"straps: no current limit or sheet resistance for {layer!r} "
                         f"(known layers: {', '.join(WIRE_LIMITS)})")
    return layer


def wire_ma(layer, width_nm):
    density, narrow, fixed = WIRE_LIMITS[known(layer)]
    width = width_nm / 1000
    return density * width if width > narrow else fixed


def stack_capacity(widths, layers):
    """Current of a stack of metals joined by vias, and the layers that limit it.

    The layers share the current by sheet conductance, so each one carries its limit at a stack current of its
    limit over its share, and the stack carries the least of those."""
    if not layers:
        raise ValueError("straps: a stack needs at least one layer")

    # Take each layer's conductance
    conductance = {}
    for layer in layers:
        known(layer)
        if layer not in widths:
            raise ValueError(f"straps: no width given for {layer} in the stack")
        if not isinstance(widths[layer], (int, float)) or not widths[layer] > 0:
            raise ValueError(f"straps: the width of {layer} in the stack must be a positive number of nm, "
                             f"not {widths[layer]!r}")
        conductance[layer] = widths[layer] / SHEET_RESISTANCE[layer]

    # Load each layer to its limit by its share
    total = sum(conductance.values())
    each = {layer: wire_ma(layer, widths[layer]) * total / conductance[layer] for layer in layers}
    least = min(each.values())
    return least, tuple(layer for layer in layers if each[layer] <= least * (1 + TOLERANCE))


def stack_ma(width_nm, layers):
    return stack_capacity({layer: width_nm for layer in layers}, layers)[0]


def stack_ma_each(widths, layers):
    return stack_capacity(widths, layers)[0]


def stack_width(current, layers, step):
    """Narrowest width, a whole number of steps in nm, of an even stack that carries the current."""
    if not isinstance(current, (int, float)) or not current > 0:
        raise ValueError(f"straps: a stack is sized for a positive number of mA, not {current!r}")
    return widest_search(f"a {layer_range(layers)} stack for {current:g} mA",
                         lambda width: stack_ma(width, layers) >= current, step, step)


def layer_range(layers):
    return f"{layers[0]} to {layers[-1]}" if len(layers) > 1 else layers[0]


# Largest sheet resistance in mohm per square at 27 C and its temperature coefficient in ppm/K, SG13G2 Process
# Specification, section 2.13; drops are taken at 125 C
SHEET_RESISTANCE_MAX = {"Metal1": (135, 3400), "Metal2": (103, 3500), "Metal3": (103, 3500), "Metal4": (103, 3500),
                        "Metal5": (103, 3500), "TopMetal1": (21, 3700)}
HOT = 125
REFERENCE = 27

# Largest resistance of one cut in ohm, SG13G2 Process Specification, section 2.14 (no temperature coefficient given)
CUT_RESISTANCE_MAX = {"Cont": 22, "Via1": 20, "Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 4}

# Gate capacitance of the lv devices, fF per um of width (ngspice ac at 800 MHz, the plan's budget table)
GATE_FF_PER_UM = 1.45

# Drop budgets: 2% of vdd on supply, output and inner-net paths, 2 ps of distributed RC on gate and bias buses
DROP_SHARE = 0.02
RC_BUDGET_PS = 2.0

# Widest strap the generator searches, in nm; a strap that needs more is refused at once
WIDEST = 200_000


def hot_sheet(layer):
    """Largest sheet resistance of a layer at 125 C, in ohm per square."""
    known(layer)
    value, coefficient = SHEET_RESISTANCE_MAX[layer]
    return value * 1e-3 * (1 + coefficient * 1e-6 * (HOT - REFERENCE))


def stack_ohm(length_nm, widths, layers):
    """Resistance of a stack of metals in parallel along a length, at the largest sheet resistance and 125 C."""
    if not isinstance(length_nm, (int, float)) or length_nm < 0:
        raise ValueError(f"straps: a strap length must be a number of nm of at least 0, not {length_nm!r}")
    conductance = 0.0
    for layer in layers:
        width = widths[layer] if isinstance(widths, dict) else widths
        if not isinstance(width, (int, float)) or not width > 0:
            raise ValueError(f"straps: the width of {layer} must be a positive number of nm, not {width!r}")
        conductance += width / hot_sheet(layer)
    if not layers:
        raise ValueError("straps: a stack needs at least one layer")
    return length_nm / conductance


def drop_mv(peak_ma, length_nm, widths, layers, spread):
    """Drop at the peak current along a strap: the whole current to its far end, or half that where the
    current leaves evenly along it (spread)."""
    return peak_ma * stack_ohm(length_nm, widths, layers) * (0.5 if spread else 1.0)


def rc_ps(length_nm, widths, layers, load_ff, lead_nm=0):
    """Distributed RC of a bus: the lead from the driver to the first tap carries the whole load, and the
    stretch over the taps half of it (Elmore)."""
    return 1e-3 * load_ff * (stack_ohm(lead_nm, widths, layers) + 0.5 * stack_ohm(length_nm, widths, layers))


def cut_drop_mv(peak_ma, cuts, cut):
    """Drop across one level of an array of cuts that share the current evenly."""
    if cut not in CUT_RESISTANCE_MAX:
        raise ValueError(f"straps: no resistance for the cut {cut!r}")
    if not isinstance(cuts, int) or cuts < 1:
        raise ValueError(f"straps: a cut array needs at least one cut, not {cuts!r}")
    return peak_ma / cuts * CUT_RESISTANCE_MAX[cut]


def widest_search(what, fits, start, step, widest=WIDEST):
    """Least width from start in steps that fits, searched up to widest; past that the drawing is refused."""
    width = start
    while width <= widest:
        if fits(width):
            return width
        width += step
    raise ValueError(f"straps: {what} needs more than {widest / 1000:g} um, so it can't be drawn")
