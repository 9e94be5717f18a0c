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
    "single_leg": [
        "Deliberate test bug: single_leg.",
        "This patch is meant for signoff's faults check, which applies it to a copy of the project, never to the project.",
        "The sizing file's leg style becomes single, so each side is one device of the rail-side switch width,",
        "driven by the same chains. The [cascode] table is removed as well, because the sizing reader refuses",
        "a [cascode] table in a single-leg file, and the cell's ports in the cascode's sign-off configuration lose",
        "VBP and VBN, because a single leg has no bias pins.",
        "It is made from {design} and {config} by tests/faults/make_patches.py.",
    ],
}
MODEL = "rimdrive/model.py"
CASCODE_CONFIG = "signoff/hbridge_cascode.toml"


class PatchError(ValueError):
    """A file that a fault's patch can't be made from."""


def _tables(text):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PatchError(f"not a readable TOML file ({error})") from None


def _table_starts(lines):
    """(table name, first line) of the part before the first table and of every table, comments above it included."""
    starts = [(None, 0)]
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[([^\[\]]+)\]", line)
        if header:
            start = index
            while start > starts[-1][1] and lines[start - 1].lstrip().startswith("#"):
                start -= 1
            starts.append((header[1].strip(), start))
    return starts


def equal_driver_ratio(text):
    """The sizing text with both chains' ratio lists set to their stage-by-stage geometric mean."""
    chains = _tables(text)["chains"]
    up, down = chains["pull_up"]["ratios"], chains["pull_down"]["ratios"]
    if len(up) != len(down):
        raise PatchError("the chains have unequal stage counts, so no stage-by-stage mean exists")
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
        raise PatchError(f"found {changed} chain ratio lines, expected 2")
    return "".join(lines)


def printed_eq8(text):
    """The model text with the 1/pi of equation (8) dropped."""
    pattern = re.compile(r"(?m)^(\s*supply = params\.vdd \* current \* math\.sin\(duty_rad\)) / math\.pi$")
    faulty, count = pattern.subn(r"\1", text)
    if count != 1:
        raise PatchError(f"found {count} lines of equation (8) in the model, expected 1")
    return faulty


def single_leg(text):
    """The sizing text with leg.style set to single and the [cascode] table left out."""
    leg = _tables(text).get("leg")
    if not isinstance(leg, dict):
        raise PatchError("the sizing file has no [leg] table, so it has no leg style to make single")
    if leg.get("style") == "single":
        raise PatchError("the sizing file's leg style is already single")

    lines = text.splitlines(keepends=True)
    starts = _table_starts(lines)
    ends = [start for _, start in starts[1:]] + [len(lines)]
    kept, changed = [], 0
    for (table, start), end in zip(starts, ends):
        if table == "cascode" or (table or "").startswith("cascode."):
            continue
        for line in lines[start:end]:
            if table == "leg" and re.match(r"\s*style\s*=", line):
                line = 'style = "single"\n'
                changed += 1
            kept.append(line)
    if changed != 1:
        raise PatchError(f"found {changed} style lines in [leg], expected 1")

    # drop the blank lines left above a [cascode] table that closed the file
    while kept and not kept[-1].strip():
        kept.pop()
    return "".join(kept)


def without_bias_ports(text):
    """The sign-off configuration text with VBP and VBN taken off the cell's ports."""
    pattern = re.compile(r'(?m)^(ports = "[^"]*) VBP VBN"$')
    faulty, count = pattern.subn(r'\1"', text)
    if count != 1:
        raise PatchError(f"found {count} port lists that end in VBP VBN, expected 1")
    return faulty


def diff_of(name, path, change):
    try:
        original = Path(path).read_text()
    except OSError as error:
        raise PatchError(f"{name}: can't read {path} ({error.strerror})") from None
    try:
        faulty = change(original)
    except PatchError as error:
        raise PatchError(f"{name}: {path}: {error}") from None
    return "".join(difflib.unified_diff(original.splitlines(keepends=True), faulty.splitlines(keepends=True),
                                        f"a/{path}", f"b/{path}"))


def patch(name, design, cascode, config=CASCODE_CONFIG):
    if name == "single_leg":
        header = [line.format(design=cascode, config=config) for line in HEADER[name]]
        body = diff_of(name, cascode, single_leg) + diff_of(name, config, without_bias_ports)
        return "".join(f"{line}\n" for line in header) + "\n" + body

    changed = {"equal_driver_ratio": design, "printed_eq8": MODEL}[name]
    try:
        original = Path(changed).read_text()
    except OSError as error:
        raise PatchError(f"{name}: can't read {changed} ({error.strerror})") from None
    try:
        faulty = {"equal_driver_ratio": equal_driver_ratio, "printed_eq8": printed_eq8}[name](original)
    except PatchError as error:
        raise PatchError(f"{name}: {changed}: {error}") from None
    diff = difflib.unified_diff(original.splitlines(keepends=True), faulty.splitlines(keepends=True),
                                f"a/{changed}", f"b/{changed}")
    header = [line.format(design=changed) for line in HEADER[name]]
    return "".join(f"{line}\n" for line in header) + "\n" + "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="design/hbridge.toml")
    parser.add_argument("--cascode", default="design/hbridge_cascode.toml", help="cascode sizing of single_leg")
    parser.add_argument("--out", default="tests/faults")
    parser.add_argument("--check", action="store_true", help="fail if a committed patch differs from a fresh one")
    parser.add_argument("--only", metavar="NAME", help="make this fault's patch alone")
    args = parser.parse_args(argv)
    if args.only is not None and args.only not in HEADER:
        print(f"make_patches: no planted fault {args.only} (there are {', '.join(HEADER)})", file=sys.stderr)
        return 2

    stale = []
    names = [args.only] if args.only else list(HEADER)
    for name in names:
        path = Path(args.out, f"{name}.patch")
        try:
            fresh = patch(name, args.design, args.cascode)
        except PatchError as error:
            print(f"make_patches: {error}", file=sys.stderr)
            return 1
        if args.check:
            if not path.exists() or path.read_text() != fresh:
                stale.append(str(path))
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(fresh)
        print(f"make_patches: wrote {path}", file=sys.stderr)
    if stale:
        print("make_patches: stale, rerun make faults: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
