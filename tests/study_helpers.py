"""Stand-in evaluators and worker for the study tests"""

import argparse
import functools
import json
import math
import os
import signal
import time
from pathlib import Path

import optuna

from rimdrive import study

DISTRIBUTIONS = {
    "w_n_um": optuna.distributions.FloatDistribution(100.0, 800.0),
    "w_p_um": optuna.distributions.FloatDistribution(250.0, 2000.0),
    "stages": optuna.distributions.IntDistribution(3, 9, step=2),
}
HAND_CUT = {"w_n_um": 400.0, "w_p_um": 1000.0, "stages": 5}
CONSTRAINTS = ("shoot_through", "vds_peak")
LOG = "evaluations.log"
SLOW_S = 0.8
WORKERS = 2
GATE_POLLS = 600
GATE_POLL_S = 0.1


def figure(params):
    value = 0.8 - ((params["w_n_um"] - 420.0) / 700.0) ** 2 - ((params["w_p_um"] - 1100.0) / 1750.0) ** 2
    value -= 0.01 * abs(params["stages"] - 5)
    constraints = (params["w_n_um"] / params["w_p_um"] - 0.6, 0.2 - params["w_p_um"] / 2000.0)
    return value, constraints


def _log(params, run_dir):
    line = f"{Path(run_dir).name} {json.dumps(params, sort_keys=True)}\n"
    descriptor = os.open(Path(run_dir).parent / LOG, os.O_WRONLY | os.O_APPEND | os.O_CREAT)
    try:
        os.write(descriptor, line.encode())
    finally:
        os.close(descriptor)


def evaluate(params, run_dir):
    value, constraints = figure(params)
    _log(params, run_dir)
    return study.Outcome(value, constraints, {"eta_total": value})


def evaluate_scaled(scale, params, run_dir):
    value, constraints = figure(params)
    return study.Outcome(scale * value, constraints, {"eta_total": value})


def evaluate_slow(params, run_dir):
    (Path(run_dir) / "started").write_text("")
    time.sleep(SLOW_S)
    value, constraints = figure(params)
    _log(params, run_dir)
    return study.Outcome(value, constraints, {"eta_total": value})


def evaluate_gated(gate, params, run_dir):
    # Wait for the test to open the gate, so the worker stays live while a second process starts
    for _ in range(GATE_POLLS):
        if Path(gate).exists():
            break
        time.sleep(GATE_POLL_S)
    return evaluate(params, run_dir)


def evaluate_descriptors(params, run_dir):
    # list what this trial process holds open
    targets = [os.readlink(f"/proc/self/fd/{name}") for name in os.listdir("/proc/self/fd")
               if os.path.islink(f"/proc/self/fd/{name}")]
    (Path(run_dir) / "descriptors").write_text("\n".join(targets) + "\n")
    return evaluate(params, run_dir)


def evaluate_faulty(params, run_dir):
    number = int(Path(run_dir).name.split("_")[1])
    value, constraints = figure(params)
    if number == 1:
        raise RuntimeError("bench exploded")
    if number == 2:
        return study.Outcome(0.99, (-1.0, -1.0), {"eta_total": 0.99}, failure="ngspice did not converge")
    if number == 3:
        os.kill(os.getpid(), signal.SIGKILL)
    if number == 4:
        os._exit(3)
    if number == 5:
        return study.Outcome(math.nan, constraints)
    if number == 6:
        return study.Outcome(0.9, (-1.0,))
    if number == 7:
        return {"value": 0.9}
    if number == 8:
        return study.Outcome(0.9, constraints, figures={"wave": object()})
    return study.Outcome(value, constraints, {"eta_total": value})


def evaluate_on_path(folder, setup_, params, run_dir):
    """A real trial with the programs of folder first on PATH, such as a fake ngspice."""
    from rimdrive import trial

    os.environ["PATH"] = os.pathsep.join([str(folder), os.environ["PATH"]])
    return trial.evaluate(setup_, params, run_dir)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--storage", required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--root", required=True)
    parser.add_argument("--budget", type=int, required=True)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--worker", type=int)
    parser.add_argument("--gate", help="file whose creation lets the trials finish")
    args = parser.parse_args()

    plan = study.Plan(name=args.name, budget=args.budget, seed=args.seed, workers=args.workers, storage=args.storage,
                      root=Path(args.root), heartbeat=1, grace=4)

    def report(line):
        print(line.line(), flush=True)

    chosen = evaluate_slow if args.gate is None else functools.partial(evaluate_gated, args.gate)
    result = study.run(plan, DISTRIBUTIONS, CONSTRAINTS, chosen, enqueue=[HAND_CUT], on_progress=report,
                       worker=args.worker)
    print(f"worker {result.worker} done, record {json.dumps(result.record)}", flush=True)
