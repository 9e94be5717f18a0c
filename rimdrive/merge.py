"""Parallel fingers of an extraction joined into one device each."""

from pathlib import Path

from . import spice

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHARED = ("ad", "as", "pd", "ps")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNITS = {"w": ("u", 1e6), "l": ("u", 1e6), "ad": ("p", 1e12), "as": ("p", 1e12), "pd": ("u", 1e6), "ps": ("u", 1e6)}


class MergeError(ValueError):
    """An extraction that can't be merged."""


def _device(path, number, words):
    """Name, terminals, model and parameters of one kit transistor line."""
    if len(words) < 7 or any("=" in word for word in words[1:6]):
        raise MergeError(f"{path}:{number}: can't read {' '.join(words)!r}, which needs four nets, a model and its sizes")
    name, drain, gate, source, bulk, model = words[:6]
    if model.lower() not in MODELS:
        raise MergeError(f"{path}:{number}: {name} is a {model}, and only {' and '.join(MODELS)} fingers are merged")

    params = {}
    for word in words[6:]:
        key, sign, text = word.partition("=")
        key = key.lower()
        if not sign or not key or key in params:
            raise MergeError(f"{path}:{number}: can't read {word!r} of {name}")
        if key in UNITS or key in ("ng", "m"):
            number_value = spice.value(text)
            if number_value is None or number_value < 0:
                raise MergeError(f"{path}:{number}: {name} has {key}={text}, which is no size")
            params[key] = number_value
        else:
            params[key] = text
    for key in ("w", "l"):
        if not params.get(key):
            raise MergeError(f"{path}:{number}: {name} has no {key}=")
    if params.pop("m", 1) != 1:
        raise MergeError(f"{path}:{number}: {name} carries m=, which the merge would hide; give each finger its own line")
    params["ng"] = params.get("ng", 1)
    if params["ng"] != int(params["ng"]) or params["ng"] < 1:
        raise MergeError(f"{path}:{number}: {name} has ng={params['ng']:g}, which is no finger count")
    return name, (drain, gate, source, bulk), model, params


def _key(terminals, model, params):
    """Devices with equal keys are equal fingers in parallel.

    A finger whose source area is 0 gets both diffusions from the kit's formula, so it is kept apart from
    fingers that give their own."""
    drain, gate, source, bulk = terminals
    fixed = tuple(sorted((key, value) for key, value in params.items() if key not in SHARED))
    return model, gate, bulk, tuple(sorted((drain, source))), params.get("as", 0.0) > 0, fixed


def _format(key, amount):
    suffix, scale = UNITS[key]
    return f"{amount * scale:.9g}{suffix}"


def merge(text, path="extraction"):
    """The extraction's text with every group of parallel fingers written as one device."""
    lines = spice.logical_lines(text)
    groups, order, kept = {}, [], []
    devices = 0
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            kept.append(("line", line))
            continue
        letter = words[0][0].upper()
        if letter in "CR":
            if len(words) < 4 or spice.value(words[3]) is None:
                raise MergeError(f"{path}:{number}: can't read {line.strip()!r}")
            kept.append(("line", line))
            continue
        if letter != "X":
            raise MergeError(f"{path}:{number}: {words[0]} is neither a kit transistor, a capacitor nor a resistor")

        name, terminals, model, params = _device(path, number, words)
        devices += 1
        key = _key(terminals, model, params)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "terminals": (key[3][0], terminals[1], key[3][1], terminals[3]),
                           "fixed": key[5], "count": 0, **{side: 0.0 for side in SHARED}}
            order.append(key)
            kept.append(("device", key))
        group = groups[key]
        group["count"] += 1

        # take the diffusion sizes to the drain and source of the merged device
        flipped = terminals[0] != group["terminals"][0]
        for side in SHARED:
            group[SIDES[side] if flipped else side] += params.get(side, 0.0)

    if not devices:
        raise MergeError(f"{path}: no transistor, so it is no extraction of the block")

    out = [f"* parallel fingers merged by rimdrive merge: {devices} devices into {len(order)}"]
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        fixed = [f"{key}={_format(key, value) if key in UNITS else f'{value:g}' if key == 'ng' else value}"
                 for key, value in group["fixed"]]
        shared = [f"{side}={_format(side, group[side] / group['count'])}" for side in SHARED]
        out.append(" ".join([group["name"], *group["terminals"], group["model"], *fixed, *shared,
                             f"m={group['count']}"]))
    return "\n".join(out) + "\n", devices, len(order)


def merge_file(extracted, out):
    extracted, out = Path(extracted), Path(out)
    try:
        text = extracted.read_text()
    except FileNotFoundError:
        raise MergeError(f"{extracted}: no such extracted netlist (signoff extract writes it)") from None
    except OSError as error:
        raise MergeError(f"{extracted}: can't read the extracted netlist ({error.strerror})") from None
    merged, devices, kept = merge(text, extracted)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(merged)
    return devices, kept
