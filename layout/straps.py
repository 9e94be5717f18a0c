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
    width = step
    while stack_ma(width, layers) < current:
        width += step
    return width
