"""Layout capacitance estimate for trial netlists."""

import math
from pathlib import Path

from . import sizing, spice
from .space import sections

ROOT = Path(__file__).resolve().parents[1]
PARASITICS = ROOT / "design" / "parasitics.toml"
EXTRACTED = ROOT / "build" / "signoff" / "hbridge" / "netlists" / "hbridge.spice"
COMMAND = "make parasitics (signoff run signoff/hbridge.toml --only pex, then rimdrive parasitics)"
CASCODE_COMMAND = ("make cascode-parasitics (signoff extract signoff/hbridge_cascode.toml, then rimdrive parasitics "
                   "--design design/hbridge_cascode.toml)")
STYLES = ("single", "cascode")

# net kinds: (description of the width, net name of a leg)
KINDS = {
    "switch_node": ("wn + wp", "OUT{leg}"),
    "pmos_gate": ("wp", "GP{leg}"),
    "nmos_gate": ("wn", "GN{leg}"),
    "pmos_plate": ("wp", "VDD{leg}"),
    "nmos_plate": ("wn", "VSS{leg}"),
    "chain_net": ("wn + wp of the two stages the net joins", None),
}
# net kinds the cascode leg adds
CASCODE_KINDS = {
    "pmos_inner": ("wp of the switch and the cascode", "PS{leg}"),
    "nmos_inner": ("wn of the switch and the cascode", "NS{leg}"),
    "pmos_bias": ("wp of both legs' cascodes", "VBP"),
    "nmos_bias": ("wn of both legs' cascodes", "VBN"),
}
# Magic models neither the isolated p-well's junction to nBuLay nor the PMOS cascode's n-well to the substrate,
# so the inner nets take that junction by hand, per um of their cascode's width.
JUNCTIONS = {
    "pmos_inner": (0.08, "wp of the cascode",
                   "the PMOS cascode's n-well on PSx to the substrate, 0.07 fF/um2 and 0.47 fF/um of edge at 0 V for "
                   "about 0.8 um2 and 0.15 um of edge per um of cascode width (10 um fingers at 0.51 um pitch with "
                   "the well's enclosure), at 1 V of reverse bias, with the junction models of the kit's isolbox "
                   "device. The extraction has no such junction."),
    "nmos_inner": (0.65, "wn of the cascode",
                   "the NMOS cascode's isolated p-well on NSx to nBuLay on VDDD, 0.97 fF/um2 and 0.44 fF/um of edge "
                   "at 0 V for about 0.8 um2 and 0.15 um of edge per um of cascode width, at 0.8 V of reverse bias, "
                   "with the junction models of the kit's isolbox device. The extraction has no such junction."),
}
QUIET = {"0", "GND", "VDDA", "VDDB", "VDDD", "VSSA", "VSSB", "VSS"}


class ParasiticsError(ValueError):
    """An extraction or estimate that can't be used."""


# nets and widths of a sizing

def nets(design):
    """{net: (kind, width in um)} of every estimated net of both legs, names as the schematic writes them."""
    found = {}
    for leg in "AB":
        devices = design.leg(leg)
        switch = {device.kind: device.w_um for device in devices if device.name.endswith("_SW")}
        cascode = {device.kind: device.w_um for device in devices if device.name.endswith("_CS")}
        on_node = cascode if design.style == "cascode" else switch
        found[f"OUT{leg}"] = ("switch_node", on_node["nmos"] + on_node["pmos"])
        if design.style == "cascode":
            found[f"PS{leg}"] = ("pmos_inner", switch["pmos"] + cascode["pmos"])
            found[f"NS{leg}"] = ("nmos_inner", switch["nmos"] + cascode["nmos"])
        found[f"GP{leg}"] = ("pmos_gate", switch["pmos"])
        found[f"GN{leg}"] = ("nmos_gate", switch["nmos"])
        found[f"VDD{leg}"] = ("pmos_plate", switch["pmos"])
        found[f"VSS{leg}"] = ("nmos_plate", switch["nmos"])

        # Take a chain net's width from the stage that drives it and the stage it drives
        for tag in ("PU", "PD"):
            for stage in range(1, design.stages):
                net = f"{tag}{leg}{stage}"
                width = sum(device.w_um for device in devices if net in (device.drain, device.gate))
                found[net] = ("chain_net", width)
    if design.style == "cascode":
        found["VBP"] = ("pmos_bias", 2 * design.cascode.wp_um)
        found["VBN"] = ("nmos_bias", 2 * design.cascode.wn_um)
    return found


