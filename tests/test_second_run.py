"""Second run of a deck that ngspice stops with a timestep too small"""

import os

import pytest

from rimdrive import bench, runner, trial

STOP = 'echo \'doAnalyses: TRAN:  Timestep too small; time = 4.59475e-08, timestep = 2.5e-24: trouble with node "outb"\''
DECK = "* test deck\n.include header.spice\n.tran 1p 1n\n.end\n"


def fake_ngspice(folder, body):
    """An ngspice on PATH that logs its deck and whether out.txt was there, writes out.txt and then runs body."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir(parents=True)
    program.write_text("#!/bin/sh\n"
                       f"if [ -e out.txt ]; then kept=yes; else kept=no; fi\n"
                       f"echo \"$2 $kept\" >> {folder / 'calls'}\n"
                       "echo first > out.txt\n"
                       f"{body}\n")
    program.chmod(0o755)
    return program.parent


def run(tmp_path, monkeypatch, body, second_run=True):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text(DECK)
    said = []
    try:
        again = runner.simulate(folder, "deck.sp", ("out.txt",), said.append, second_run=second_run)
    finally:
        calls = (tmp_path / "calls").read_text().split("\n")[:-1]
        print("calls:", calls, "said:", said)
    return again, calls, said, folder


def test_a_stopped_run_runs_again_with_shunts(tmp_path, monkeypatch):
    body = f'case "$2" in shunted_*) exit 0 ;; *) {STOP}; exit 1 ;; esac'
    again, calls, said, folder = run(tmp_path, monkeypatch, body)
    assert again is True
    assert calls == ["deck.sp no", "shunted_deck.sp no"]

    # the shunts go under the title, and the first log is kept
    assert (folder / "shunted_deck.sp").read_text() == "* test deck\n.options rshunt=1e12\n" + DECK.split("\n", 1)[1]
    assert "Timestep too small" in (folder / "ngspice_first.log").read_text()
    assert "Timestep too small" not in (folder / "ngspice.log").read_text()
    assert len(said) == 1 and "running shunted_deck.sp" in said[0] and "see ngspice.log" not in said[0]


def test_without_second_run_the_stop_fails_at_once(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        run(tmp_path, monkeypatch, f"{STOP}; exit 1", second_run=False)
    assert (tmp_path / "calls").read_text().split() == ["deck.sp", "no"]


def test_a_second_stop_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="after a first run that stopped the same way"):
        run(tmp_path, monkeypatch, f"{STOP}; exit 1")
    assert (tmp_path / "calls").read_text().split() == ["deck.sp", "no", "shunted_deck.sp", "no"]


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="singular matrix"):
        run(tmp_path, monkeypatch, "echo 'singular matrix: check node outa'; exit 1")
    assert (tmp_path / "calls").read_text().split() == ["deck.sp", "no"]


def test_a_clean_run_runs_once(tmp_path, monkeypatch):
    again, calls, said, _ = run(tmp_path, monkeypatch, "exit 0")
    assert again is False and calls == ["deck.sp no"] and said == []


def test_trials_ask_for_the_second_run(tmp_path, monkeypatch):
    asked = []

    def planted(corner_name, **options):
        asked.append(tuple(options.get("runner_args", ())))
        raise bench.BenchError("planted for the test")

    monkeypatch.setattr(bench, "run_periodic", planted)
    monkeypatch.setattr(bench, "run_dsm", planted)
    setup_ = trial.setup(periodic_corners=["tt"], dsm_corners=["ff_cold"])
    trial.simulate(setup_, tmp_path / "cell.spice", tmp_path / "trial")
    assert asked == [("--second-run",), ("--second-run",)]
