"""Watchdog on hung bench runs"""

import functools
import os
import time
from pathlib import Path

import optuna
import pytest

import study_helpers as helpers
from rimdrive import bench, space as spaces, study, trial

CASES = Path(__file__).resolve().parent / "cases"
WATCHDOG_S = 5


def fake_ngspice(folder, body):
    """An ngspice on PATH that writes its process id and then runs body."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\necho $$ >> {folder / 'pids'}\n{body}\n")
    program.chmod(0o755)
    return folder


def hung(folder):
    return fake_ngspice(folder, "exec sleep 600")


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return Path(f"/proc/{pid}/stat").read_text().split()[2] != "Z"


def pids(folder):
    return [int(line) for line in (folder / "pids").read_text().split()]


def test_hung_ngspice_is_stopped_with_its_corner_and_folder(tmp_path, monkeypatch):
    folder = hung(tmp_path / "bin")
    monkeypatch.setenv("PATH", os.pathsep.join([str(folder), os.environ["PATH"]]))
    began = time.monotonic()
    with pytest.raises(bench.BenchError) as caught:
        bench.run_periodic("ss_hot", netlist=CASES / "hbridge_ideal_source.spice", run_dir=tmp_path / "run",
                           no_switch_devices=True, watchdog=WATCHDOG_S)
    took = time.monotonic() - began
    print(f"{caught.value} after {took:.1f} s")
    assert str(caught.value).startswith("watchdog: the periodic runner at ss_hot in ")
    assert str(tmp_path / "run") in str(caught.value) and "ran past 5 s" in str(caught.value)
    assert took < 60
    time.sleep(0.5)
    assert pids(folder) and not any(alive(pid) for pid in pids(folder))


def test_run_that_ends_before_the_watchdog_keeps_its_own_verdict(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", "sleep 0.2\nexit 3")
    monkeypatch.setenv("PATH", os.pathsep.join([str(folder), os.environ["PATH"]]))
    with pytest.raises(bench.BenchError) as caught:
        bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_source.spice", run_dir=tmp_path / "run",
                           no_switch_devices=True, watchdog=WATCHDOG_S)
    print(caught.value)
    assert "watchdog" not in str(caught.value)
    assert str(caught.value).startswith("the periodic runner failed at tt")


@pytest.mark.parametrize("limit", [0, -5, float("nan"), float("inf"), "60", True])
def test_garbled_watchdog_is_refused(limit):
    with pytest.raises(trial.TrialError, match="the watchdog limit must be a positive number of seconds"):
        trial.setup(periodic_corners=["tt"], dsm_corners=[], watchdog=limit)


def test_study_goes_on_past_hung_trials(tmp_path):
    folder = hung(tmp_path / "bin")
    setup_ = trial.setup(periodic_corners=["tt"], dsm_corners=[], watchdog=WATCHDOG_S)
    space = spaces.load()
    plan = study.Plan(name="hung", budget=3, seed=1, workers=2, root=tmp_path / "studies")
    lines = []

    def report(entry):
        lines.append(entry.line())
        print(entry.line(), flush=True)

    result = study.run(plan, space.distributions(), ["eta_total"], functools.partial(
        helpers.evaluate_on_path, folder, setup_), enqueue=[space.baseline()], on_progress=report)

    trials = result.study.get_trials(deepcopy=False)
    assert [entry.state for entry in trials] == [optuna.trial.TrialState.COMPLETE] * 3
    assert result.best is None and not any(study.feasible(entry) for entry in trials)
    for entry in trials:
        failure = entry.user_attrs["failure"]
        assert f"periodic at tt in {plan.folder / f'trial_{entry.number:04d}' / 'periodic_tt'}" in failure
        assert "watchdog: the periodic runner at tt" in failure
    assert len(lines) == 3 and all("failed (" in line and "watchdog" in line for line in lines)
    assert len(pids(folder)) == 3 and not any(alive(pid) for pid in pids(folder))
