"""Sizing search space."""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import rows as limit_rows, sizing

ROOT = Path(__file__).resolve().parents[1]
SPACE = ROOT / "design" / "space.toml"
DESIGN = ROOT / "design" / "hbridge.toml"
# hand cut of each leg style, the sizing file a study of that style starts from
HAND_CUTS = {"single": DESIGN, "cascode": ROOT / "design" / "hbridge_cascode.toml"}
LIMITS = ROOT / "signoff" / "hbridge.limits.toml"

CHAINS = ("pull_up", "pull_down")
FLOATS = ("switch.wn_um", "switch.wp_um", "chains.first_wn_um")
STAGES = "chains.stages"

# parameters of the cascode style, and the keys of the sizing file that each one sets
CASCODE = ("cascode.wn_ratio", "cascode.wp_ratio", "cascode.vbp", "cascode.vbn", "cascode.decap_um")
CASCODE_KEYS = {"cascode.wn_ratio": ("cascode.wn_um",), "cascode.wp_ratio": ("cascode.wp_um",),
                "cascode.vbp": ("cascode.vbp",), "cascode.vbn": ("cascode.vbn",),
                "cascode.decap_um": ("cascode.decap_wp_um", "cascode.decap_wn_um")}
BIAS = ("cascode.vbp", "cascode.vbn")

# tables that sizing_text writes from the parameters; every other table is copied from the base file
SAMPLED_TABLES = ("switch", "chains", "chains.pull_up", "chains.pull_down", "cascode")

# design currents of the [layout] table, each {rms, peak} in mA (the driver entries in mA per um)
LAYOUT_CURRENTS = ("load_ma", "vdd_switch_ma", "vss_switch_ma", "output_ma", "vddd_ma", "vss_ma",
                   "pmos_switch_device_ma", "nmos_switch_device_ma", "gate_p_ma", "gate_n_ma", "pmos_ma_per_um",
                   "nmos_ma_per_um", "well_ma", "substrate_ma")
CASCODE_LAYOUT_CURRENTS = ("cascode_well_ma", "isolated_well_ma", "vbp_ma", "vbn_ma", "decap_p_ma", "decap_n_ma")

# Widths whose charge each design current carries. The load current, the output plate and the per-um driver
# entries are copied unscaled. The decoupling carries the charge that the cascodes' gate-drain capacitance
# injects into the bias nets, so it follows the cascode widths and not its own.
CHARGE_WIDTHS = {"vdd_switch_ma": "p_side", "pmos_switch_device_ma": "p_side",
                 "vss_switch_ma": "n_side", "nmos_switch_device_ma": "n_side",
                 "gate_p_ma": "wp", "gate_n_ma": "wn", "vddd_ma": "gates", "vss_ma": "gates",
                 "well_ma": "wp", "substrate_ma": "wn", "cascode_well_ma": "cascode_wp",
                 "isolated_well_ma": "cascode_wn", "vbp_ma": "cascode_wp", "vbn_ma": "cascode_wn",
                 "decap_p_ma": "cascode_wp", "decap_n_ma": "cascode_wn"}

# A gate edge peaks at the drive current of its chain's last stage, which tapers onto the switch and so grows
# more slowly than the switch width. The charge part of these peaks follows the last stages' PMOS plus NMOS
# width, and their RMS stays with CHARGE_WIDTHS.
PEAK_WIDTHS = {"gate_p_ma": "pull_up_last", "well_ma": "pull_up_last", "cascode_well_ma": "pull_up_last",
               "gate_n_ma": "pull_down_last", "substrate_ma": "pull_down_last",
               "vddd_ma": "last_stages", "vss_ma": "last_stages"}

# Each side of a leg conducts the load current for half the period, so its RMS load part is the load's over
# sqrt(2), while its peak load part is the load's peak.
LOAD_SIDES = ("vdd_switch_ma", "vss_switch_ma", "pmos_switch_device_ma", "nmos_switch_device_ma")

