"""Sizing file reader."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# finger grid of the kit's PCells, and the models' smallest finger
GRID_UM = 0.01
FINGER_MIN_UM = 0.15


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

    def devices(self):
        """Every device of the block, leg A then leg B."""
        return [device for leg in "AB" for device in self.leg(leg)]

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
        found.append(self._device(f"MP{leg}_SW", "pmos", node, gate_p, vdd_switch, "VDDD", self.wp_um))
        found.append(self._device(f"MN{leg}_SW", "nmos", node, gate_n, vss_switch, "VSS", self.wn_um))
        return found

    def _device(self, name, kind, drain, gate, source, bulk, width):
        ng, finger = fingers(width, self.finger_max_um)
        return Device(name, kind, drain, gate, source, bulk, round(finger * ng, 4), ng, self.length_um)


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


def load(path):
    """Read and check a sizing file. Raises SizingError with the reason."""
    path = Path(path)
    data = read_toml(path, "sizing file", SizingError)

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
    return Sizing(path, str(data.get("run", "")), length, finger_max, wn, wp, stages, first_wn,
                  Chain("pull_up", up, taper_up, widths_up), Chain("pull_down", down, taper_down, widths_down))
