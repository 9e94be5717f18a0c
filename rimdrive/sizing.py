"""Sizing file reader."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bench

# finger grid of the kit's PCells, and the models' smallest finger
GRID_UM = 0.01
FINGER_MIN_UM = 0.15

STYLES = ("single", "cascode")
PORTS = ("INA", "INB", "OUTA", "OUTB", "VDDA", "VDDB", "VDDD", "VSSA", "VSSB", "VSS")
BIAS_PORTS = ("VBP", "VBN")


class SizingError(ValueError):
    """A sizing file that can't be turned into a netlist."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "nmos" or "pmos"
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    ng: int
    l_um: float

    @property
    def finger_um(self):
        return self.w_um / self.ng


@dataclass(frozen=True)
class Chain:
    name: str          # "pull_up" or "pull_down"
    ratios: tuple
    taper: float
    widths: tuple      # (wn_um, wp_um) of every stage, input first


@dataclass(frozen=True)
class Cascode:
    wn_um: float            # NMOS cascode, in the isolated p-well on NSx
    wp_um: float            # PMOS cascode, in its own n-well on PSx
    vbp: float              # PMOS cascode gate bias (V)
    vbn: float              # NMOS cascode gate bias (V)
    decap_wp_um: float      # PMOS decoupling of VBP, channel on VDDD
    decap_wn_um: float      # NMOS decoupling of VBN, channel on VSS
    decap_l_um: float


@dataclass(frozen=True)
class Sizing:
    path: Path
    run: str
    length_um: float
    finger_max_um: float
    wn_um: float
    wp_um: float
    stages: int
    first_wn_um: float
    pull_up: Chain
    pull_down: Chain
    style: str = "single"
    cascode: Cascode | None = None

    @property
    def ports(self):
        return PORTS + (BIAS_PORTS if self.style == "cascode" else ())

    def devices(self):
        """Every device of the block, leg A then leg B, then the bias decoupling."""
        found = [device for leg in "AB" for device in self.leg(leg)]
        if self.style == "cascode":
            found += self.decoupling()
        return found

    def decoupling(self):
        cascode = self.cascode
        return [self._device("MP_DCP", "pmos", "VDDD", "VBP", "VDDD", "VDDD", cascode.decap_wp_um,
                             cascode.decap_l_um),
                self._device("MN_DCN", "nmos", "VSS", "VBN", "VSS", "VSS", cascode.decap_wn_um, cascode.decap_l_um)]

    def leg(self, leg):
        vdd_switch, vss_switch, node = f"VDD{leg}", f"VSS{leg}", f"OUT{leg}"
        gate_p, gate_n = f"GP{leg}", f"GN{leg}"
        found = []
        for chain, gate in ((self.pull_up, gate_p), (self.pull_down, gate_n)):
            tag = "PU" if chain.name == "pull_up" else "PD"
            previous = f"IN{leg}"
            for stage, (wn, wp) in enumerate(chain.widths, start=1):
                out = gate if stage == len(chain.widths) else f"{tag}{leg}{stage}"
                found.append(self._device(f"MN{leg}_{tag}{stage}", "nmos", out, previous, "VSS", "VSS", wn))
                found.append(self._device(f"MP{leg}_{tag}{stage}", "pmos", out, previous, "VDDD", "VDDD", wp))
                previous = out
        if self.style == "single":
            found.append(self._device(f"MP{leg}_SW", "pmos", node, gate_p, vdd_switch, "VDDD", self.wp_um))
            found.append(self._device(f"MN{leg}_SW", "nmos", node, gate_n, vss_switch, "VSS", self.wn_um))
            return found

        # rail-side switches, then the cascodes with their bulk on the inner nets
        inner_p, inner_n = f"PS{leg}", f"NS{leg}"
        found.append(self._device(f"MP{leg}_SW", "pmos", inner_p, gate_p, vdd_switch, "VDDD", self.wp_um))
        found.append(self._device(f"MN{leg}_SW", "nmos", inner_n, gate_n, vss_switch, "VSS", self.wn_um))
        found.append(self._device(f"MP{leg}_CS", "pmos", node, "VBP", inner_p, inner_p, self.cascode.wp_um))
        found.append(self._device(f"MN{leg}_CS", "nmos", node, "VBN", inner_n, inner_n, self.cascode.wn_um))
        return found

    def _device(self, name, kind, drain, gate, source, bulk, width, length=None):
        ng, finger = fingers(width, self.finger_max_um)
        return Device(name, kind, drain, gate, source, bulk, round(finger * ng, 4), ng, length or self.length_um)


def fingers(width_um, finger_max_um):
    """(ng, finger width) for a device: the fewest fingers, each on the 10 nm grid."""
    ng = max(1, math.ceil(width_um / finger_max_um - 1e-9))
    finger = max(FINGER_MIN_UM, round(width_um / ng / GRID_UM) * GRID_UM)
    return ng, round(finger, 4)


def chain_widths(first_wn_um, ratios, load_um):
    """Stage widths of a tapered chain that ends on a switch gate of load_um."""
    first_total = first_wn_um * (1 + ratios[0])
    taper = (load_um / first_total) ** (1 / len(ratios))
    widths = []
    for stage, ratio in enumerate(ratios):
        total = first_total * taper**stage
        widths.append((total / (1 + ratio), total * ratio / (1 + ratio)))
    return taper, tuple(widths)


