"""Voltage-mode class-D loss model."""

import math
import re
from dataclasses import dataclass, fields

TOPOLOGIES = ("paper", "bridge")

# budget values of the architecture at tt, F per um of device width
BUDGET_GATE_F_PER_UM = 1.45e-15
BUDGET_DRAIN_F_PER_UM = 0.54e-15

# published parameter set of the H-bridge paper, Fig. 28 (no R_Q, no combiner loss)
PUBLISHED = {"vdd": 2.0, "cp_f": 4.7e-12, "tau_rad": 0.1 * math.pi, "ron_ohm": 0.7, "r_ohm": 7.0,
             "f_hz": 800e6, "rq_ohm": 0.0, "lc_db": 0.0, "topology": "paper"}
PUBLISHED_POUT_DBM = 15.0
PUBLISHED_ETA_DRAIN_PCT = 42.0

# inner nets of one cascode leg, capacitance and swing of each side
INNER_FIELDS = ("c_inner_p_f", "dv_inner_p_v", "c_inner_n_f", "dv_inner_n_v")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(ValueError):
    """Parameters the model can't evaluate."""


@dataclass(frozen=True)
class Parameters:
    """One evaluation point.

    r_ohm is the differential load. In the paper's topology each half drives
    r_ohm through its own resonator and cp_f, ron_ohm and rq_ohm belong to one
    half. In the bridge each leg sees r_ohm / 2, cp_f and ron_ohm belong to one
    leg, and rq_ohm is the resonator loss of the whole differential loop.
    c_drv_f is the driver capacitance of both legs together.

    The inner-net fields belong to one cascode leg: c_inner_p_f and
    dv_inner_p_v are the capacitance and swing of the pull-up side's net
    (PSx), c_inner_n_f and dv_inner_n_v those of the pull-down side's (NSx).
    They stay 0 for the single leg.
    """
    vdd: float
    cp_f: float
    tau_rad: float
    ron_ohm: float
    r_ohm: float
    f_hz: float
    rq_ohm: float = 0.0
    lc_db: float = 0.0
    topology: str = "bridge"
    c_drv_f: float = 0.0
    c_inner_p_f: float = 0.0
    dv_inner_p_v: float = 0.0
    c_inner_n_f: float = 0.0
    dv_inner_n_v: float = 0.0

    def __post_init__(self):
        for name in ("vdd", "cp_f", "tau_rad", "ron_ohm", "r_ohm", "f_hz", "rq_ohm", "lc_db", "c_drv_f") + INNER_FIELDS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, got {value!r}")
        for name in ("vdd", "r_ohm", "f_hz"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("cp_f", "ron_ohm", "rq_ohm", "lc_db", "c_drv_f") + INNER_FIELDS:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)!r}")
        for name in ("dv_inner_p_v", "dv_inner_n_v"):
            if getattr(self, name) > self.vdd:
                raise ModelError(f"{name} {getattr(self, name)!r} V is larger than vdd {self.vdd!r} V, and an inner "
                                 f"net can't swing past the supply that charges it")
        if not 0 <= self.tau_rad < math.pi:
            raise ModelError(f"tau must lie in [0, pi) radians, got {self.tau_rad!r}")
        if self.topology not in TOPOLOGIES:
            raise ModelError(f"topology must be one of {', '.join(TOPOLOGIES)}, got {self.topology!r}")

    @property
    def unit_load_ohm(self):
        """Load seen by one half (paper) or one leg (bridge)."""
        return self.r_ohm if self.topology == "paper" else self.r_ohm / 2

    @property
    def unit_rq_ohm(self):
        return self.rq_ohm if self.topology == "paper" else self.rq_ohm / 2


