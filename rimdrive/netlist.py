"""Schematic netlist writer."""

from pathlib import Path

from . import sizing

PORTS = sizing.PORTS
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def text(design):
    """The block's SPICE subcircuit, flat, with kit devices only."""
    lines = [
        "* hbridge: H-bridge class-D stage, two mirrored legs",
        f"* written by rimdrive netlist from {design.path.as_posix()} ({design.run})",
        f"* chains: {design.stages} stages, taper {design.pull_up.taper:.4f} (pull-up), "
        f"{design.pull_down.taper:.4f} (pull-down)",
    ]
    if design.style == "cascode":
        lines.append(f"* cascode legs, bias vbp = {design.cascode.vbp:g} V and vbn = {design.cascode.vbn:g} V "
                     "from the bench; NMOS cascodes in isolated p-wells on NSA and NSB")
    lines += ["", ".subckt hbridge " + " ".join(design.ports)]
    for leg in "AB":
        lines.append(f"* leg {leg}")
        for device in design.leg(leg):
            lines.append(instance(device))
    if design.style == "cascode":
        lines.append("* bias decoupling")
        lines += [instance(device) for device in design.decoupling()]
    lines += [".ends hbridge", ""]
    return "\n".join(lines)


def instance(device, name=None, nodes=None):
    """A kit device line, on the device's own nets unless nodes (drain, gate, source, bulk) are given."""
    drain, gate, source, bulk = nodes or (device.drain, device.gate, device.source, device.bulk)
    return (f"X{name or device.name} {drain} {gate} {source} {bulk} {MODELS[device.kind]} "
            f"w={_um(device.w_um)}u l={_um(device.l_um)}u ng={device.ng}")


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def write(design_path, out_path):
    design = sizing.load(design_path)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(design))
    return design