# step the currents command rounds a design current up to, in mA
CURRENT_STEP_MA = 0.5


class SpaceError(ValueError):
    """A search space that can't be sampled."""


@dataclass(frozen=True)
class Range:
    name: str
    low: float
    high: float
    step: float

    def count(self):
        return round((self.high - self.low) / self.step) + 1

    def on_grid(self, value):
        position = (value - self.low) / self.step
        return self.low - 1e-9 <= value <= self.high + 1e-9 and abs(position - round(position)) < 1e-6

    def snap(self, value):
        """The grid value nearest to value, rounded so that it prints as written."""
        digits = max(0, -math.floor(math.log10(self.step)) + 3)
        return round(self.low + round((value - self.low) / self.step) * self.step, digits)


@dataclass(frozen=True)
class Row:
    """A binding row of the limits file with the study's margin on it."""
    spec: limit_rows.Row
    margin: float
    reason: str

    @property
    def name(self):
        return self.spec.name

    @property
    def figure(self):
        return self.spec.figure

    @property
    def bound(self):
        return self.spec.sense

    @property
    def limit(self):
        return self.spec.limit

    @property
    def unit(self):
        return self.spec.unit

    @property
    def target(self):
        """The limit moved inward by the margin, which a trial must meet."""
        return self.spec.bound(self.margin)

    def meets(self, value):
        return self.spec.violation(value, self.margin) <= 0


def ratio_name(chain, stage):
    return f"chains.{chain}.ratio{stage}"


def _read(path, what):
    return sizing.read_toml(path, what, SpaceError)


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpaceError(f"{where}: {key} must be a number, got {value!r}")
    return float(value)


def _in_sizing(data, name):
    """True when the sizing file holds the keys that parameter name sets."""
    for key in CASCODE_KEYS.get(name, (name,)):
        parts = key.split(".")
        if re.fullmatch(r"ratio\d+", parts[-1]):
            parts[-1] = "ratios"
        table = data
        for part in parts:
            if not isinstance(table, dict) or part not in table:
                return False
            table = table[part]
    return True


def _range(name, entry, where):
    if not isinstance(entry, dict):
        raise SpaceError(f"{where}: parameter {name} must be a table of low, high and step")
    low, high, step = (_number(entry, key, f"{where}, parameter {name}") for key in ("low", "high", "step"))
    if not low < high:
        raise SpaceError(f"{where}: parameter {name} has low {low:g} not below high {high:g}")
    if step <= 0:
        raise SpaceError(f"{where}: parameter {name} has a step of {step:g}, which must be above 0")
    span = (high - low) / step
    if abs(span - round(span)) > 1e-6:
        raise SpaceError(f"{where}: parameter {name} has a step of {step:g}, which does not divide "
                         f"its range {low:g} to {high:g}")
    return Range(name, low, high, step)


def _stage_choices(entry, where):
    choices = entry.get("choices") if isinstance(entry, dict) else None
    if not isinstance(choices, list) or not choices:
        raise SpaceError(f"{where}: parameter {STAGES} must have a list of choices")
    for choice in choices:
        if isinstance(choice, bool) or not isinstance(choice, int):
            raise SpaceError(f"{where}: stage choice {choice!r} of {STAGES} is not an integer")
        if choice < 1 or choice % 2 == 0:
            raise SpaceError(f"{where}: stage choice {choice} of {STAGES} must be odd and at least 1, "
                             "so that the switch node follows the leg input")
    if len(set(choices)) != len(choices):
        raise SpaceError(f"{where}: {STAGES} lists a stage choice twice")
    return tuple(sorted(choices))