@dataclass(frozen=True)
class Result:
    duty_rad: float
    i_load_a: float
    pout_w: float
    pout_dbm: float
    p_dc_w: float
    p_ron_w: float
    p_rq_w: float
    p_combiner_w: float
    p_overlap_w: float
    p_cap_w: float
    p_inner_w: float
    p_drv_w: float
    eta_drain_pct: float
    eta_total_pct: float

    def figures(self):
        """Every figure as name -> value, in a fixed order."""
        return {field.name: getattr(self, field.name) for field in fields(self)}


def sinc_factor(tau_rad):
    """sin(tau/2)/tau of equations (4), (5), (12) and (13), with its limit 1/2 at tau = 0."""
    if tau_rad == 0:
        return 0.5
    return math.sin(tau_rad / 2) / tau_rad


def _check_duty(duty_rad, params):
    if isinstance(duty_rad, bool) or not isinstance(duty_rad, (int, float)) or not math.isfinite(duty_rad):
        raise ModelError(f"duty must be a finite number of radians, got {duty_rad!r}")
    if not 0 < duty_rad <= math.pi / 2:
        raise ModelError(f"duty must lie in (0, pi/2] radians, got {duty_rad!r}")
    # ramps of tau are centred on -D and D, so a shorter pulse never reaches the rail
    if duty_rad < params.tau_rad / 2:
        raise ModelError(f"duty {duty_rad:.4g} rad is shorter than half the transition time "
                         f"({params.tau_rad / 2:.4g} rad), so the node never reaches the rail")


