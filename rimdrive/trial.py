"""Sizing trial evaluation."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import area, bench, netlist, parasitics, rows, sizing, space as spaces
from .study import Outcome

ROOT = bench.ROOT
PATTERN_PARTS = ("rise_b", "rise_a", "fall_a", "fall_b")
OBJECTIVE = "periodic.eta_total_pct"

# waveform tables of the bench runs, removed once their figures are read
WAVES = ("periodic.txt", "dsm.txt", "switches.txt")

# A trial's runs that ngspice stops with a timestep too small run once more with shunts, which sign-off does not do
SECOND_RUN_ARGS = ("--second-run",)


class TrialError(RuntimeError):
    """A trial that can't be set up."""


@dataclass(frozen=True)
class Setup:
    """What every trial of a study runs, in a form that crosses to a worker process."""
    space: str = str(spaces.SPACE)
    sizing: str = str(spaces.DESIGN)
    limits: str = str(bench.LIMITS)
    parasitics: str = str(parasitics.PARASITICS)
    periodic_corners: tuple = ()
    dsm_corners: tuple = ()
    parts: tuple = PATTERN_PARTS
    stream: str = str(ROOT / "tests" / "cases" / "dsm_signoff.stream")
    keep_waves: bool = False
    style: str = "single"
    watchdog: float | None = None

    def judges(self, row):
        """True for a row that a trial of this setup judges or estimates."""
        kind, _ = row.source(self.style)
        if kind == rows.ESTIMATED:
            return True
        return kind == rows.JUDGED and bool(self.corners(row))

    def corners(self, row):
        """The corners at which a trial judges a row."""
        planned = self.periodic_corners if row.bench == "periodic" else self.dsm_corners
        if row.corners:
            planned = tuple(corner for corner in planned if corner in row.corners)
        return planned


def setup(space=None, sizing_path=None, limits=None, parasitics_path=None, periodic_corners=None, dsm_corners=None,
          keep_waves=False, watchdog=None):
    """A checked Setup: every corner named must be a corner of the limits file.

    watchdog is the most seconds one bench run of a trial may take before it is stopped and fails the trial.
    """
    limits = str(limits or bench.LIMITS)
    known = bench.corner_names(limits)
    periodic_corners = tuple(periodic_corners or known)
    dsm_corners = tuple(spaces.stream_corners(space or spaces.SPACE) if dsm_corners is None else dsm_corners)
    unknown = [corner for corner in (*periodic_corners, *dsm_corners) if corner not in known]
    if unknown:
        raise TrialError(f"no corner {', '.join(unknown)} in {limits} (it has {', '.join(known)})")
    if not periodic_corners:
        raise TrialError("a trial needs at least one periodic corner")
    try:
        style = sizing.load(sizing_path or spaces.DESIGN, limits).style
    except sizing.SizingError as error:
        raise TrialError(f"base sizing: {error}") from None
    try:
        watchdog = bench.check_watchdog(watchdog)
    except bench.BenchError as error:
        raise TrialError(str(error)) from None
    return Setup(str(space or spaces.SPACE), str(sizing_path or spaces.DESIGN), limits,
                 str(parasitics_path or parasitics.PARASITICS), periodic_corners, dsm_corners,
                 keep_waves=keep_waves, style=style, watchdog=watchdog)


@dataclass
class Result:
    figures: dict = field(default_factory=dict)     # figure -> {corner: value}
    failures: list = field(default_factory=list)

    def add(self, bench_name, corner, values):
        for name, value in values.items():
            self.figures.setdefault(f"{bench_name}.{name}", {})[corner] = value


