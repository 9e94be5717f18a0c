"""Switch widths proposed by the loss model"""

import dataclasses
import math
from dataclasses import dataclass

from . import compare, model, sizing

WIDTHS = ("switch.wn_um", "switch.wp_um")

# characterised figures of one side, scaled with that side's switch width: R_on by its inverse, capacitance by it
SCALED = {"ron_n_ohm": ("n", -1), "ron_p_ohm": ("p", -1), "cp_n_f": ("n", 1), "cp_p_f": ("p", 1)}
CASCODE_SCALED = {"ron_cascode_n_ohm": ("n", -1), "ron_cascode_p_ohm": ("p", -1), "c_inner_n_f": ("n", 1),
                  "c_inner_p_f": ("p", 1)}


class ProposalError(ValueError):
    """A proposal that can't be made or queued."""


@dataclass(frozen=True)
class Proposal:
    params: dict
    eta_total_pct: float        # the model's worst corner
    pout_dbm: float             # the model's worst corner
    base_eta_total_pct: float
    base_pout_dbm: float
    notes: tuple


def _figure(table, key, corner):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ProposalError(f"the characterisation at {corner} has no positive {key}, but {value!r}")
    return value


def scaled_table(table, design, wn_um, wp_um, corner):
    """A characterised corner of design moved to other switch widths, the cascodes keeping their ratios."""
    keys = dict(SCALED, **(CASCODE_SCALED if design.style == "cascode" else {}))
    factor = {"n": wn_um / design.wn_um, "p": wp_um / design.wp_um}
    moved = dict(table)
    for key, (side, power) in keys.items():
        moved[key] = _figure(table, key, corner) * factor[side] ** power
    moved["cp_f"] = moved["cp_n_f"] + moved["cp_p_f"]
    if design.style == "cascode":
        moved["ron_leg_ohm"] = (model.series_ron(moved["ron_n_ohm"], moved["ron_cascode_n_ohm"])
                                + model.series_ron(moved["ron_p_ohm"], moved["ron_cascode_p_ohm"])) / 2
    else:
        moved["ron_leg_ohm"] = (moved["ron_n_ohm"] + moved["ron_p_ohm"]) / 2
    return moved


def resized(design, wn_um, wp_um):
    """design with other switch widths, its chains tapered onto them and its cascodes at their ratios."""
    chains = {}
    for name, load in (("pull_up", wp_um), ("pull_down", wn_um)):
        chain = getattr(design, name)
        taper, widths = sizing.chain_widths(design.first_wn_um, chain.ratios, load)
        chains[name] = dataclasses.replace(chain, taper=taper, widths=widths)
    cascode = design.cascode
    if cascode is not None:
        cascode = dataclasses.replace(cascode, wn_um=cascode.wn_um * wn_um / design.wn_um,
                                      wp_um=cascode.wp_um * wp_um / design.wp_um)
    return dataclasses.replace(design, wn_um=wn_um, wp_um=wp_um, cascode=cascode, **chains)


def worst_corner(data, design, wn_um, wp_um, f_hz, rload):
    """The model's least eta_total and least pout over the characterised corners, at D = pi/2."""
    eta, pout = math.inf, math.inf
    moved = resized(design, wn_um, wp_um)
    for corner, table in data["corner"].items():
        params = compare.parameters(scaled_table(table, design, wn_um, wp_um, corner), moved, f_hz, rload)
        result = model.evaluate(params, math.pi / 2)
        eta, pout = min(eta, result.eta_total_pct), min(pout, result.pout_dbm)
    return eta, pout


def propose(space, data, design, pout_floor_dbm, f_hz, rload):
    """The grid point of the switch widths whose worst-corner model eta_total is highest with its worst-corner
    pout at or above the floor, the other parameters of the space's hand cut kept."""
    if not data.get("corner"):
        raise ProposalError("the characterisation holds no corner")
    ranges = [space.ranges[name] for name in WIDTHS]
    base_eta, base_pout = worst_corner(data, design, design.wn_um, design.wp_um, f_hz, rload)

    # scan the grid, the narrowest first, so that the smaller of equal points wins
    best = None
    for wn_step in range(ranges[0].count()):
        for wp_step in range(ranges[1].count()):
            wn_um = ranges[0].snap(ranges[0].low + wn_step * ranges[0].step)
            wp_um = ranges[1].snap(ranges[1].low + wp_step * ranges[1].step)
            eta, pout = worst_corner(data, design, wn_um, wp_um, f_hz, rload)
            if pout >= pout_floor_dbm and (best is None or eta > best[0]):
                best = (eta, pout, wn_um, wp_um)
    if best is None:
        raise ProposalError(f"no switch widths of the space give the model {pout_floor_dbm:g} dBm at every corner")

    params = space.baseline()
    params.update(dict(zip(WIDTHS, best[2:])))
    placed, notes = inside(space, params)
    return Proposal(placed, best[0], best[1], base_eta, base_pout, tuple(notes))


def inside(space, params):
    """params with every switch width clipped into the space and onto its step, and a note for each move."""
    placed, notes = dict(params), []
    for name in WIDTHS:
        entry = space.ranges[name]
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ProposalError(f"proposed {name} is {value!r}, not a finite number")
        clipped = entry.snap(min(entry.high, max(entry.low, value)))
        if clipped != value:
            notes.append(f"proposed {name} = {value:g} moved to {clipped:g}, inside {entry.low:g} to "
                         f"{entry.high:g} on the step {entry.step:g}")
        placed[name] = clipped
    return placed, notes
