"""Sizing study report"""

import optuna
import pytest

from rimdrive import rows, size, space as spaces, trial

LIMITS = rows.read()


def frozen(number, constraints, failure=None, worst=None):
    entry = optuna.trial.create_trial(value=50.0, user_attrs={"constraints": constraints, "failure": failure,
                                                              "figures": {"worst": worst or {}}})
    entry.number = number
    return entry


@pytest.mark.parametrize("first, second, expected", [
    ([0.2, -1.0], [0.1, 0.05], 1),
    ([0.1, 0.05], [0.2, -1.0], 0),
])
def test_nearest_trial_has_the_least_summed_violation_in_both_orders(first, second, expected):
    assert size.nearest([frozen(0, first), frozen(1, second)]).number == expected


def test_nearest_trial_leaves_out_failed_trials():
    trials = [frozen(0, [1.0, 1.0], failure="ngspice exited with 1"), frozen(1, [0.5, 0.5])]
    assert size.nearest(trials).number == 1
    assert size.nearest([trials[0]]) is None


def test_report_names_every_row_with_its_source():
    setup_ = trial.setup(periodic_corners=["tt"], dsm_corners=[])
    worst = {"t_switch": ["tt", 81.0, 0.1], "eta_total": ["tt", 60.0, -0.5]}
    text = size.report_rows(frozen(3, [0.1, -0.5], worst=worst), spaces.load().margins, LIMITS, setup_)
    print(text)
    lines = {line.split()[0]: line for line in text.splitlines()[1:]}
    assert set(lines) == {row.name for row in LIMITS}
    assert "missed" in lines["t_switch"] and "met" in lines["eta_total"]
    assert "not run by this study" in lines["dsm_vds_peak"]
    assert "left to sign-off" in lines["shoot_through_mc"] and "left to sign-off" in lines["acpr"]
    assert "estimated" in lines["area"]
    assert "judged (tt)" in lines["soa_peak"] and "not run by this study" in lines["dsm_soa_peak"]


def test_cascode_report_estimates_the_area():
    setup_ = trial.setup(sizing_path=spaces.HAND_CUTS["cascode"], periodic_corners=["tt"], dsm_corners=[])
    worst = {"area": ["estimate", 165000.0, 127000.0]}
    text = size.report_rows(frozen(3, [127000.0], worst=worst), spaces.load(sizing_path=setup_.sizing).margins,
                            LIMITS, setup_)
    print(text)
    line = next(line for line in text.splitlines() if line.startswith("area "))
    assert "estimated" in line and "missed" in line


def test_report_names_a_row_that_no_bench_measures():
    setup_ = trial.setup(periodic_corners=["tt"], dsm_corners=[])
    ripple = rows.Row("ripple", "periodic.ripple_v", "V", None, 0.1, None, 0, False)
    text = size.report_rows(None, {}, [*LIMITS, ripple], setup_)
    print(text)
    assert "not measured yet: the periodic bench does not print ripple_v yet" in text.splitlines()[-1]


def test_progress_names_parameters_and_marks_missed_rows():
    params = spaces.load(spaces.SPACE, spaces.ROOT / "design" / "hbridge_hand.toml").baseline()
    assert size.short_params(params) == "wn=400 wp=1000 stages=3 first_wn=10 up=[4, 2, 1.5] down=[1, 1.5, 2.5]"
    text = size.worst_text({"vds_peak": ["ff_cold", 1.6, 0.07], "pout": ["ss_hot", 13.9, -0.1]}, LIMITS)
    assert text == "pout 13.9@ss_hot, vds_peak 1.6!@ff_cold"


def test_summary_text_with_and_without_a_feasible_trial():
    found = {"finished": 100, "first_feasible": 12, "best_after": {25: 61.2345, 50: None},
             "least_violation_after": {25: 0.0, 50: None}, "feasible_share": 0.25, "failed": 3}
    assert size.summary_text(found) == ("Study summary: 100 finished trials, first feasible after 12, best feasible "
                                        "value after (25: 61.234, 50: -), least summed violation after (25: 0.0000, "
                                        "50: -), feasible share 25.0%, 3 failed")
    found = {"finished": 4, "first_feasible": None, "best_after": {25: None}, "least_violation_after": {25: 0.12345},
             "feasible_share": 0.0, "failed": 0}
    assert "none feasible" in size.summary_text(found) and "(25: 0.1235)" in size.summary_text(found)


def test_a_study_starts_from_the_hand_cut_of_its_style():
    assert size.design_for(None, None) == spaces.DESIGN
    assert size.design_for("cascode", None) == spaces.HAND_CUTS["cascode"]
    assert size.design_for("cascode", "mine.toml") == "mine.toml"
    with pytest.raises(size.SizeError, match="--style folded is no leg style"):
        size.design_for("folded", None)


def test_style_other_than_the_sizing_file_is_refused(tmp_path, capsys):
    from rimdrive import cli
    code = cli.main(["size", "--study", "mismatch", "--trials", "1", "--style", "cascode", "--design",
                     str(spaces.DESIGN), "--root", str(tmp_path), "--no-compare"])
    message = capsys.readouterr().err
    print(message)
    assert code == 2 and "--style cascode was asked for, but" in message and "sizes a single leg" in message


@pytest.mark.parametrize("limit, words", [("0", "--watchdog must be at least 1 s"), ("soon", "'soon' is no whole number")])
def test_watchdog_below_one_second_or_garbled_is_refused(tmp_path, capsys, limit, words):
    from rimdrive import cli
    try:
        code = cli.main(["size", "--study", "watchdog", "--trials", "1", "--watchdog", limit, "--root",
                         str(tmp_path), "--no-compare"])
    except SystemExit as stop:
        code = stop.code
    message = capsys.readouterr().err
    print(message)
    assert code == 2 and words in message
    assert not (tmp_path / "watchdog").exists()


def stored(tmp_path, name, sampler="tpe", budget=4):
    import study_helpers as helpers
    from rimdrive import study

    plan = study.Plan(name=name, budget=budget, seed=3, workers=2, root=tmp_path, sampler=sampler)
    study.run(plan, helpers.DISTRIBUTIONS, helpers.CONSTRAINTS, helpers.evaluate, enqueue=[helpers.HAND_CUT])
    return plan


def test_studies_table_has_one_row_a_study(tmp_path):
    stored(tmp_path, "first")
    stored(tmp_path, "second", sampler="random", budget=3)
    text = size.studies_table(["first", "second"], tmp_path)
    print(text)
    lines = text.splitlines()
    assert len(lines) == 4 and lines[0].startswith("| Study | Sampler | Seed | K | Queued |")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert [row[:7] for row in cells] == [["first", "tpe", "3", "2", "1", "4", "0"],
                                         ["second", "random", "3", "2", "1", "3", "0"]]
    assert all(row[8] == "- / - / -" for row in cells)


def test_studies_table_refuses_a_missing_study(tmp_path):
    plan = stored(tmp_path, "present")
    with pytest.raises(size.SizeError, match="no study absent under"):
        size.studies_table(["present", "absent"], tmp_path)
    with pytest.raises(size.SizeError, match="no study absent in sqlite:///"):
        size.studies_table(["absent"], tmp_path, storage=plan.url)


def test_audit_of_a_stored_study_is_sound(tmp_path):
    plan = stored(tmp_path, "audited")
    lines, sound = size.audit_text("audited", plan.url)
    print("\n".join(lines))
    assert sound and lines[0] == "audited: 4 complete trials (worker 0: 4)"
    assert lines[2] == "  lost: none; run twice: none; still open: none"
    assert lines[-1].startswith('  worker 0: {"budget": 4,')
    with pytest.raises(size.SizeError, match="no study absent in sqlite:///"):
        size.audit_text("absent", plan.url)


def test_studies_table_refuses_a_garbled_storage(tmp_path):
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "study.db").write_text("no database\n")
    with pytest.raises(size.SizeError, match="the storage of study broken can't be read"):
        size.studies_table(["broken"], tmp_path)