def _number(table, key, where, low=0.0):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}.{key} must be a number, got {value!r}")
    if value <= low:
        raise SizingError(f"{where}.{key} must be above {low:g}, got {value!r}")
    return float(value)


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SizingError(f"{where} has no [{key}] table")
    return value


def _ratios(chains, name):
    table = _table(chains, name, "[chains]")
    ratios = table.get("ratios")
    if not isinstance(ratios, list) or not ratios:
        raise SizingError(f"chains.{name}.ratios must be a list of P/N ratios, one per stage")
    for position, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not ratio > 0:
            raise SizingError(f"chains.{name}.ratios[{position}] must be a positive number, got {ratio!r}")
    return tuple(float(ratio) for ratio in ratios)


def read_toml(path, what, error_type):
    """The tables of a TOML file; a missing, unreadable or garbled file raises error_type naming what it is."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error_type(f"{path}: no such {what}") from None
    except OSError as error:
        raise error_type(f"{path}: can't read the {what} ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise error_type(f"{path}: not a readable TOML file ({error})") from None


def _style(data):
    leg = data.get("leg", {"style": "single"})
    if not isinstance(leg, dict):
        raise SizingError("[leg] must be a table with the leg style")
    style = leg.get("style")
    if style not in STYLES:
        raise SizingError(f"leg.style is {style!r}, a style rimdrive does not know (it knows "
                          f"{', '.join(STYLES)})")
    return style


def corner_supplies(limits):
    """(name, vdd) of every corner of a limits file."""
    data = read_toml(limits, "limits file", SizingError)
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SizingError(f"{limits}: no [[corner]] to check the bias against")
    found = []
    for entry in corners:
        vdd = entry.get("vdd") if isinstance(entry, dict) else None
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
            raise SizingError(f"{limits}: a corner without a vdd ({entry!r})")
        found.append((str(entry.get("name", "?")), float(vdd)))
    return found


def _cascode(data, path, limits):
    table = data.get("cascode")
    if not isinstance(table, dict):
        raise SizingError(f"{path}: a cascode leg needs a [cascode] table with the cascode widths, "
                          "the bias voltages vbp and vbn and the decoupling widths")
    missing = [key for key in ("vbp", "vbn") if key not in table]
    if missing:
        raise SizingError(f"{path}: the cascode leg has no bias value {' or '.join(missing)} in [cascode]")
    widths = {key: _number(table, key, "cascode") for key in ("wn_um", "wp_um", "decap_wp_um", "decap_wn_um")}
    decap_l = _number(table, "decap_l_um", "cascode")
    bias = {}
    supplies = corner_supplies(limits)
    for key in ("vbp", "vbn"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"cascode.{key} must be a number of volts, got {value!r}")
        bias[key] = float(value)
        for name, vdd in supplies:
            if not 0 < value < vdd:
                raise SizingError(f"cascode.{key} = {value:g} V lies outside the rails at corner {name} "
                                  f"(0 to {vdd:g} V), and the bias must lie inside them at every corner")
    return Cascode(widths["wn_um"], widths["wp_um"], bias["vbp"], bias["vbn"], widths["decap_wp_um"],
                   widths["decap_wn_um"], decap_l)


def load(path, limits=bench.LIMITS):
    """Read and check a sizing file. Raises SizingError with the reason.

    A cascode bias is checked against the supply of every corner of the limits file.
    """
    path = Path(path)
    data = read_toml(path, "sizing file", SizingError)
    style = _style(data)

    device = _table(data, "device", str(path))
    switch = _table(data, "switch", str(path))
    chains = _table(data, "chains", str(path))
    length = _number(device, "length_um", "device")
    finger_max = _number(device, "finger_max_um", "device", FINGER_MIN_UM)
    wn, wp = _number(switch, "wn_um", "switch"), _number(switch, "wp_um", "switch")
    first_wn = _number(chains, "first_wn_um", "chains", FINGER_MIN_UM - 1e-9)

    stages = chains.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int):
        raise SizingError(f"chains.stages must be an integer, got {stages!r}")
    if stages < 1 or stages % 2 == 0:
        raise SizingError(f"chains.stages is {stages}: the chains need an odd stage count, "
                          "so that the switch node follows the leg input")
    up, down = _ratios(chains, "pull_up"), _ratios(chains, "pull_down")
    if len(up) != len(down):
        raise SizingError(f"the pull-up chain has {len(up)} stages and the pull-down chain {len(down)}: "
                          "both chains must have the same stage count")
    if len(up) != stages:
        raise SizingError(f"chains.stages is {stages}, but each chain lists {len(up)} stage ratios")

    taper_up, widths_up = chain_widths(first_wn, up, wp)
    taper_down, widths_down = chain_widths(first_wn, down, wn)
    cascode = _cascode(data, path, limits) if style == "cascode" else None
    if style == "single" and "cascode" in data:
        raise SizingError(f"{path}: a [cascode] table goes with leg.style = \"cascode\", not {style!r}")
    return Sizing(path, str(data.get("run", "")), length, finger_max, wn, wp, stages, first_wn,
                  Chain("pull_up", up, taper_up, widths_up), Chain("pull_down", down, taper_down, widths_down),
                  style, cascode)
