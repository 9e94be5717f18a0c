"""Fronts of sizing studies"""

import math
import struct

import optuna
import pytest

from rimdrive import cli, fronts

SOA = fronts.quantity("dsm_soa_peak")
SHOOT = fronts.quantity("dsm_shoot_through")
EDGE = fronts.quantity("dsm.t_sw_ps@ss_hot")
POUT = fronts.quantity("pout")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def attrs(soa=None, shoot=None, edge=None, pout=None, met=False, failure=None):
    """User attributes of a told trial, laid out as the study engine stores them."""
    worst = {}
    for name, corner, value in (("dsm_soa_peak", "sf", soa), ("dsm_shoot_through", "ff_cold", shoot),
                                ("pout", "ss_hot", pout)):
        if value is not None:
            worst[name] = [corner, value, -0.1 if met else 0.2]
    figures = {"dsm.t_sw_ps": {"ss_hot": edge, "ff_cold": 20.0}} if edge is not None else {}
    constraints = [-0.1 if met else 0.2] * 3
    if failure is not None:
        return {"worker": 0, "failure": failure, "constraints": [1.0] * 3, "figures": {}}
    return {"worker": 0, "failure": None, "constraints": constraints,
            "figures": {"worst": worst, "figures": figures}}


def storage(tmp_path, name, entries, file="study.db"):
    """A SQLite study in tmp_path holding one COMPLETE trial per entry, numbered in order."""
    url = f"sqlite:///{tmp_path / file}"
    study = optuna.create_study(storage=url, study_name=name, direction="maximize")
    for entry in entries:
        study.add_trial(optuna.trial.create_trial(value=60.0, user_attrs=entry))
    return url


def numbers(points):
    return [point.number for point in points]


# front extraction

FRONT = [
    fronts.Point(0, 1.0, 5.0, False),
    fronts.Point(1, 2.0, 3.0, True),
    fronts.Point(2, 4.0, 1.0, False),
    fronts.Point(4, 0.5, 6.0, False),   # better x than trial 0, worse y
    fronts.Point(5, 2.0, 3.5, False),   # equal x to trial 1, worse y
    fronts.Point(6, 2.0, 3.0, False),   # equal to trial 1 on both axes
]
DOMINATED = fronts.Point(3, 3.0, 4.0, True)


@pytest.mark.parametrize("order", ["dominated first", "dominated last", "reversed, dominated first",
                                   "reversed, dominated last"])
def test_front_keeps_the_points_no_other_beats(order):
    points = list(reversed(FRONT)) if order.startswith("reversed") else list(FRONT)
    points = [DOMINATED, *points] if order.endswith("first") else [*points, DOMINATED]
    found = fronts.front(points)
    print(f"{order}: {[(point.number, point.x, point.y) for point in found]}")
    assert numbers(found) == [4, 0, 1, 2]
    assert [point.x for point in found] == [0.5, 1.0, 2.0, 4.0]
    assert [point.feasible for point in found] == [False, False, True, False]


def test_equal_points_keep_the_lowest_trial_number():
    points = [fronts.Point(9, 1.0, 1.0, False), fronts.Point(3, 1.0, 1.0, True), fronts.Point(7, 1.0, 1.0, False)]
    found = fronts.front(points)
    print(f"equal points keep trial {numbers(found)}")
    assert numbers(found) == [3] and found[0].feasible


def test_min_row_is_maximised_against_a_max_row(tmp_path):
    print(f"pout sense {POUT.sense}, dsm_soa_peak sense {SOA.sense}")
    assert POUT.sense == "min" and SOA.sense == "max"

    # trial 2 has the lowest pout, so it would be on the front only if pout were minimised
    url = storage(tmp_path, "pout", [attrs(soa=1.4, pout=14.0), attrs(soa=1.6, pout=16.0),
                                      attrs(soa=1.5, pout=13.0), attrs(soa=1.45, pout=15.0)])
    found = fronts.read("pout", url, POUT, SOA)
    print(fronts.table(found))
    assert [(point.number, point.x, point.y) for point in found.front] == [(0, 14.0, 1.4), (3, 15.0, 1.45),
                                                                          (1, 16.0, 1.6)]
    assert numbers(fronts.front(found.points, "max", "max")) == [2, 0]


def test_stored_study_gives_the_front_with_feasibility(tmp_path):
    entries = [attrs(soa=1.9, shoot=20.0), attrs(soa=1.42, shoot=65.0, met=True), attrs(soa=1.6, shoot=7.3),
               attrs(soa=1.7, shoot=30.0), attrs(soa=1.6, shoot=7.3)]
    url = storage(tmp_path, "stored", entries)
    found = fronts.read("stored", url, SHOOT, SOA)
    text = fronts.table(found)
    print(text)
    assert [(point.number, point.feasible) for point in found.front] == [(2, False), (1, True)]
    assert text.splitlines()[:4] == ["| Trial | dsm_shoot_through (%) | dsm_soa_peak (V) | Feasible |",
                                     "|---|---|---|---|", "| 2 | 7.3 | 1.6 | no |", "| 1 | 65 | 1.42 | yes |"]
    assert text.splitlines()[-1] == "Study stored: 5 finished trials, 5 used, 2 on the front, none left out"


# trials left out