def series_ron(switch_ohm, cascode_ohm):
    """On resistance of one side of a cascode leg, the switch and the cascode in series."""
    for name, value in (("switch", switch_ohm), ("cascode", cascode_ohm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} on resistance must be a finite number of at least 0 ohm, got {value!r}")
    return switch_ohm + cascode_ohm


def inner_power_w(c_f, dv_v, vdd, f_hz):
    """Supply power of one inner net charged through dv_v once a period.

    The supply delivers c_f dv_v at vdd while the net charges, and all of it is
    lost when the net is dumped into the switch node, so the loss is
    c_f dv_v vdd f and not c_f dv_v^2 f.
    """
    return c_f * dv_v * vdd * f_hz


def current_a(params, duty_rad):
    """Load current amplitude, equation (13) for one half or leg."""
    loop = params.unit_load_ohm + params.ron_ohm + params.unit_rq_ohm
    return 4 / math.pi * params.vdd / loop * math.sin(duty_rad) * sinc_factor(params.tau_rad)


def max_pout_w(params):
    """Output power at D = pi/2, the most the model can give."""
    return evaluate(params, math.pi / 2).pout_w


def evaluate(params, duty_rad):
    """Every figure of the model at one duty ratio D (radians)."""
    _check_duty(duty_rad, params)
    current = current_a(params, duty_rad)
    transmitted = 10 ** (-params.lc_db / 10)

    # one half or leg: (8) with the 1/pi of its integral, (9) and (10)
    supply = params.vdd * current * math.sin(duty_rad) / math.pi
    delivered = current ** 2 * params.unit_load_ohm / 2
    in_rq = current ** 2 * params.unit_rq_ohm / 2
    # I_on = I cos D, set to exactly zero at D = pi/2 where the cosine leaves a rounding residue
    on_current = 0.0 if duty_rad == math.pi / 2 else current * math.cos(duty_rad)
    overlap = params.vdd / (3 * math.pi) * on_current * params.tau_rad
    cap = params.cp_f * (params.vdd - on_current * params.ron_ohm) ** 2 * params.f_hz
    inner = (inner_power_w(params.c_inner_p_f, params.dv_inner_p_v, params.vdd, params.f_hz)
             + inner_power_w(params.c_inner_n_f, params.dv_inner_n_v, params.vdd, params.f_hz))

    # two halves or legs, (12) and (14), with the inner nets drawn from the switch supplies
    pout = 2 * delivered * transmitted
    p_inner = 2 * inner
    p_dc = 2 * (supply + overlap + cap) + p_inner
    p_drv = params.c_drv_f * params.vdd ** 2 * params.f_hz
    return Result(
        duty_rad=duty_rad,
        i_load_a=current,
        pout_w=pout,
        pout_dbm=10 * math.log10(pout / 1e-3),
        p_dc_w=p_dc,
        p_ron_w=2 * (supply - delivered - in_rq),
        p_rq_w=2 * in_rq,
        p_combiner_w=2 * delivered * (1 - transmitted),
        p_overlap_w=2 * overlap,
        p_cap_w=2 * cap,
        p_inner_w=p_inner,
        p_drv_w=p_drv,
        eta_drain_pct=100 * pout / p_dc,
        eta_total_pct=100 * pout / (p_dc + p_drv),
    )


def duty_for_pout(params, pout_dbm):
    """D (radians) that gives pout_dbm, from (12) with P proportional to sin^2(D)."""
    if isinstance(pout_dbm, bool) or not isinstance(pout_dbm, (int, float)) or not math.isfinite(pout_dbm):
        raise ModelError(f"target power must be a finite number of dBm, got {pout_dbm!r}")
    most = max_pout_w(params)
    wanted = 1e-3 * 10 ** (pout_dbm / 10)
    if wanted > most * (1 + 1e-12):
        raise ModelError(f"{pout_dbm:g} dBm lies above the most the model gives at these parameters, "
                         f"{10 * math.log10(most / 1e-3):.3f} dBm at D = pi/2")
    return math.asin(min(1.0, math.sqrt(wanted / most)))


# driver term

@dataclass(frozen=True)
class DriverCapacitance:
    """Capacitance per um of device width that the chains charge from VDDD, in F/um."""
    gate_n: float = BUDGET_GATE_F_PER_UM
    gate_p: float = BUDGET_GATE_F_PER_UM
    drain_n: float = BUDGET_DRAIN_F_PER_UM
    drain_p: float = BUDGET_DRAIN_F_PER_UM
    source: str = "architecture budget at tt"

    def __post_init__(self):
        for name in ("gate_n", "gate_p", "drain_n", "drain_p"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"{name} capacitance per um must be a number of at least 0, got {value!r}")


def driver_capacitance_f(design, caps=DriverCapacitance()):
    """Summed capacitance that both legs' chains charge once a period.

    Each stage charges its own drains and the gates it drives, the next stage
    or the switch. The first stage's gates are charged by the leg input, not
    by VDDD, so they are left out.
    """
    total = 0.0
    for chain, switch_um, switch_gate in ((design.pull_up, design.wp_um, caps.gate_p),
                                          (design.pull_down, design.wn_um, caps.gate_n)):
        widths = chain.widths
        for stage, (wn, wp) in enumerate(widths):
            total += wn * caps.drain_n + wp * caps.drain_p
            if stage + 1 < len(widths):
                next_wn, next_wp = widths[stage + 1]
                total += next_wn * caps.gate_n + next_wp * caps.gate_p
            else:
                total += switch_um * switch_gate
    return 2 * total


# parameter text

def parse_value(text, name="value"):
    """A number with an optional SPICE suffix (4.7p, 800meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", str(text),
                         re.IGNORECASE)
    if not match:
        raise ModelError(f"{name} '{text}' is no number")
    value = float(match[1]) * (SUFFIXES[match[2].lower()] if match[2] else 1.0)
    if not math.isfinite(value):
        raise ModelError(f"{name} '{text}' is not finite")
    return value


def parse_angle(text, name="angle"):
    """Radians, or a multiple of pi such as 0.1pi."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)?\s*\*?\s*pi\s*", str(text), re.IGNORECASE)
    if match:
        return (float(match[1]) if match[1] else 1.0) * math.pi
    return parse_value(text, name)


def tau_from_edge(t_10_90_s, f_hz):
    """Model tau (the whole linear ramp, radians) from a 10-90% time."""
    return 2 * math.pi * f_hz * t_10_90_s / 0.8
