"""Bench runs outside signoff."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "periodic.py"
DSM_RUNNER = ROOT / "benches" / "dsm.py"
LIMITS = ROOT / "signoff" / "hbridge.limits.toml"
SCHEMATIC = ROOT / "build" / "cells" / "hbridge.spice"
RUNS = ROOT / "build" / "bench" / "periodic"
DSM_RUNS = ROOT / "build" / "bench" / "dsm"
KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# ngspice exits 0 after most of these in batch mode, so its log is read as well
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|simulation interrupted|"
                      r"no such vector|cannot open|not found", re.IGNORECASE)
SPEC_FIGURES = ("pout_dbm", "eta_drain_pct", "eta_total_pct", "shoot_through_pct", "t_sw_ps", "vds_peak_v",
                "soa_peak_v")
DSM_FIGURES = ("shoot_through_pct", "t_sw_ps", "vds_peak_v", "soa_peak_v")
# figures that need the block's devices, left out for a block without switch devices
DEVICE_FIGURES = ("shoot_through_pct", "soa_peak_v")
# spec figures that each runner prints, by bench
PRINTED = {"periodic": SPEC_FIGURES, "dsm": DSM_FIGURES}


class BenchError(RuntimeError):
    """A standalone bench run that failed or printed no usable figures."""


@dataclass(frozen=True)
class Run:
    figures: dict
    seconds: float
    run_dir: Path


def corner(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            return entry
    known = ", ".join(entry["name"] for entry in corners)
    raise BenchError(f"no corner {name} in {limits} (it has {known})")


def corner_names(limits=LIMITS):
    """Names of the corners of a limits file, in file order."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise BenchError(f"no [[corner]] in {limits}")
    return tuple(entry["name"] for entry in corners)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("$PDK_ROOT is not set")
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise BenchError(f"{models} does not exist")
    return models


def header_text(entry, seed=None):
    models = kit_root() / "models" / "cornerMOSlv.lib"
    section = f"mos_{entry['process']}"
    lines = [f"* {entry['name']}" + ("" if seed is None else f" seed {seed}")]
    if seed is None:
        lines.append(f".lib {models} {section}")
    else:
        lines += [f".lib {models} {section}_mismatch", f".option seed={seed}"]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}", ""]
    return "\n".join(lines)


def ngspice_environment():
    """The environment of an ngspice run outside signoff, with the kit's PDK name set."""
    env = dict(os.environ)
    env.pop("SPICE_USERINIT_DIR", None)
    env["PDK"] = KIT
    return env


def stage_kit(run_dir, entry, seed=None):
    """Write the corner header and the kit's .spiceinit into a run folder."""
    (Path(run_dir) / "header.spice").write_text(header_text(entry, seed))
    shutil.copyfile(kit_root() / ".spiceinit", Path(run_dir) / ".spiceinit")


def run_ngspice(run_dir, deck, log_name=None, env=None):
    """Run one deck in batch mode in its own folder, on one thread (the deck sets num_threads).

    A non-zero exit or an error line in the log raises BenchError.
    """
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    log = run_dir / (log_name or f"{Path(deck).stem}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env)
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed in {run_dir}: {detail} (see {log.name})")
    return log


def parse_figures(text, required=()):
    """Figures from the runner's output. A garbled or missing figure raises BenchError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"the runner printed a line that is no figure: '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"figure {match[1]} has no number: '{match[2]}'") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise BenchError(f"the runner printed no {', '.join(missing)}")
    return found


def run_periodic(corner_name="tt", netlist=None, design_only=False, seed=None, run_dir=None,
                 no_switch_devices=False, runner_args=(), design=None, watchdog=None):
    """Run benches/periodic.py on a netlist at one corner, in its own run folder.

    no_switch_devices is for the ideal-source test block only, which has no
    channel currents to probe. design is the sizing file that gives a cascode
    leg's bias. watchdog is the most seconds the run may take (see run_runner).
    """
    args = list(runner_args) + (["--design", str(Path(design).resolve())] if design else [])
    required = SPEC_FIGURES
    if design_only:
        args.append("--design-only-figures")
    if no_switch_devices:
        args.append("--no-switch-devices")
        required = tuple(name for name in SPEC_FIGURES if name not in DEVICE_FIGURES)
    return run_runner(RUNNER, required, corner_name, netlist, run_dir or _default_dir(RUNS, corner_name, seed),
                      seed, args, watchdog)


def run_dsm(corner_name="tt", netlist=None, stream=None, run_dir=None, no_switch_devices=False, runner_args=(),
            parts=None, design=None, watchdog=None):
    """Run benches/dsm.py on a netlist at one corner, in its own run folder; parts names the parts to run."""
    args = list(runner_args) + (["--design", str(Path(design).resolve())] if design else [])
    required = DSM_FIGURES
    if stream is not None:
        args += ["--stream", str(Path(stream).resolve())]
    if parts:
        args += ["--parts", ",".join(parts)]
    if no_switch_devices:
        args.append("--no-switch-devices")
        required = tuple(name for name in DSM_FIGURES if name not in DEVICE_FIGURES)
    return run_runner(DSM_RUNNER, required, corner_name, netlist, run_dir or _default_dir(DSM_RUNS, corner_name),
                      None, args, watchdog)


def _default_dir(runs, corner_name, seed=None):
    run_dir = runs / (corner_name if seed is None else f"{corner_name}_seed{seed}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return run_dir


def check_watchdog(seconds):
    """A watchdog limit in seconds, or None for none."""
    if seconds is None:
        return None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
            or seconds <= 0:
        raise BenchError(f"the watchdog limit must be a positive number of seconds, not {seconds!r}")
    return seconds


def run_runner(script, required, corner_name, netlist, run_dir, seed=None, runner_args=(), watchdog=None):
    """Run a bench runner as signoff would, at one corner, in an empty run folder.

    With a watchdog, a run still going after that many seconds is stopped with its ngspice and raises
    BenchError, so that a hung simulation fails its trial instead of holding the study.
    """
    watchdog = check_watchdog(watchdog)
    entry = corner(corner_name)
    netlist = Path(netlist) if netlist else SCHEMATIC
    if not netlist.is_file():
        hint = " (run 'rimdrive netlist' first)" if netlist == SCHEMATIC else ""
        raise BenchError(f"{netlist} does not exist{hint}")

    # lay out the run folder
    run_dir = Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise BenchError(f"{run_dir} is not empty")
    run_dir.mkdir(parents=True, exist_ok=True)
    stage_kit(run_dir, entry, seed)
    shutil.copyfile(netlist, run_dir / "cells.spice")

    # set the environment that signoff would give
    env = ngspice_environment()
    env.update({
        "SIGNOFF_DIR": str(run_dir),
        "SIGNOFF_HEADER": str(run_dir / "header.spice"),
        "SIGNOFF_NETLIST": str(run_dir / "cells.spice"),
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_PROCESS": entry["process"],
        "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_TEMP": str(entry["temp"]),
        "SIGNOFF_SEED": "" if seed is None else str(seed),
    })

    # run, passing the runner's progress on as it comes
    command = [sys.executable, str(script), *runner_args]
    began = time.monotonic()
    messages = []
    with open(run_dir / "figures.txt", "w") as figures, open(run_dir / "runner.log", "w") as log:
        # Start the runner in a session of its own, so the watchdog stops its ngspice with it
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=figures, stderr=subprocess.PIPE, text=True,
                                   start_new_session=watchdog is not None)
        fired = threading.Event()
        timer = None
        if watchdog is not None:
            timer = threading.Timer(watchdog, _stop_group, args=(process, fired))
            timer.daemon = True
            timer.start()
        try:
            for line in process.stderr:
                log.write(line)
                messages.append(line.strip())
                print(f"[{corner_name}] {line.rstrip()}", file=sys.stderr, flush=True)
            status = process.wait()
        finally:
            if timer is not None:
                timer.cancel()
            _stop_group(process, fired)
    seconds = time.monotonic() - began
    if fired.is_set():
        text = (f"watchdog: the {script.stem} runner at {corner_name} in {run_dir} ran past {watchdog:g} s "
                f"and was stopped with its ngspice")
        print(f"[{corner_name}] {text}", file=sys.stderr, flush=True)
        raise BenchError(text)
    if status != 0:
        last = messages[-1] if messages else "no message"
        raise BenchError(f"the {script.stem} runner failed at {corner_name}: {last}")
    return Run(parse_figures((run_dir / "figures.txt").read_text(), required), seconds, run_dir)


def _stop_group(process, fired):
    """Kill a runner that still runs and every process of its session."""
    if process.poll() is not None:
        return
    fired.set()
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        process.kill()