def test_trial_missing_a_quantity_is_left_out_and_counted(tmp_path):
    entries = [attrs(soa=1.6, edge=60.0), attrs(soa=1.5), attrs(failure="ngspice: timestep too small"),
               attrs(soa=1.4, edge=math.nan), attrs(edge=50.0), attrs(soa=1.45, edge=70.0)]
    url = storage(tmp_path, "missing", entries)
    found = fronts.read("missing", url, EDGE, SOA)
    line = fronts.summary_line(found)
    print(line)
    assert numbers(found.points) == [0, 5] and numbers(found.front) == [0, 5]
    assert found.left_out == {"failed": [2], "without dsm.t_sw_ps@ss_hot": [1],
                              "with dsm.t_sw_ps@ss_hot not a finite number": [3], "without dsm_soa_peak": [4]}
    assert line == ("Study missing: 6 finished trials, 2 used, 2 on the front, 4 left out: 1 failed, "
                    "1 with dsm.t_sw_ps@ss_hot not a finite number (trial 3), 1 without dsm.t_sw_ps@ss_hot "
                    "(trial 1), 1 without dsm_soa_peak (trial 4)")


def test_running_and_failed_states_are_not_finished_trials(tmp_path):
    url = storage(tmp_path, "states", [attrs(soa=1.5, shoot=8.0)])
    study = optuna.load_study(study_name="states", storage=url)
    study.add_trial(optuna.trial.create_trial(state=optuna.trial.TrialState.FAIL, user_attrs={"worker": 1}))
    found = fronts.read("states", url, SHOOT, SOA)
    print(fronts.summary_line(found))
    assert found.finished == 1 and numbers(found.front) == [0]


# command

def run(*arguments):
    code = cli.main(["fronts", *arguments])
    print(f"rimdrive fronts {' '.join(arguments)} -> {code}")
    return code


@pytest.mark.parametrize("entries, counts", [([], "0 finished, 0 failed"),
                                             ([attrs(failure="ngspice exited with 1")], "1 finished, 1 failed")])
def test_command_refuses_a_study_without_a_finished_trial(tmp_path, capsys, entries, counts):
    url = storage(tmp_path, "empty", entries)
    assert run("--study", f"empty={url}") == 2
    message = capsys.readouterr().err
    print(message)
    assert f"rimdrive fronts: study empty in {url} has no finished trial without a failure ({counts})" in message


def test_command_refuses_a_study_without_a_usable_trial(tmp_path, capsys):
    url = storage(tmp_path, "blind", [attrs(soa=1.5, shoot=8.0)])
    assert run("--study", f"blind={url}", "--x", "dsm.t_sw_ps@ss_hot") == 2
    message = capsys.readouterr().err
    print(message)
    assert f"rimdrive fronts: study blind in {url} has no trial with both dsm.t_sw_ps@ss_hot and dsm_soa_peak" \
        in message
    assert "1 without dsm.t_sw_ps@ss_hot (trial 0)" in message


@pytest.mark.parametrize("option, text, message", [
    ("--x", "dsm_ringing", "unknown quantity 'dsm_ringing'"),
    ("--y", "dsm.ringing_v@ss_hot", "unknown quantity 'dsm.ringing_v@ss_hot': no row of"),
    ("--y", "dsm.t_sw_ps@ss_cold", "unknown quantity 'dsm.t_sw_ps@ss_cold': no corner 'ss_cold'"),
])
def test_command_refuses_an_unknown_quantity(tmp_path, capsys, option, text, message):
    url = storage(tmp_path, "known", [attrs(soa=1.5, shoot=8.0)])
    assert run("--study", f"known={url}", option, text) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"rimdrive fronts: {message}" in error


def test_command_refuses_a_missing_study(tmp_path, capsys):
    url = storage(tmp_path, "present", [attrs(soa=1.5, shoot=8.0)])
    assert run("--study", "absent", "--root", str(tmp_path)) == 2
    assert run("--study", f"absent={url}") == 2
    error = capsys.readouterr().err
    print(error)
    assert f"rimdrive fronts: study absent: no study database {tmp_path / 'absent' / 'study.db'}" in error
    assert f"rimdrive fronts: {url} holds no study absent (it holds present)" in error
    assert not (tmp_path / "absent").exists()


def test_command_prints_the_fronts_and_draws_them(tmp_path, capsys):
    from matplotlib import image

    (tmp_path / "single").mkdir()
    single = [attrs(soa=1.62, edge=64.0), attrs(soa=1.68, edge=45.0), attrs(soa=1.5, edge=90.0),
              attrs(soa=1.7, edge=70.0), attrs(failure="ngspice: timestep too small")]
    storage(tmp_path, "single", single, "single/study.db")
    cascode_url = storage(tmp_path, "cascode", [attrs(soa=1.45, edge=75.0, met=True), attrs(soa=1.41, edge=95.0)],
                          "cascode.db")
    png = tmp_path / "plots" / "fronts.png"

    assert run("--study", "single", "--study", f"cascode={cascode_url}", "--root", str(tmp_path),
               "--x", "dsm.t_sw_ps@ss_hot", "--png", str(png)) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| Trial | dsm.t_sw_ps at ss_hot (ps) | dsm_soa_peak (V) | Feasible |" in out
    assert "| 1 | 45 | 1.68 | no |\n| 0 | 64 | 1.62 | no |\n| 2 | 90 | 1.5 | no |" in out
    assert "| 0 | 75 | 1.45 | yes |\n| 1 | 95 | 1.41 | no |" in out
    assert "Study single: 5 finished trials, 4 used, 3 on the front, 1 left out: 1 failed" in out
    assert "Study cascode: 2 finished trials, 2 used, 2 on the front, none left out" in out

    # check the PNG's header, size and both study colours
    data = png.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    print(f"{png.name}: {len(data)} bytes, {width} x {height}")
    assert data[:8] == PNG_SIGNATURE and data[12:16] == b"IHDR" and width > 500 and height > 400
    pixels = (image.imread(png)[:, :, :3] * 255).round().astype(int).reshape(-1, 3).tolist()
    colours = {tuple(pixel) for pixel in pixels}
    print(f"{len(colours)} colours drawn")
    assert (31, 119, 180) in colours and (255, 127, 14) in colours