def _rows(limits_path, margins, where):
    """The binding rows of the limits file with their margins, and the stretch rows left out."""
    try:
        specs = limit_rows.read(limits_path)
    except limit_rows.RowError as error:
        raise SpaceError(str(error)) from None
    if not isinstance(margins, dict):
        raise SpaceError(f"{where}: no [margin] table")
    known = {spec.name: spec for spec in specs}
    for name in margins:
        if name not in known:
            raise SpaceError(f"{where}: margin.{name} names a row that {limits_path} lacks")
        if known[name].stretch:
            raise SpaceError(f"{where}: margin.{name} is given for a stretch row, which a study does not judge")

    rows, skipped = [], []
    for spec in specs:
        if spec.stretch:
            skipped.append(spec.name)
            continue
        entry = margins.get(spec.name)
        if not isinstance(entry, dict):
            raise SpaceError(f"{where}: the binding row {spec.name} of {limits_path} has no margin.{spec.name}")
        margin = _number(entry, "value", f"{where}, margin.{spec.name}")
        if margin < 0:
            raise SpaceError(f"{where}: margin.{spec.name} is {margin:g}, and a margin must not loosen the limit")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise SpaceError(f"{where}: margin.{spec.name} has no reason")
        rows.append(Row(spec, margin, reason.strip()))
    return tuple(rows), tuple(skipped)


