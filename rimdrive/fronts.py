"""Fronts of sizing studies"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, rows, size

ROOT = Path("build/studies")
DEFAULT_X = "dsm_shoot_through"
DEFAULT_Y = "dsm_soa_peak"
DEFAULT_STUDY = "hbridge"
FAILED = "failed"
SENSES = {"max": "minimised", "min": "maximised"}


class FrontError(size.SizeError):
    """A front that can't be read, drawn or asked for."""


@dataclass(frozen=True)
class Quantity:
    """A row's worst-corner value, or the figure of a row at one corner."""
    text: str
    row: rows.Row
    corner: str | None = None

    @property
    def sense(self):
        return self.row.sense

    @property
    def unit(self):
        return self.row.unit

    @property
    def limit(self):
        return self.row.limit

    @property
    def label(self):
        name = self.text if self.corner is None else f"{self.row.figure} at {self.corner}"
        return f"{name} ({self.unit})" if self.unit else name

    def value(self, figures):
        """(value, None) from a trial's figures, or (None, reason) when the trial has no usable value."""
        figures = figures if isinstance(figures, dict) else {}
        if self.corner is None:
            entry = _table(figures.get("worst")).get(self.row.name)
            found = entry[1] if isinstance(entry, (list, tuple)) and len(entry) == 3 else None
        else:
            found = _table(_table(figures.get("figures")).get(self.row.figure)).get(self.corner)
        if found is None:
            return None, f"without {self.text}"
        if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
            return None, f"with {self.text} not a finite number"
        return float(found), None


@dataclass(frozen=True)
class Point:
    number: int
    x: float
    y: float
    feasible: bool


@dataclass
class Front:
    """The trials of one study seen on two quantities."""
    study: str
    url: str
    x: Quantity
    y: Quantity
    finished: int = 0
    points: list = field(default_factory=list)
    front: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)     # reason -> trial numbers

    @property
    def left(self):
        return sum(len(numbers) for numbers in self.left_out.values())


def _table(value):
    return value if isinstance(value, dict) else {}


# quantities

def quantity(text, limits=bench.LIMITS):
    """The quantity named by a row (its worst corner) or by BENCH.FIGURE@CORNER, checked against the limits file."""
    row_list = rows.read(limits)
    if "@" not in text:
        for row in row_list:
            if row.name == text:
                return Quantity(text, row)
        raise FrontError(f"unknown quantity {text!r}: {limits} has no row of that name "
                         f"(give a row name or BENCH.FIGURE@CORNER)")

    figure, corner = text.rsplit("@", 1)
    matching = [row for row in row_list if row.figure == figure]
    if not matching:
        raise FrontError(f"unknown quantity {text!r}: no row of {limits} has the figure {figure!r}")
    corners = bench.corner_names(limits)
    if corner not in corners:
        raise FrontError(f"unknown quantity {text!r}: no corner {corner!r} in {limits} "
                         f"(it has {', '.join(corners)})")
    senses = {row.sense for row in matching}
    if len(senses) > 1:
        raise FrontError(f"quantity {text!r} has no sense: the rows {', '.join(row.name for row in matching)} "
                         f"of its figure bound it from both sides")
    return Quantity(text, matching[0], corner)


# fronts

def front(points, x_sense="max", y_sense="max"):
    """The points that no other point beats on both axes, sorted by x.

    A sense is that of a row: the value of a max row is minimised and that of a min row maximised.
    Of points equal on both axes only the one of the lowest trial number is kept.
    """
    signs = {"max": 1.0, "min": -1.0}
    for sense in (x_sense, y_sense):
        if sense not in signs:
            raise FrontError(f"sense must be max or min, got {sense!r}")

    # sweep in order of x cost and keep each point that lowers the y cost
    ordered = sorted(points, key=lambda point: (signs[x_sense] * point.x, signs[y_sense] * point.y, point.number))
    kept = []
    lowest = math.inf
    for point in ordered:
        cost = signs[y_sense] * point.y
        if cost < lowest:
            kept.append(point)
            lowest = cost
    return sorted(kept, key=lambda point: (point.x, point.number))