def junction_widths(design):
    """{net: um} of the cascode on each inner net, which its well junction scales with."""
    if design.style != "cascode":
        return {}
    found = {}
    for leg in "AB":
        cascode = {device.kind: device.w_um for device in design.leg(leg) if device.name.endswith("_CS")}
        found[f"PS{leg}"] = cascode["pmos"]
        found[f"NS{leg}"] = cascode["nmos"]
    return found


# extracted netlist

def read_extraction(path):
    """Capacitor list [(net, net, farad)] and the switch gate widths {net: um} of an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParasiticsError(f"{path}: no such extracted netlist (make parasitics writes the single leg's, "
                              "make cascode-parasitics the cascode's)") from None
    except OSError as error:
        raise ParasiticsError(f"{path}: can't read the extracted netlist ({error.strerror})") from None

    capacitors, gate_width = [], {}
    for number, line in spice.logical_lines(text):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Cc":
            value = spice.value(words[3]) if len(words) >= 4 else None
            if value is None or value < 0:
                raise ParasiticsError(f"{path}:{number}: can't read capacitor line {line.strip()!r}")
            capacitors.append((words[1].upper(), words[2].upper(), value))
        elif words[0][0] in "Xx" and len(words) >= 6:
            width = next((spice.value(word[2:]) for word in words[6:] if word.lower().startswith("w=")), None)
            if width is None:
                raise ParasiticsError(f"{path}:{number}: device without a readable w= {line.strip()!r}")

            # a merged extraction (rimdrive merge) writes each device's equal fingers with m
            copies = next((spice.value(word[2:]) for word in words[6:] if word.lower().startswith("m=")), 1.0)
            if copies is None or copies < 1 or copies != int(copies):
                raise ParasiticsError(f"{path}:{number}: device with an m= that is no count {line.strip()!r}")
            gate = words[2].upper()
            gate_width[gate] = gate_width.get(gate, 0.0) + width * copies * 1e6
    if not capacitors:
        raise ParasiticsError(f"{path}: no capacitors, so it is no capacitance extraction")
    return capacitors, gate_width


def net_totals(capacitors):
    """{net: farad} with every capacitor counted once on each of its two nets."""
    totals = {}
    for first, second, value in capacitors:
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


# estimate

def estimate(extracted_netlist, design):
    """Capacitance per um of width of every net kind, from an extraction of the layout of design."""
    capacitors, gate_width = read_extraction(extracted_netlist)
    totals = net_totals(capacitors)
    switching = {}
    for first, second, value in capacitors:
        if first not in QUIET and second not in QUIET and first != second:
            for net in (first, second):
                switching[net] = switching.get(net, 0.0) + value

    # Check that the extraction belongs to this sizing by its switch widths
    for leg in "AB":
        for net, expected in ((f"GP{leg}", design.wp_um), (f"GN{leg}", design.wn_um)):
            found = gate_width.get(net, 0.0)
            if abs(found - expected) > 0.01 * expected:
                raise ParasiticsError(f"{extracted_netlist}: the devices on {net} are {found:g} um wide, but "
                                      f"{design.path} gives {expected:g} um, so the extraction is of another sizing")

    result = {}
    kinds = {**KINDS, **CASCODE_KINDS}
    for net, (kind, width) in nets(design).items():
        if net not in totals:
            raise ParasiticsError(f"{extracted_netlist}: no capacitance on net {net}")
        entry = result.setdefault(kind, {"per": kinds[kind][0], "nets": {}, "width_um": 0.0, "switching_ff": 0.0})
        entry["nets"][net] = totals[net] * 1e15
        entry["width_um"] += width
        entry["switching_ff"] += switching.get(net, 0.0) * 1e15
    for kind, entry in result.items():
        entry["ff_per_um"] = sum(entry["nets"].values()) / entry["width_um"]
    return result


def capacitances(design, coefficients):
    """{net: fF} of the lumped capacitors of a sizing."""
    found = {}
    cascode_width = junction_widths(design)
    for net, (kind, width) in nets(design).items():
        if kind not in coefficients:
            raise ParasiticsError(f"the estimate has no {kind} entry, which net {net} needs")
        entry = coefficients[kind]
        found[net] = entry["ff_per_um"] * width + entry.get("junction_ff_per_um", 0.0) * cascode_width.get(net, 0.0)
    return found


def netlist_with_parasitics(netlist_text, design, coefficients):
    """The schematic subcircuit with one capacitor to ground per estimated net, placed before .ends."""
    lines = netlist_text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ParasiticsError(f"the netlist must hold one subcircuit, found {len(ends)} .ends lines")
    added = ["* layout capacitance estimated per um of width (design/parasitics.toml), lumped to ground"]
    for net, value in capacitances(design, coefficients).items():
        added.append(f"CPAR_{net} {net} 0 {value:.4g}f")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


# file

def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return repr(round(value, 6))


def _order(name):
    if name.startswith("capacitance.cascode"):
        return 1
    if name.startswith("capacitance"):
        return 0
    return 3 if name.startswith("estimate") else 2


def rewrite_tables(path, prefix, body, keep=()):
    """Replace the tables named prefix or prefix.* in a generated TOML file, keeping every other table and those
    under a prefix of keep."""
    path = Path(path)
    kept = []
    if path.exists():
        for name, header, lines in sections(path.read_text()):
            ours = name == prefix or (name or "").startswith(prefix + ".")
            if name is None or (ours and not any(name == other or name.startswith(other + ".") for other in keep)):
                continue
            kept.append((name, header, lines))
    text = [
        "# Layout estimates of the hbridge sizing study; the [capacitance.*] and [area] tables are generated, "
        "do not edit them.",
        f"# [capacitance.*] of the single leg: {COMMAND}",
        f"# [capacitance.cascode.*]: {CASCODE_COMMAND}",
        "# [area] and [area.cascode]: make parasitics (rimdrive parasitics --area), a fit for each leg style on the "
        "layouts of tests/cases/area/ drawn by layout/hbridge.py",
        "# [estimate.*]: estimated by hand with the reason given in each table before the cascode layout existed, "
        "kept as written by every command",
    ]
    tables = [(name, "\n".join(header + lines)) for name, header, lines in kept]
    tables.append((prefix, body.strip("\n")))
    tables.sort(key=lambda item: _order(item[0]))
    for _, table in tables:
        text += ["", table]
    path.write_text("\n".join(text) + "\n")


def write(path, result, run, style="single"):
    """Write the capacitance tables of one leg style in path, keeping every other table."""
    if style not in STYLES:
        raise ParasiticsError(f"no capacitance tables for the leg style {style!r} (rimdrive knows {', '.join(STYLES)})")
    if style == "single":
        prefix, kinds = "capacitance", KINDS
        lines = [
            "# Every extracted capacitor is counted once on each of its two nets, and the whole sum of a net is",
            "# lumped to ground (CPAR_net net 0) in a trial netlist. That is exact for coupling to a supply, which",
            "# the benches hold with ideal sources. switching_ff is the part that couples two switching nets (the",
            "# switch node to its gates, chain nets to their neighbours), where the lumped capacitor understates",
            "# the Miller charge of an edge. The inputs are driven by ideal sources and are not estimated.",
        ]
    else:
        prefix, kinds = "capacitance.cascode", {**KINDS, **CASCODE_KINDS}
        lines = [
            "# The cascode leg's own values, summed as the single leg's from the extraction of its layout. The",
            "# extraction has no well junctions, so an inner net's junction_ff_per_um is added by hand per um of",
            "# its cascode's width (junction_per), on top of the extracted wiring in ff_per_um.",
        ]
    for kind in kinds:
        entry = result[kind]
        nets_text = ", ".join(f"{net} = {_toml(value)}" for net, value in entry["nets"].items())
        # Keep the comment block right above the first header, so that a rewrite keeps it with that table
        lines += ([] if lines[-1].startswith("#") else [""]) + [f"[{prefix}.{kind}]",
                  f"ff_per_um = {_toml(entry['ff_per_um'])}",
                  f"per = {_toml(entry['per'])}",
                  f"width_um = {_toml(entry['width_um'])}",
                  f"extracted_ff = {{{nets_text}}}",
                  f"switching_ff = {_toml(entry['switching_ff'])}",
                  f"run = {_toml(run)}"]
        if style == "cascode" and kind in JUNCTIONS:
            junction, per, reason = JUNCTIONS[kind]
            lines += [f"junction_ff_per_um = {_toml(junction)}",
                      f"junction_per = {_toml(per)}",
                      f"junction_reason = {_toml(reason)}"]
    rewrite_tables(path, prefix, "\n".join(lines), keep=() if style == "cascode" else ("capacitance.cascode",))


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{path}: {where} must be a number of at least 0, got {value!r}")
    return float(value)


def load(path=PARASITICS, style="single"):
    """The capacitance estimate of one leg style from a parasitics file, by kind."""
    path = Path(path)
    if style not in STYLES:
        raise ParasiticsError(f"no capacitance tables for the leg style {style!r} (rimdrive knows {', '.join(STYLES)})")
    data = sizing.read_toml(path, "parasitics file", ParasiticsError)
    tables = data.get("capacitance")
    if not isinstance(tables, dict):
        raise ParasiticsError(f"{path}: no [capacitance.*] tables")
    prefix, kinds = "capacitance", KINDS
    if style == "cascode":
        prefix, kinds, tables = "capacitance.cascode", {**KINDS, **CASCODE_KINDS}, tables.get("cascode")
        if not isinstance(tables, dict):
            raise ParasiticsError(f"{path}: no [capacitance.cascode.*] tables, so the capacitance of a cascode "
                                  f"sizing can't be estimated (no other leg style's values stand in for it; "
                                  f"{CASCODE_COMMAND} writes them)")
    found = {}
    for kind in kinds:
        entry = tables.get(kind)
        if not isinstance(entry, dict):
            raise ParasiticsError(f"{path}: no [{prefix}.{kind}] table")
        value = _number(path, f"{prefix}.{kind}.ff_per_um", entry.get("ff_per_um"))
        run = entry.get("run")
        if not isinstance(run, str) or not run.strip():
            raise ParasiticsError(f"{path}: {prefix}.{kind} has no run")
        found[kind] = {**entry, "ff_per_um": value}

        # Take the hand junction apart from the extracted wiring, which has none
        if style == "cascode" and kind in JUNCTIONS:
            junction = _number(path, f"{prefix}.{kind}.junction_ff_per_um", entry.get("junction_ff_per_um"))
            if entry.get("junction_per") != JUNCTIONS[kind][1]:
                raise ParasiticsError(f"{path}: {prefix}.{kind}.junction_per must be {JUNCTIONS[kind][1]!r}, got "
                                      f"{entry.get('junction_per')!r}")
            reason = entry.get("junction_reason")
            if not isinstance(reason, str) or not reason.strip():
                raise ParasiticsError(f"{path}: {prefix}.{kind} has no junction_reason")
            found[kind]["junction_ff_per_um"] = junction
    if style == "cascode":
        return found

    # the cascode kinds of the hand estimates, which a single leg does not need
    estimates = data.get("estimate", {})
    if not isinstance(estimates, dict):
        raise ParasiticsError(f"{path}: [estimate] must hold one table a net kind")
    for kind, entry in estimates.items():
        if kind not in CASCODE_KINDS:
            raise ParasiticsError(f"{path}: [estimate.{kind}] is no net kind of the cascode leg "
                                  f"({', '.join(CASCODE_KINDS)})")
        value = _number(path, f"estimate.{kind}.ff_per_um", entry.get("ff_per_um") if isinstance(entry, dict) else None)
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise ParasiticsError(f"{path}: estimate.{kind} has no reason")
        found[kind] = {**entry, "ff_per_um": value}
    return found