@dataclass(frozen=True)
class Space:
    path: Path
    sizing_path: Path
    limits_path: Path
    ranges: dict            # name -> Range, in sampling order
    stage_choices: tuple
    rows: tuple             # Row of every binding row, in the limits file's order
    skipped: tuple          # stretch rows, left to sign-off
    base: sizing.Sizing
    base_text: str

    @property
    def style(self):
        return self.base.style

    @property
    def margins(self):
        return {row.name: (row.margin, row.reason) for row in self.rows}

    @property
    def most_stages(self):
        return max(self.stage_choices)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpaceError(f"{self.path}: no binding row {name}")

    def limit_with_margin(self, name):
        return self.row(name).target

    def names(self):
        found = [*FLOATS[:2], STAGES, FLOATS[2],
                 *(ratio_name(chain, stage) for chain in CHAINS for stage in range(1, self.most_stages + 1))]
        return found + (list(CASCODE) if self.style == "cascode" else [])

    def distributions(self):
        import optuna

        found = {}
        for name in self.names():
            if name == STAGES:
                found[name] = optuna.distributions.CategoricalDistribution(self.stage_choices)
            else:
                entry = self.ranges[name]
                found[name] = optuna.distributions.FloatDistribution(entry.low, entry.high, step=entry.step)
        return found

    def baseline(self):
        """The base sizing as parameters. Ratios past its stage count repeat the chain's last ratio."""
        base = self.base
        params = {"switch.wn_um": base.wn_um, "switch.wp_um": base.wp_um, STAGES: base.stages,
                  "chains.first_wn_um": base.first_wn_um}
        for chain in (base.pull_up, base.pull_down):
            for stage in range(1, self.most_stages + 1):
                params[ratio_name(chain.name, stage)] = chain.ratios[min(stage, base.stages) - 1]
        if self.style == "cascode":
            cascode = base.cascode
            if cascode.decap_wp_um != cascode.decap_wn_um:
                raise SpaceError(f"{self.sizing_path}: the study samples one decoupling width for both bias nets, "
                                 f"but the file gives {cascode.decap_wp_um:g} um and {cascode.decap_wn_um:g} um")
            params.update({"cascode.wn_ratio": round(cascode.wn_um / base.wn_um, 9),
                           "cascode.wp_ratio": round(cascode.wp_um / base.wp_um, 9),
                           "cascode.vbp": cascode.vbp, "cascode.vbn": cascode.vbn,
                           "cascode.decap_um": cascode.decap_wp_um})
        if base.stages not in self.stage_choices:
            raise SpaceError(f"{self.sizing_path}: {base.stages} stages is not among the choices "
                             f"{list(self.stage_choices)} of {self.path}")
        for name, value in params.items():
            if name != STAGES and not self.ranges[name].on_grid(value):
                entry = self.ranges[name]
                raise SpaceError(f"{self.sizing_path}: {name} = {value:g} lies outside the range {entry.low:g} "
                                 f"to {entry.high:g} or off the step {entry.step:g} of {self.path}")
        return params

    def values(self, params):
        """(wn, wp, stages, first_wn, pull-up ratios, pull-down ratios) of a parameter set, checked."""
        return self._checked(params)[0]

    def _checked(self, params):
        """The values tuple and every snapped parameter of a parameter set."""
        missing = [name for name in self.names() if name not in params]
        extra = [name for name in params if name not in self.ranges and name != STAGES]
        if missing or extra:
            raise SpaceError(f"parameters of {self.path} do not match: missing {missing}, unknown {extra}")
        stages = params[STAGES]
        if stages not in self.stage_choices:
            raise SpaceError(f"{STAGES} = {stages!r} is not among the choices {list(self.stage_choices)}")
        snapped = {}
        for name, entry in self.ranges.items():
            value = params[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not entry.on_grid(value):
                raise SpaceError(f"{name} = {value!r} lies outside {entry.low:g} to {entry.high:g} "
                                 f"or off the step {entry.step:g}")
            snapped[name] = entry.snap(value)
        ratios = [tuple(snapped[ratio_name(chain, stage)] for stage in range(1, stages + 1)) for chain in CHAINS]
        return (snapped["switch.wn_um"], snapped["switch.wp_um"], stages, snapped["chains.first_wn_um"],
                *ratios), snapped

    def sizing_text(self, params, run):
        """A complete sizing file for params: the base file's other tables copied, the sampled ones written."""
        (wn, wp, stages, first_wn, up, down), snapped = self._checked(params)
        written = {
            "switch": [f"wn_um = {wn!r}", f"wp_um = {wp!r}"],
            "chains": [f"stages = {stages}", f"first_wn_um = {first_wn!r}"],
            "chains.pull_up": [f"ratios = [{', '.join(repr(ratio) for ratio in up)}]"],
            "chains.pull_down": [f"ratios = [{', '.join(repr(ratio) for ratio in down)}]"],
        }
        cascode = None
        if self.style == "cascode":
            decap = snapped["cascode.decap_um"]
            cascode = sizing.Cascode(round(snapped["cascode.wn_ratio"] * wn, 2),
                                     round(snapped["cascode.wp_ratio"] * wp, 2), snapped["cascode.vbp"],
                                     snapped["cascode.vbn"], decap, decap, self.base.cascode.decap_l_um)
            written["cascode"] = [f"wn_um = {cascode.wn_um!r}", f"wp_um = {cascode.wp_um!r}",
                                  f"vbp = {cascode.vbp!r}", f"vbn = {cascode.vbn!r}",
                                  f"decap_wp_um = {decap!r}", f"decap_wn_um = {decap!r}",
                                  f"decap_l_um = {cascode.decap_l_um!r}"]
        lines = ["# H-bridge class-D stage sizing",
                 f"# Written by rimdrive size from {_shown(self.path)}, with the other tables of "
                 f"{_shown(self.sizing_path)}.",
                 f"run = {json.dumps(run)}"]
        tables = sections(self.base_text)
        if "layout" not in [name for name, _, _ in tables]:
            raise SpaceError(f"{_shown(self.sizing_path)}: no [layout] table, whose design currents a trial scales")
        for name, header, body in tables:
            if name is None:
                continue
            lines.append("")
            lines += header
            if name in SAMPLED_TABLES:
                lines += written[name]
            elif name == "layout":
                table = tomllib.loads(self.base_text).get("layout")
                lines += scaled_layout(body, table, self.base, charge_widths(wn, wp, first_wn, up, down, cascode))
            else:
                lines += body
        return "\n".join(lines).rstrip() + "\n"



# design currents

def design_current(table, key, where, error=SpaceError):
    """(rms, peak) of one design current of a [layout] table, checked."""
    entry = table.get(key)
    if entry is None:
        raise error(f"{where}: the [layout] table lacks {key}")
    if not isinstance(entry, dict):
        raise error(f"{where}: layout.{key} = {entry!r} is a plain figure, and a design current is written "
                    f"{{rms = ..., peak = ...}}")
    extra = sorted(set(entry) - {"rms", "peak"})
    if extra:
        raise error(f"{where}: layout.{key} holds {', '.join(extra)}, and a design current holds rms and peak only")
    figures = []
    for part in ("rms", "peak"):
        value = entry.get(part)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise error(f"{where}: layout.{key}.{part} must be a positive number, got {value!r}")
        figures.append(float(value))
    if figures[0] > figures[1]:
        raise error(f"{where}: layout.{key} has an RMS of {figures[0]:g} above its peak of {figures[1]:g}")
    return tuple(figures)


def layout_currents(table, style, where, error=SpaceError):
    """Every design current of a [layout] table as (rms, peak), checked against the keys of the leg style."""
    if not isinstance(table, dict):
        raise error(f"{where}: no [layout] table")
    keys = LAYOUT_CURRENTS + (CASCODE_LAYOUT_CURRENTS if style == "cascode" else ())
    unknown = [key for key in table if key not in keys and key != "run"]
    if unknown:
        raise error(f"{where}: layout.{unknown[0]} is no design current of a {style} leg")
    run = table.get("run")
    if not isinstance(run, str) or not run.strip():
        raise error(f"{where}: the [layout] table has no run that measured its currents")
    return {key: design_current(table, key, where, error) for key in keys}


def charge_widths(wn_um, wp_um, first_wn_um, pull_up, pull_down, cascode=None):
    """Widths in um, by the names of CHARGE_WIDTHS and PEAK_WIDTHS, that set a sizing's design currents.

    pull_up and pull_down are the chains' P/N ratios, input first.
    """
    widths = {"wn": wn_um, "wp": wp_um, "p_side": wp_um, "n_side": wn_um, "gates": wn_um + wp_um}

    # last stage of each chain, by the sizing's own taper
    for name, ratios, load in (("pull_up_last", pull_up, wp_um), ("pull_down_last", pull_down, wn_um)):
        widths[name] = sum(sizing.chain_widths(first_wn_um, ratios, load)[1][-1])
    widths["last_stages"] = widths["pull_up_last"] + widths["pull_down_last"]

    if cascode is not None:
        widths.update({"cascode_wn": cascode.wn_um, "cascode_wp": cascode.wp_um, "p_side": wp_um + cascode.wp_um,
                       "n_side": wn_um + cascode.wn_um})
    return widths


def sizing_widths(design):
    """charge_widths of a loaded sizing."""
    return charge_widths(design.wn_um, design.wp_um, design.first_wn_um, design.pull_up.ratios,
                         design.pull_down.ratios, design.cascode)


def width_scales(key, base_widths, widths):
    """(RMS, peak) factors by which the charge part of design current key moves from base_widths to widths."""
    scales = []
    for name in (CHARGE_WIDTHS[key], PEAK_WIDTHS.get(key, CHARGE_WIDTHS[key])):
        if name not in base_widths or name not in widths:
            raise SpaceError(f"layout.{key} scales with the {name} width, which the sizing's widths lack")
        scales.append(widths[name] / base_widths[name])
    charge, peak = scales

    # A train of spikes of charge Q and peak I has an RMS of sqrt(f Q I), so where the peak follows the last
    # stages the RMS follows both
    if key in PEAK_WIDTHS:
        return math.sqrt(charge * peak), peak
    return charge, peak


def scaled_current(key, figures, load, scale, peak_scale=None):
    """(rms, peak) of one design current with its charge part scaled, unrounded.

    The load part stays. On a side of a leg it is the load's RMS over sqrt(2) and the load's peak, and the rest
    is charge. The charge spikes fall at the edges, near the zeros of the load current, so the two parts add in
    quadrature for the RMS but in full for the peak. The peak's charge part moves by peak_scale where it is
    given and by scale otherwise.
    """
    rms, peak = figures
    load_rms, load_peak = (load[0] / math.sqrt(2), load[1]) if key in LOAD_SIDES else (0.0, 0.0)
    charge_rms = math.sqrt(max(0.0, rms ** 2 - load_rms ** 2))
    charge_peak = max(0.0, peak - load_peak)
    scaled_rms = math.hypot(load_rms, scale * charge_rms)
    peak_scale = scale if peak_scale is None else peak_scale
    return scaled_rms, max(scaled_rms, load_peak + peak_scale * charge_peak)


def round_current(value):
    """A design current rounded up to the currents command's step."""
    return math.ceil(value / CURRENT_STEP_MA - 1e-9) * CURRENT_STEP_MA


def scaled_currents(currents, base_widths, widths):
    """Design currents measured at base_widths, scaled to widths and rounded up; unscaled ones are copied."""
    found = {}
    for key, figures in currents.items():
        if key not in CHARGE_WIDTHS:
            found[key] = figures
            continue
        rms, peak = scaled_current(key, figures, currents["load_ma"], *width_scales(key, base_widths, widths))
        found[key] = (round_current(rms), round_current(peak))
    return found


def scaled_layout(body, table, base, widths):
    """The [layout] lines of the base sizing, with its design currents (table) scaled to a sizing of widths."""
    where = _shown(base.path)
    currents = layout_currents(table, base.style, where)
    scaled = scaled_currents(currents, sizing_widths(base), widths)
    lines, written = [], set()
    for line in body:
        if re.match(r"run\s*=", line):
            lines += [f"# Design currents of {where} scaled to this sizing's widths by rimdrive.space. The charge",
                      "# part of each follows the widths it charges, and the load part is kept."]
        match = re.match(r"([a-z_]+)\s*=\s*\{[^{}#]*\}\s*(#.*)?$", line)
        if match and match[1] in CHARGE_WIDTHS and match[1] in scaled:
            rms, peak = scaled[match[1]]
            entry = f"{match[1]} = {{rms = {rms!r}, peak = {peak!r}}}"

            # keep a trailing comment in its column
            if match[2]:
                entry = f"{entry.ljust(match.start(2) - 2)}  {match[2]}"
            line = entry
            written.add(match[1])
        lines.append(line)
    unwritten = [key for key in scaled if key in CHARGE_WIDTHS and key not in written]
    if unwritten:
        raise SpaceError(f"{where}: layout.{unwritten[0]} must be written on one line as {{rms = ..., peak = ...}}, "
                         "so that a trial can scale it")
    return lines


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def sections(text):
    """(table name, header lines, body lines) of a TOML file; the comment block above a header belongs to it."""
    sections = [[None, [], []]]
    for line in text.splitlines():
        match = re.match(r"\s*\[([A-Za-z0-9_.]+)\]\s*(#.*)?$", line)
        if match:
            body = sections[-1][2]
            comments = []
            while body and body[-1].lstrip().startswith("#"):
                comments.insert(0, body.pop())
            while body and not body[-1].strip():
                body.pop()
            sections.append([match[1], comments + [line], []])
        else:
            sections[-1][2].append(line)
    for section in sections:
        while section[2] and not section[2][-1].strip():
            section[2].pop()
    return [tuple(section) for section in sections]


def stream_corners(space_path=SPACE):
    """The corners at which a trial runs the stream bench's pattern parts, from the [study] table."""
    where = Path(space_path)
    study = _read(where, "search space file").get("study")
    corners = study.get("stream_corners") if isinstance(study, dict) else None
    if not isinstance(corners, list) or not all(isinstance(corner, str) and corner for corner in corners):
        raise SpaceError(f"{where}: [study] needs stream_corners, a list of corner names (empty for none)")
    if len(set(corners)) != len(corners):
        raise SpaceError(f"{where}: [study] stream_corners names a corner twice")
    return tuple(corners)


def _style_parameters(data, shared, style, where):
    """The parameter tables of one leg style: the shared ones, with the style's own replacing or adding."""
    styles = data.get("style", {})
    if not isinstance(styles, dict):
        raise SpaceError(f"{where}: [style] must hold one table a leg style")
    unknown = [name for name in styles if name not in sizing.STYLES]
    if unknown:
        raise SpaceError(f"{where}: [style.{unknown[0]}] names a style rimdrive does not know "
                         f"(it knows {', '.join(sizing.STYLES)})")
    shared_cascode = [name for name in shared if name.startswith("cascode.")]
    if shared_cascode:
        raise SpaceError(f"{where}: parameter {shared_cascode[0]} belongs under [style.cascode.parameter]")
    own = styles.get(style, {}).get("parameter", {}) if isinstance(styles.get(style), dict) else {}
    if not isinstance(own, dict):
        raise SpaceError(f"{where}: [style.{style}.parameter] must hold parameter tables")
    return {**shared, **own}


def _check_bias(ranges, limits_path, where):
    """Refuse a bias range that reaches a rail at some corner of the limits file."""
    try:
        supplies = sizing.corner_supplies(limits_path)
    except sizing.SizingError as error:
        raise SpaceError(str(error)) from None
    for name in BIAS:
        entry = ranges[name]
        for corner, vdd in supplies:
            if not entry.high < vdd:
                raise SpaceError(f"{where}: the range of {name}, {entry.low:g} V to {entry.high:g} V, reaches "
                                 f"the supply of corner {corner} ({vdd:g} V), and a bias must lie inside the rails "
                                 "at every corner")


def load(space_path=SPACE, sizing_path=DESIGN, limits_path=LIMITS):
    """Read and check a search space against its base sizing file and the limits file."""
    space_path, sizing_path, limits_path = Path(space_path), Path(sizing_path), Path(limits_path)
    data = _read(space_path, "search space file")
    sizing_data = _read(sizing_path, "sizing file")
    try:
        base = sizing.load(sizing_path)
    except sizing.SizingError as error:
        raise SpaceError(f"base sizing: {error}") from None

    parameters = data.get("parameter")
    if not isinstance(parameters, dict) or not parameters:
        raise SpaceError(f"{space_path}: no [parameter] tables")
    parameters = _style_parameters(data, parameters, base.style, space_path)
    for name in parameters:
        if not _in_sizing(sizing_data, name):
            raise SpaceError(f"{space_path}: parameter {name} sets a key that {sizing_path} lacks")
    if STAGES not in parameters:
        raise SpaceError(f"{space_path}: no parameter {STAGES}")
    choices = _stage_choices(parameters[STAGES], space_path)

    expected = [*FLOATS, *(ratio_name(chain, stage) for chain in CHAINS for stage in range(1, max(choices) + 1))]
    expected += list(CASCODE) if base.style == "cascode" else []
    missing = [name for name in expected if name not in parameters]
    if missing:
        raise SpaceError(f"{space_path}: no range for {', '.join(missing)}")
    unknown = [name for name in parameters if name not in expected and name != STAGES]
    if unknown:
        raise SpaceError(f"{space_path}: parameters {', '.join(unknown)} are not sampled by the study "
                         f"(the most stages is {max(choices)})")
    ranges = {}
    for name in expected:
        ranges[name] = _range(name, parameters[name], space_path)
        if ranges[name].low <= 0:
            raise SpaceError(f"{space_path}: parameter {name} has low {ranges[name].low:g}, "
                             "and a width, ratio or bias must be above 0")
    if base.style == "cascode":
        _check_bias(ranges, limits_path, space_path)

    rows, skipped = _rows(limits_path, data.get("margin"), space_path)
    return Space(space_path, sizing_path, limits_path, ranges, choices, rows, skipped, base,
                 sizing_path.read_text())
