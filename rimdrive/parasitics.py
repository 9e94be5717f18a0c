"""Layout capacitance estimate for trial netlists."""

import math
import re
from pathlib import Path

from . import sizing
from .space import sections

ROOT = Path(__file__).resolve().parents[1]
PARASITICS = ROOT / "design" / "parasitics.toml"
EXTRACTED = ROOT / "build" / "signoff" / "hbridge" / "netlists" / "hbridge.spice"
COMMAND = "make parasitics (signoff run signoff/hbridge.toml --only pex, then rimdrive parasitics)"

# net kinds: (description of the width, net name of a leg)
KINDS = {
    "switch_node": ("wn + wp", "OUT{leg}"),
    "pmos_gate": ("wp", "GP{leg}"),
    "nmos_gate": ("wn", "GN{leg}"),
    "pmos_plate": ("wp", "VDD{leg}"),
    "nmos_plate": ("wn", "VSS{leg}"),
    "chain_net": ("wn + wp of the two stages the net joins", None),
}
# net kinds of the cascode leg, estimated by hand in the [estimate.*] tables until a cascode layout exists
ESTIMATED_KINDS = {
    "pmos_inner": ("wp of the switch and the cascode", "PS{leg}"),
    "nmos_inner": ("wn of the switch and the cascode", "NS{leg}"),
    "pmos_bias": ("wp of both legs' cascodes", "VBP"),
    "nmos_bias": ("wn of both legs' cascodes", "VBN"),
}
QUIET = {"0", "GND", "VDDA", "VDDB", "VDDD", "VSSA", "VSSB", "VSS"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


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


# extracted netlist

def _value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        return None
    scale = 1.0
    if match[2]:
        scale = SUFFIXES.get(match[2][0].lower())
        if scale is None or match[2].lower().startswith("meg"):
            return None
    value = float(match[1]) * scale
    return value if math.isfinite(value) else None


def _lines(text):
    """Logical lines of a SPICE file, continuations joined, with their first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def read_extraction(path):
    """Capacitor list [(net, net, farad)] and the switch gate widths {net: um} of an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParasiticsError(f"{path}: no such extracted netlist (make views && signoff run "
                              "signoff/hbridge.toml --only pex writes it)") from None
    except OSError as error:
        raise ParasiticsError(f"{path}: can't read the extracted netlist ({error.strerror})") from None

    capacitors, gate_width = [], {}
    for number, line in _lines(text):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Cc":
            value = _value(words[3]) if len(words) >= 4 else None
            if value is None or value < 0:
                raise ParasiticsError(f"{path}:{number}: can't read capacitor line {line.strip()!r}")
            capacitors.append((words[1].upper(), words[2].upper(), value))
        elif words[0][0] in "Xx" and len(words) >= 6:
            width = next((_value(word[2:]) for word in words[6:] if word.lower().startswith("w=")), None)
            if width is None:
                raise ParasiticsError(f"{path}:{number}: device without a readable w= {line.strip()!r}")
            gate = words[2].upper()
            gate_width[gate] = gate_width.get(gate, 0.0) + width * 1e6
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
    for net, (kind, width) in nets(design).items():
        if kind in ESTIMATED_KINDS:
            continue
        if net not in totals:
            raise ParasiticsError(f"{extracted_netlist}: no capacitance on net {net}")
        entry = result.setdefault(kind, {"per": KINDS[kind][0], "nets": {}, "width_um": 0.0, "switching_ff": 0.0})
        entry["nets"][net] = totals[net] * 1e15
        entry["width_um"] += width
        entry["switching_ff"] += switching.get(net, 0.0) * 1e15
    for kind, entry in result.items():
        entry["ff_per_um"] = sum(entry["nets"].values()) / entry["width_um"]
    return result


def capacitances(design, coefficients):
    """{net: fF} of the lumped capacitors of a sizing."""
    found = {}
    for net, (kind, width) in nets(design).items():
        if kind not in coefficients:
            raise ParasiticsError(f"the estimate has no {kind} entry, which net {net} needs")
        found[net] = coefficients[kind]["ff_per_um"] * width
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


def rewrite_tables(path, prefix, body):
    """Replace the tables named prefix or prefix.* in a generated TOML file, keeping every other table."""
    path = Path(path)
    kept = []
    if path.exists():
        for name, header, lines in sections(path.read_text()):
            if name is None or name == prefix or name.startswith(prefix + "."):
                continue
            kept.append((name, header, lines))
    text = [
        "# Layout estimates of the hbridge sizing study; the [capacitance.*] and [area] tables are generated, "
        "do not edit them.",
        f"# [capacitance.*]: {COMMAND}",
        "# [area] and [area.cascode]: make parasitics (rimdrive parasitics --area), a fit for each leg style on the "
        "layouts of tests/cases/area/ drawn by layout/hbridge.py",
        "# [estimate.*]: estimated by hand with the reason given in each table, kept as written by both commands",
    ]
    tables = [(name, "\n".join(header + lines)) for name, header, lines in kept]
    tables.append((prefix, body.strip("\n")))
    tables.sort(key=lambda item: (not item[0].startswith("capacitance"), item[0].startswith("estimate")))
    for _, table in tables:
        text += ["", table]
    path.write_text("\n".join(text) + "\n")


def write(path, result, run):
    """Write the [capacitance.*] tables of path, keeping its [area] table."""
    lines = [
        "# Every extracted capacitor is counted once on each of its two nets, and the whole sum of a net is",
        "# lumped to ground (CPAR_net net 0) in a trial netlist. That is exact for coupling to a supply, which",
        "# the benches hold with ideal sources. switching_ff is the part that couples two switching nets (the",
        "# switch node to its gates, chain nets to their neighbours), where the lumped capacitor understates",
        "# the Miller charge of an edge. The inputs are driven by ideal sources and are not estimated.",
    ]
    for kind in KINDS:
        entry = result[kind]
        nets_text = ", ".join(f"{net} = {_toml(value)}" for net, value in entry["nets"].items())
        lines += ["", f"[capacitance.{kind}]",
                  f"ff_per_um = {_toml(entry['ff_per_um'])}",
                  f"per = {_toml(entry['per'])}",
                  f"width_um = {_toml(entry['width_um'])}",
                  f"extracted_ff = {{{nets_text}}}",
                  f"switching_ff = {_toml(entry['switching_ff'])}",
                  f"run = {_toml(run)}"]
    rewrite_tables(path, "capacitance", "\n".join(lines))


def load(path=PARASITICS):
    """The capacitance estimate of a parasitics file, by kind."""
    path = Path(path)
    data = sizing.read_toml(path, "parasitics file", ParasiticsError)
    tables = data.get("capacitance")
    if not isinstance(tables, dict):
        raise ParasiticsError(f"{path}: no [capacitance.*] tables")
    found = {}
    for kind in KINDS:
        entry = tables.get(kind)
        if not isinstance(entry, dict):
            raise ParasiticsError(f"{path}: no [capacitance.{kind}] table")
        value = entry.get("ff_per_um")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"{path}: capacitance.{kind}.ff_per_um must be a number of at least 0, "
                                  f"got {value!r}")
        run = entry.get("run")
        if not isinstance(run, str) or not run.strip():
            raise ParasiticsError(f"{path}: capacitance.{kind} has no run")
        found[kind] = {**entry, "ff_per_um": float(value)}

    # the cascode kinds, which a single leg does not need
    estimates = data.get("estimate", {})
    if not isinstance(estimates, dict):
        raise ParasiticsError(f"{path}: [estimate] must hold one table a net kind")
    for kind, entry in estimates.items():
        if kind not in ESTIMATED_KINDS:
            raise ParasiticsError(f"{path}: [estimate.{kind}] is no net kind of the cascode leg "
                                  f"({', '.join(ESTIMATED_KINDS)})")
        value = entry.get("ff_per_um") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"{path}: estimate.{kind}.ff_per_um must be a number of at least 0, got {value!r}")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise ParasiticsError(f"{path}: estimate.{kind} has no reason")
        found[kind] = {**entry, "ff_per_um": float(value)}
    return found
