"""Both benches of a sizing file at every corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, netlist, rows as limit_rows
from .arguments import whole

RUNS = bench.ROOT / "build" / "corners"


@dataclass
class Table:
    figures: dict = field(default_factory=dict)    # bench -> corner -> figures
    samples: dict = field(default_factory=dict)    # seed -> periodic figures at the mismatch corner
    failures: list = field(default_factory=list)


def run(design, corners=None, jobs=1, root=RUNS, stream=None, parts=None, limits=bench.LIMITS, say=None,
        samples=0, sample_corner="tt"):
    """Write the schematic of a sizing file and run the periodic and stream benches at every corner, and the
    periodic bench on mismatch seeds 1 to samples at sample_corner.

    A failed run is kept in the table's failures and never gives a figure.
    """
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    cell = root / "hbridge.spice"
    netlist.write(design, cell)
    corners = tuple(corners or bench.corner_names(limits))
    plan = [(name, corner, None) for name in ("periodic", "dsm") for corner in corners]
    plan += [("periodic", sample_corner, seed) for seed in range(1, samples + 1)]

    def one(task):
        name, corner, seed = task
        folder = root / (f"{name}_{corner}" if seed is None else f"{name}_{corner}_seed{seed}")
        if name == "periodic":
            return bench.run_periodic(corner, netlist=cell, run_dir=folder, design=design, seed=seed)
        return bench.run_dsm(corner, netlist=cell, stream=stream, run_dir=folder, parts=parts, design=design)

    table = Table()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (name, corner, seed), future in zip(plan, [pool.submit(one, task) for task in plan]):
            where = corner if seed is None else f"{corner} seed {seed}"
            try:
                result = future.result()
            except (bench.BenchError, OSError) as error:
                table.failures.append(f"{name} at {where}: {error}")
                continue
            if seed is None:
                table.figures.setdefault(name, {})[corner] = result.figures
            else:
                table.samples[seed] = result.figures
            if say:
                say(f"{name} at {where} took {result.seconds:.0f} s")
    return table


def row_lines(table, limits=bench.LIMITS):
    """Every row of the specification that the two benches judge, with its worst corner and margin."""
    header = ("row", "limit", *_corners(table), "worst", "margin", "")
    lines = [header]
    for row in limit_rows.read(limits):
        if row.bench not in limit_rows.TRIAL_BENCHES or row.stretch or (row.samples and not table.samples):
            continue
        if row.samples:
            values = {f"seed {seed}": figures[row.key] for seed, figures in table.samples.items()
                      if row.key in figures}
        else:
            values = {corner: figures[row.key] for corner, figures in table.figures.get(row.bench, {}).items()
                      if row.key in figures and (not row.corners or corner in row.corners)}
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g} {row.unit}".strip()
        shown = [f"{values[corner]:.4g}" if corner in values else "-" for corner in _corners(table)]
        if row.samples:
            shown = ["-"] * len(shown)
            if len(values) < row.samples:
                lines.append((row.name, limit, *shown, "-", "-", f"{len(values)} of {row.samples} samples run"))
                continue
        if not values:
            lines.append((row.name, limit, *shown, "-", "-", "no figure"))
            continue
        corner, worst = row.worst(values)
        margin = row.inside(worst)
        lines.append((row.name, limit, *shown, corner, f"{margin:+.4g}", "met" if margin >= 0 else "MISSED"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def _corners(table):
    found = []
    for by_corner in table.figures.values():
        found += [corner for corner in by_corner if corner not in found]
    return found


def add_parser(commands):
    command = commands.add_parser("corners", help="run the periodic and stream benches of a sizing file's "
                                                  "schematic at every corner and print the rows")
    command.add_argument("--design", default="design/hbridge.toml")
    command.add_argument("--corner", action="append", help="one corner (repeat; default every corner)")
    command.add_argument("--jobs", type=whole, default=1, help="ngspice runs side by side")
    command.add_argument("--run-dir", default=str(RUNS), help="folder of the runs (default build/corners)")
    command.add_argument("--parts", help="stream parts to run, names with commas between them (default every part)")
    command.add_argument("--show", default="", help="more figures to print by corner, names with commas")
    command.add_argument("--samples", type=whole, default=0,
                         help="also run the periodic bench on mismatch seeds 1 to N at tt, for the mismatch row")
    command.set_defaults(run=_run)


def _run(args):
    def say(message):
        print(f"rimdrive corners: {message}", file=sys.stderr, flush=True)

    table = run(args.design, args.corner, args.jobs, args.run_dir, parts=args.parts.split(",") if args.parts else None,
                say=say, samples=args.samples)
    for line in row_lines(table):
        print(line)
    for name in filter(None, args.show.split(",")):
        for bench_name, by_corner in table.figures.items():
            shown = [f"{corner} {figures[name]:.4g}" for corner, figures in by_corner.items() if name in figures]
            if shown:
                print(f"{bench_name}.{name}: {', '.join(shown)}")
    for failure in table.failures:
        print(f"rimdrive corners: failed: {failure}", file=sys.stderr)
    if table.failures:
        raise bench.BenchError(f"{len(table.failures)} runs failed")