def collect(name, trials, x, y, url=""):
    """The front of the finished trials of one study, with every trial left out and why."""
    from optuna.trial import TrialState

    from .study import feasible

    finished = sorted((trial for trial in trials if trial.state == TrialState.COMPLETE), key=lambda trial: trial.number)
    found = Front(name, url, x, y, finished=len(finished))

    # sort each trial into used or left out
    for trial in finished:
        if trial.user_attrs.get("failure") is not None:
            found.left_out.setdefault(FAILED, []).append(trial.number)
            continue
        figures = trial.user_attrs.get("figures")
        x_value, reason = x.value(figures)
        if reason is None:
            y_value, reason = y.value(figures)
        if reason is not None:
            found.left_out.setdefault(reason, []).append(trial.number)
            continue
        found.points.append(Point(trial.number, x_value, y_value, feasible(trial)))

    where = f" in {url}" if url else ""
    if not finished or len(found.left_out.get(FAILED, [])) == len(finished):
        raise FrontError(f"study {name}{where} has no finished trial without a failure "
                         f"({len(finished)} finished, {len(found.left_out.get(FAILED, []))} failed)")
    found.front = front(found.points, x.sense, y.sense)
    return found


def source(text, root=ROOT):
    """(name, URL) of NAME or NAME=URL; a bare name is the SQLite file of its folder under root."""
    from .study import NAME

    name, _, url = text.partition("=")
    if not NAME.fullmatch(name):
        raise FrontError(f"study name {name!r} must be letters, digits, '_', '-' or '.' (give NAME or NAME=URL)")
    return name, url or f"sqlite:///{Path(root) / name / 'study.db'}"


def load(name, url):
    """The trials of a study in its storage, read without changing the storage."""
    import optuna
    import sqlalchemy

    from .study import public_url

    try:
        shown = public_url(url)
        parts = sqlalchemy.engine.make_url(url)
    except (sqlalchemy.exc.ArgumentError, ValueError) as error:
        raise FrontError(f"study {name}: {url!r} is not a storage URL ({error})") from None

    # Check the SQLite file first, because opening a missing one would create an empty database.
    sqlite = parts.get_backend_name() == "sqlite"
    if sqlite and parts.database not in (None, "", ":memory:") and not Path(parts.database).is_file():
        raise FrontError(f"study {name}: no study database {parts.database}")

    try:
        storage = optuna.storages.RDBStorage(url, engine_kwargs={"connect_args": {"timeout": 60}} if sqlite else None,
                                             skip_table_creation=True)
        names = optuna.get_all_study_names(storage)
        if name in names:
            return optuna.load_study(study_name=name, storage=storage).get_trials(deepcopy=False)
    except (sqlalchemy.exc.SQLAlchemyError, ImportError, RuntimeError, KeyError) as error:
        raise FrontError(f"study {name}: can't read {shown} ({error})") from None
    raise FrontError(f"{shown} holds no study {name} (it holds {', '.join(names) or 'none'})")


def read(name, url, x, y):
    """The front of one study in its storage."""
    from .study import public_url

    trials = load(name, url)
    return collect(name, trials, x, y, public_url(url))


# report

def summary_line(found):
    """Finished, used and left-out trials of a front in one line."""
    parts = []
    for reason, numbers in sorted(found.left_out.items(), key=lambda item: (item[0] != FAILED, item[0])):
        text = f"{len(numbers)} {reason}"
        if reason != FAILED:
            text += f" (trial{'s' if len(numbers) > 1 else ''} {', '.join(str(number) for number in numbers)})"
        parts.append(text)
    left = f"{found.left} left out: {', '.join(parts)}" if parts else "none left out"
    return (f"Study {found.study}: {found.finished} finished trials, {len(found.points)} used, "
            f"{len(found.front)} on the front, {left}")


def table(found):
    """The front as a Markdown table, followed by its summary line."""
    lines = [f"| Trial | {found.x.label} | {found.y.label} | Feasible |", "|---|---|---|---|"]
    for point in found.front:
        lines.append(f"| {point.number} | {point.x:.4g} | {point.y:.4g} | {'yes' if point.feasible else 'no'} |")
    return "\n".join(lines) + "\n\n" + summary_line(found)


def plot(fronts, path):
    """Draw every usable trial and the front of each study, and write a PNG."""
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError as error:
        raise FrontError(f"the plot needs matplotlib, the package's plot extra ({error})") from None
    if not fronts:
        raise FrontError("no front to plot")
    x, y = fronts[0].x, fronts[0].y
    if any(found.x != x or found.y != y for found in fronts):
        raise FrontError("the fronts of one plot must be taken on the same two quantities")

    # Draw on a figure of its own with the Agg canvas, so no pyplot state or display is touched.
    figure = Figure(figsize=(7.0, 5.0), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    # draw the trials and the front of each study in a colour of its own
    for index, found in enumerate(fronts):
        colour = f"C{index % 10}"
        axes.scatter([point.x for point in found.points], [point.y for point in found.points], s=16, color=colour,
                     alpha=0.3, linewidths=0)
        axes.plot([point.x for point in found.front], [point.y for point in found.front], color=colour, marker="o",
                  markersize=5, label=f"{found.study} ({len(found.front)} of {len(found.points)} trials)")

    # mark the row limits
    axes.axvline(x.limit, color="0.4", linestyle="--", linewidth=1, label=f"{x.row.name} limit {x.limit:g} {x.unit}")
    axes.axhline(y.limit, color="0.4", linestyle=":", linewidth=1, label=f"{y.row.name} limit {y.limit:g} {y.unit}")

    axes.set_xlabel(x.label)
    axes.set_ylabel(y.label)
    axes.set_title(f"Front of {y.text} against {x.text}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")

    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, format="png", dpi=150)
    except OSError as error:
        raise FrontError(f"can't write {path} ({error.strerror or error})") from None
    return path


# command

def add_parser(commands):
    command = commands.add_parser("fronts", help="the front of two rows or figures over the trials of sizing studies")
    command.add_argument("--study", action="append", metavar="NAME[=URL]",
                         help="study and its RDB URL (repeat; default hbridge, URL default: the SQLite file of the "
                              "study's folder)")
    command.add_argument("--root", default=str(ROOT), help="folder of the studies (default build/studies)")
    command.add_argument("--x", default=DEFAULT_X, metavar="QUANTITY",
                         help=f"a row's worst-corner value or BENCH.FIGURE@CORNER (default {DEFAULT_X})")
    command.add_argument("--y", default=DEFAULT_Y, metavar="QUANTITY",
                         help=f"a row's worst-corner value or BENCH.FIGURE@CORNER (default {DEFAULT_Y})")
    command.add_argument("--png", help="write the plot to this PNG file")
    command.add_argument("--limits", default=str(bench.LIMITS),
                         help="limits file of the rows (default signoff/hbridge.limits.toml)")
    command.set_defaults(run=run)
    return command


def run(args):
    try:
        x = quantity(args.x, args.limits)
        y = quantity(args.y, args.limits)
    except rows.RowError as error:
        raise FrontError(str(error)) from None
    sources = [source(text, args.root) for text in args.study or [DEFAULT_STUDY]]
    found = [read(name, url, x, y) for name, url in sources]

    # refuse a study without a usable trial
    for entry in found:
        if not entry.points:
            raise FrontError(f"study {entry.study} in {entry.url} has no trial with both {x.text} and {y.text}: "
                             f"{summary_line(entry)}")

    # print one table per study
    for index, entry in enumerate(found):
        if index:
            print()
        print(f"Front of study {entry.study} ({entry.url}), {x.text} {SENSES[x.sense]} and {y.text} "
              f"{SENSES[y.sense]}:")
        print()
        print(table(entry))
    if args.png:
        plot(found, args.png)
        print(f"rimdrive fronts: wrote {args.png}", file=sys.stderr)