def judge(setup_, result, margins, limits_rows):
    """(objective, constraints, worst) of a trial's figures; worst maps a row to (corner, value, violation)."""
    worst = {}
    constraints = []
    for row in limits_rows:
        if not setup_.judges(row):
            continue
        kind, _ = row.source(setup_.style)
        if row.name not in margins:
            raise TrialError(f"row {row.name} has no margin in {setup_.space}")
        margin = margins[row.name][0]
        values = result.figures.get(row.figure, {})
        if kind == rows.JUDGED:
            wanted = setup_.corners(row)
            missing = [corner for corner in wanted if corner not in values]
            if missing:
                raise TrialError(f"row {row.name}: no {row.figure} at {', '.join(missing)}")
            values = {corner: values[corner] for corner in wanted}
        corner, value = row.worst(values)
        violation = row.violation(value, margin)
        worst[row.name] = (corner, value, violation)
        constraints.append(violation)

    efficiency = result.figures.get(OBJECTIVE, {})
    missing = [corner for corner in setup_.periodic_corners if corner not in efficiency]
    if missing:
        raise TrialError(f"no {OBJECTIVE} at {', '.join(missing)}")
    objective = min(efficiency[corner] for corner in setup_.periodic_corners)
    return objective, tuple(constraints), worst


def _clear_waves(run_dir):
    for name in WAVES:
        path = Path(run_dir) / name
        if path.exists():
            path.unlink()


def simulate(setup_, cell, run_dir, design=None):
    """Run every bench of a trial on a cell netlist; a failed run is kept in the result, not raised.

    design is the trial's sizing file, which gives a cascode leg's bias.
    """
    result = Result()
    plan = [("periodic", corner) for corner in setup_.periodic_corners]
    plan += [("dsm", corner) for corner in setup_.dsm_corners]
    for bench_name, corner in plan:
        folder = Path(run_dir) / f"{bench_name}_{corner}"
        try:
            if bench_name == "periodic":
                run = bench.run_periodic(corner, netlist=cell, run_dir=folder, design=design,
                                         watchdog=setup_.watchdog, runner_args=SECOND_RUN_ARGS)
            else:
                run = bench.run_dsm(corner, netlist=cell, stream=setup_.stream, run_dir=folder, parts=setup_.parts,
                                    design=design, watchdog=setup_.watchdog, runner_args=SECOND_RUN_ARGS)
        except (bench.BenchError, OSError) as error:
            result.failures.append(f"{bench_name} at {corner} in {folder}: {error}")
            continue
        result.add(bench_name, corner, run.figures)
        if not setup_.keep_waves:
            _clear_waves(folder)
    return result


def write_cell(setup_, params, run_dir, run):
    """Write the trial's sizing file and its netlist with the estimated layout capacitance; return the design."""
    space = spaces.load(setup_.space, setup_.sizing, setup_.limits)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sizing_file = run_dir / "hbridge.toml"
    sizing_file.write_text(space.sizing_text(params, run))
    design = sizing.load(sizing_file)
    cell = run_dir / "hbridge.spice"
    cell.write_text(parasitics.netlist_with_parasitics(netlist.text(design), design,
                                                       parasitics.load(setup_.parasitics, design.style)))
    return space, design, cell


def evaluate(setup_, params, run_dir):
    """Run one trial in its own folder and judge every row that a study judges or estimates."""
    run_dir = Path(run_dir)
    try:
        space, design, cell = write_cell(setup_, params, run_dir, f"trial in {run_dir.as_posix()}")
        result = simulate(setup_, cell, run_dir, design.path)
        calibration = area.load(setup_.parasitics, design.style)
        result.add("hbridge", "estimate", {"area_um2": area.estimate_um2(design, calibration)})
        if result.failures:
            return Outcome(0.0, (), {"failures": result.failures}, "; ".join(result.failures))
        objective, constraints, worst = judge(setup_, result, space.margins, rows.read(setup_.limits))
    except (spaces.SpaceError, sizing.SizingError, parasitics.ParasiticsError, area.AreaError, rows.RowError,
            TrialError) as error:
        return Outcome(0.0, (), {}, str(error))
    if not math.isfinite(objective):
        return Outcome(0.0, (), {}, f"{OBJECTIVE} is not finite ({objective!r})")
    figures = {"worst": {name: list(entry) for name, entry in worst.items()}, "figures": result.figures}
    return Outcome(objective, constraints, figures, None)
