"""Reading SPICE netlists."""

import math
import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(word):
    """A number with an optional SPICE suffix (1.9p, 10.38u), or None when the word is none."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        return None
    scale = 1.0
    if match[2]:
        scale = SUFFIXES.get(match[2][0].lower())
        if scale is None or match[2].lower().startswith("meg"):
            return None
    number = float(match[1]) * scale
    return number if math.isfinite(number) else None


def logical_lines(text):
    """Logical lines of a SPICE file, continuations joined, with their first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined
