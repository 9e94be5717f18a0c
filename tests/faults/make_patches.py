#!/usr/bin/env python3
"""Planted fault patches, made from the files they change."""

import argparse
import difflib
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = {
    "equal_driver_ratio": [
        "Deliberate test bug: equal_driver_ratio.",
        "This patch is planted by signoff's faults check in a copy of the project and is never applied to it.",
        "Both driver chains get equal P/N ratios, stage by stage the geometric mean of the pull-up and",
        "pull-down ratios, so the skew that keeps the two switches from conducting together is gone.",
        "It is made from design/hbridge.toml by tests/faults/make_patches.py.",
    ],
    "printed_eq8": [
        "Deliberate test bug: printed_eq8.",
        "This patch is planted by signoff's faults check in a copy of the project and is never applied to it.",
        "The model's supply power of one half takes equation (8) of the H-bridge paper as printed, without",
        "the factor 1/pi of its integral, so the drain efficiency of the published set drops from 44.0% to 21.6%.",
        "It is made from rimdrive/model.py by tests/faults/make_patches.py.",
    ],
}
MODEL = "rimdrive/model.py"


def equal_driver_ratio(text):
    """The sizing text with both chains' ratio lists set to their stage-by-stage geometric mean."""
    chains = tomllib.loads(text)["chains"]
    up, down = chains["pull_up"]["ratios"], chains["pull_down"]["ratios"]
    if len(up) != len(down):
        raise ValueError("the chains have unequal stage counts, so no stage-by-stage mean exists")
    mean = [round(math.sqrt(a * b), 4) for a, b in zip(up, down)]
    listed = "[" + ", ".join(f"{value:g}" for value in mean) + "]"

    table, lines, changed = None, [], 0
    for line in text.splitlines(keepends=True):
        header = re.match(r"\s*\[([^\]]+)\]", line)
        if header:
            table = header[1].strip()
        if table in ("chains.pull_up", "chains.pull_down") and re.match(r"\s*ratios\s*=", line):
            line = f"ratios = {listed}\n"
            changed += 1
        lines.append(line)
    if changed != 2:
        raise ValueError(f"found {changed} chain ratio lines, expected 2")
    return "".join(lines)


def printed_eq8(text):
    """The model text with the 1/pi of equation (8) dropped."""
    pattern = re.compile(r"(?m)^(\s*supply = params\.vdd \* current \* math\.sin\(duty_rad\)) / math\.pi$")
    faulty, count = pattern.subn(r"\1", text)
    if count != 1:
        raise ValueError(f"found {count} lines of equation (8) in the model, expected 1")
    return faulty


def patch(name, design):
    changed = {"equal_driver_ratio": design, "printed_eq8": MODEL}[name]
    original = Path(changed).read_text()
    faulty = {"equal_driver_ratio": equal_driver_ratio, "printed_eq8": printed_eq8}[name](original)
    diff = difflib.unified_diff(original.splitlines(keepends=True), faulty.splitlines(keepends=True),
                                f"a/{changed}", f"b/{changed}")
    return "".join(f"{line}\n" for line in HEADER[name]) + "\n" + "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="design/hbridge.toml")
    parser.add_argument("--out", default="tests/faults")
    parser.add_argument("--check", action="store_true", help="fail if a committed patch differs from a fresh one")
    args = parser.parse_args(argv)

    stale = []
    for name in HEADER:
        path = Path(args.out, f"{name}.patch")
        fresh = patch(name, args.design)
        if args.check:
            if not path.exists() or path.read_text() != fresh:
                stale.append(str(path))
            continue
        path.write_text(fresh)
        print(f"make_patches: wrote {path}", file=sys.stderr)
    if stale:
        print("make_patches: stale, rerun make faults: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
