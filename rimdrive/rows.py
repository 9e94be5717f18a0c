"""Specification rows for a sizing study."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import bench, sizing

JUDGED = "judged"
ESTIMATED = "estimated"
SIGNOFF = "left to sign-off"
NOT_MEASURED = "not measured yet"

# benches a trial runs, and the figure of the area estimate
TRIAL_BENCHES = ("periodic", "dsm")
AREA_FIGURE = "hbridge.area_um2"


class RowError(ValueError):
    """A limits file, row or figure that a study can't judge."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple | None
    samples: int
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def key(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        return self.high if self.high is not None else self.low

    @property
    def sense(self):
        return "max" if self.high is not None else "min"

    def source(self, style="single"):
        """How a study of a leg style treats the row, with the reason."""
        if self.samples:
            return SIGNOFF, f"{self.samples} mismatch samples, run on the best sizing by sign-off"
        if self.stretch:
            return SIGNOFF, "stretch row of its own bench"
        if self.figure == AREA_FIGURE:
            return ESTIMATED, f"area formula fitted on the {style} leg's own layouts"
        printed = bench.PRINTED.get(self.bench)
        if printed is not None and self.key not in printed:
            return NOT_MEASURED, f"the {self.bench} bench does not print {self.key} yet"
        if self.bench == "periodic":
            return JUDGED, "periodic bench at every corner"
        if self.bench == "dsm":
            return JUDGED, "stream bench's pattern parts at the study's stream corners; the modulator segment is " \
                           "left to sign-off"
        return SIGNOFF, f"bench {self.bench} is not run by a trial"

    def bound(self, margin=0.0):
        """The limit moved inward by the margin."""
        return self.high - margin if self.sense == "max" else self.low + margin

    def inside(self, value, margin=0.0):
        """How far a value lies inside the bound, in the row's unit; below zero is missed."""
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RowError(f"row {self.name}: figure {self.figure} is not a finite number ({value!r})")
        if self.sense == "max":
            return self.bound(margin) - value
        return value - self.bound(margin)

    def violation(self, value, margin=0.0):
        """How far a value lies outside the bound, over the limit's size; zero or below is met."""
        return -self.inside(value, margin) / (abs(self.limit) or 1.0)

    def worst(self, values):
        """(corner, value) of the worst corner: the largest of a max row, the smallest of a min row."""
        if not values:
            raise RowError(f"row {self.name}: no figure at any corner")
        for corner, value in values.items():
            self.violation(value)
        pick = max if self.sense == "max" else min
        corner = pick(values, key=values.get)
        return corner, values[corner]


def read(limits=bench.LIMITS):
    """Every spec row of the limits file, in file order."""
    path = Path(limits)
    data = sizing.read_toml(path, "limits file", RowError)

    found = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        figure = entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise RowError(f"{path}: a spec row needs a name and a figure BENCH.KEY, got {entry!r}")
        low, high = entry.get("min"), entry.get("max")
        if (low is None) == (high is None):
            raise RowError(f"{path}: row {name} must have exactly one of min and max")
        for value in (low, high):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise RowError(f"{path}: row {name} has a limit that is not a number ({value!r})")
        corners = entry.get("corners")
        found.append(Row(name, figure, entry.get("unit", ""), low, high, tuple(corners) if corners else None,
                         int(entry.get("samples", 0)), bool(entry.get("stretch", False))))
    if not found:
        raise RowError(f"{path}: no [[spec]] rows")
    return found


def judged(rows, style="single"):
    return [row for row in rows if row.source(style)[0] == JUDGED]
