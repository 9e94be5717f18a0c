"""Trial evaluation of a sizing study"""

import pytest

from rimdrive import bench, netlist, rows, sizing, space as spaces, trial

LIMITS = rows.read()
MARGINS = {row.name: (0.0, "test") for row in LIMITS}


def full_result(setup_, value=None):
    """Figures that meet every judged row at every planned corner."""
    good = {"pout_dbm": 15.0, "eta_drain_pct": 80.0, "eta_total_pct": 60.0, "shoot_through_pct": 1.0,
            "t_sw_ps": 30.0, "vds_peak_v": 1.2, "soa_peak_v": 1.3}
    result = trial.Result()
    for corner in setup_.periodic_corners:
        result.add("periodic", corner, good)
    for corner in setup_.dsm_corners:
        result.add("dsm", corner, {"shoot_through_pct": 2.0, "t_sw_ps": 40.0, "vds_peak_v": 1.4, "soa_peak_v": 1.4})
    result.add("hbridge", "estimate", {"area_um2": 20000.0})
    return result


def test_every_judged_row_gets_one_constraint_in_file_order():
    setup_ = trial.setup(periodic_corners=["tt", "ss_hot"], dsm_corners=["ff_cold"])
    objective, constraints, worst = trial.judge(setup_, full_result(setup_), MARGINS, LIMITS)
    assert objective == 60.0
    assert list(worst) == [row.name for row in LIMITS if setup_.judges(row)]
    assert len(constraints) == len(worst)
    assert all(value <= 0 for value in constraints)
    assert "shoot_through_mc" not in worst and "acpr" not in worst


def test_stream_corners_default_to_the_space_file(tmp_path):
    edited = tmp_path / "space.toml"
    edited.write_text(spaces.SPACE.read_text().replace('stream_corners = ["ss_hot", "ff_cold", "sf", "fs"]',
                                                       'stream_corners = ["sf"]'))
    assert trial.setup(periodic_corners=["tt"]).dsm_corners == ("ss_hot", "ff_cold", "sf", "fs")
    assert trial.setup(edited, periodic_corners=["tt"]).dsm_corners == ("sf",)
    assert trial.setup(edited, periodic_corners=["tt"], dsm_corners=[]).dsm_corners == ()


@pytest.mark.parametrize("row, figure, value, margin, met", [
    ("t_switch", "t_sw_ps", 69.99, 10.0, True),
    ("t_switch", "t_sw_ps", 70.01, 10.0, False),
    ("eta_total", "eta_total_pct", 34.01, 4.0, True),
    ("eta_total", "eta_total_pct", 33.99, 4.0, False),
])
def test_a_row_just_past_its_margin_is_infeasible(row, figure, value, margin, met):
    setup_ = trial.setup(periodic_corners=["tt", "ss_hot"], dsm_corners=[])
    result = full_result(setup_)
    result.figures[f"periodic.{figure}"]["ss_hot"] = value
    margins = dict(MARGINS, **{row: (margin, "test")})
    _, _, worst = trial.judge(setup_, result, margins, LIMITS)
    corner, found, violation = worst[row]
    assert (corner, found) == ("ss_hot", value)
    assert (violation <= 0) == met


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_objective_is_the_worst_corner_in_both_orders(order):
    setup_ = trial.setup(periodic_corners=list(order), dsm_corners=[])
    result = full_result(setup_)
    result.figures["periodic.eta_total_pct"] = {"tt": 64.0, "ss_hot": 58.0}
    objective, _, worst = trial.judge(setup_, result, MARGINS, LIMITS)
    assert objective == 58.0
    assert worst["eta_total"][:2] == ("ss_hot", 58.0)


def test_a_missing_figure_at_a_planned_corner_fails():
    setup_ = trial.setup(periodic_corners=["tt", "ss_hot"], dsm_corners=["ff_cold"])
    result = full_result(setup_)
    del result.figures["dsm.vds_peak_v"]["ff_cold"]
    with pytest.raises(trial.TrialError, match="no dsm.vds_peak_v at ff_cold"):
        trial.judge(setup_, result, MARGINS, LIMITS)


def test_unknown_corner_is_refused():
    with pytest.raises(trial.TrialError, match="no corner nokit_hot"):
        trial.setup(periodic_corners=["tt", "nokit_hot"])


def test_a_failed_simulation_makes_the_trial_infeasible(tmp_path, monkeypatch):
    real = bench.run_periodic

    def failing(corner_name, **options):
        if corner_name == "ss_hot":
            raise bench.BenchError("ngspice exited with 1 (planted for the test)")
        return real(corner_name, **options)

    monkeypatch.setattr(bench, "run_periodic", failing)
    setup_ = trial.setup(periodic_corners=["tt", "ss_hot"], dsm_corners=[])
    space = spaces.load()
    outcome = trial.evaluate(setup_, space.baseline(), tmp_path / "trial")
    print(outcome.failure)
    assert outcome.failure is not None
    assert "periodic at ss_hot" in outcome.failure and str(tmp_path / "trial" / "periodic_ss_hot") in outcome.failure


def test_trial_runs_the_hand_cut_and_its_netlist_reads_back(tmp_path):
    setup_ = trial.setup(periodic_corners=["tt"], dsm_corners=[])
    space = spaces.load()
    outcome = trial.evaluate(setup_, space.baseline(), tmp_path / "trial")
    print(outcome)
    assert outcome.failure is None
    worst = outcome.figures["worst"]
    assert outcome.value == pytest.approx(worst["eta_total"][1])
    assert worst["t_switch"][0] == "tt"
    assert not (tmp_path / "trial" / "periodic_tt" / "periodic.txt").exists()

    # the written sizing gives the study's netlist, with the estimated capacitance added
    design = sizing.load(tmp_path / "trial" / "hbridge.toml")
    cell = (tmp_path / "trial" / "hbridge.spice").read_text()
    assert cell.startswith(netlist.text(design).split(".ends")[0])
    assert "CPAR_OUTA OUTA 0" in cell
    assert netlist.text(design).split("\n", 2)[2] == netlist.text(sizing.load(spaces.DESIGN)).split("\n", 2)[2]


@pytest.mark.parametrize("style, met", [("single", True), ("cascode", False)])
def test_a_trial_judges_the_area_of_its_own_style(tmp_path, monkeypatch, style, met):
    from rimdrive import area

    def benches_only(setup_, cell, run_dir, design=None):
        result = full_result(setup_)
        del result.figures["hbridge.area_um2"]
        return result

    monkeypatch.setattr(trial, "simulate", benches_only)
    setup_ = trial.setup(sizing_path=spaces.HAND_CUTS[style], periodic_corners=["tt"], dsm_corners=[])
    space = spaces.load(setup_.space, setup_.sizing, setup_.limits)
    outcome = trial.evaluate(setup_, space.baseline(), tmp_path / "trial")
    assert outcome.failure is None
    corner, value, violation = outcome.figures["worst"]["area"]
    expected = area.estimate_um2(sizing.load(tmp_path / "trial" / "hbridge.toml"), area.load(style=style))
    bound = 40000 - space.margins["area"][0]
    print(f"{style} trial: area {value:.0f} um2 against {bound:.0f} um2 with the margin")
    assert (corner, value) == ("estimate", pytest.approx(expected))
    assert violation == pytest.approx((value - bound) / 40000)
    assert (violation <= 0) == met


def test_a_cascode_trial_without_cascode_coefficients_fails(tmp_path, monkeypatch):
    from rimdrive import area

    monkeypatch.setattr(trial, "simulate", lambda setup_, cell, run_dir, design=None: full_result(setup_))
    head, tail = area.CALIBRATION.read_text().split("\n[area.cascode]\n")
    calibration = tmp_path / "parasitics.toml"
    calibration.write_text(head + tail[tail.index("\n[", 1):])
    setup_ = trial.setup(sizing_path=spaces.HAND_CUTS["cascode"], parasitics_path=calibration,
                         periodic_corners=["tt"], dsm_corners=[])
    space = spaces.load(setup_.space, setup_.sizing, setup_.limits)
    outcome = trial.evaluate(setup_, space.baseline(), tmp_path / "trial")
    print(outcome.failure)
    assert "no [area.cascode] table, so the area of a cascode sizing can't be estimated" in outcome.failure


def test_a_cascode_trial_takes_the_cascode_capacitance(tmp_path):
    from rimdrive import parasitics

    setup_ = trial.setup(sizing_path=spaces.HAND_CUTS["cascode"], periodic_corners=["tt"], dsm_corners=[])
    space = spaces.load(setup_.space, setup_.sizing, setup_.limits)
    _, design, cell = trial.write_cell(setup_, space.baseline(), tmp_path / "trial", "trial")
    lines = cell.read_text().splitlines()
    print("\n".join(line for line in lines if line.startswith("CPAR")))

    # the cascode's own tables, never the single leg's nor the hand estimates
    expected = parasitics.capacitances(design, parasitics.load(setup_.parasitics, "cascode"))
    for net in ("OUTA", "PSA", "NSB", "GPA", "VBN"):
        assert f"CPAR_{net} {net} 0 {expected[net]:.4g}f" in lines
    single = parasitics.capacitances(design, parasitics.load(setup_.parasitics))
    assert expected["OUTA"] != pytest.approx(single["OUTA"], rel=0.01)


def test_a_cascode_trial_without_cascode_capacitance_fails(tmp_path, monkeypatch):
    from rimdrive import parasitics

    monkeypatch.setattr(trial, "simulate", lambda setup_, cell, run_dir, design=None: full_result(setup_))
    text = parasitics.PARASITICS.read_text()
    kept = [block for block in text.split("\n\n") if "[capacitance.cascode." not in block]
    calibration = tmp_path / "parasitics.toml"
    calibration.write_text("\n\n".join(kept))
    setup_ = trial.setup(sizing_path=spaces.HAND_CUTS["cascode"], parasitics_path=calibration,
                         periodic_corners=["tt"], dsm_corners=[])
    space = spaces.load(setup_.space, setup_.sizing, setup_.limits)
    outcome = trial.evaluate(setup_, space.baseline(), tmp_path / "trial")
    print(outcome.failure)
    assert "no [capacitance.cascode.*] tables, so the capacitance of a cascode sizing can't be estimated" \
        in outcome.failure


# study parameters of each leg style, away from the hand cuts
STUDY_POINTS = {
    "single": {"switch.wn_um": 460.0, "switch.wp_um": 850.0, "chains.stages": 5, "chains.first_wn_um": 14.0,
               "chains.pull_up.ratio1": 3.5, "chains.pull_up.ratio2": 1.5, "chains.pull_up.ratio3": 2.25,
               "chains.pull_up.ratio4": 1.0, "chains.pull_up.ratio5": 1.75,
               "chains.pull_down.ratio1": 0.75, "chains.pull_down.ratio2": 2.5, "chains.pull_down.ratio3": 1.25,
               "chains.pull_down.ratio4": 3.0, "chains.pull_down.ratio5": 2.0},
    "cascode": {"switch.wn_um": 950.0, "switch.wp_um": 2300.0, "chains.stages": 3, "chains.first_wn_um": 33.0,
                "chains.pull_up.ratio1": 4.5, "chains.pull_up.ratio2": 2.5, "chains.pull_up.ratio3": 1.25,
                "chains.pull_up.ratio4": 3.0, "chains.pull_up.ratio5": 0.75,
                "chains.pull_down.ratio1": 1.25, "chains.pull_down.ratio2": 1.0, "chains.pull_down.ratio3": 2.75,
                "chains.pull_down.ratio4": 0.5, "chains.pull_down.ratio5": 4.0,
                "cascode.wn_ratio": 1.3, "cascode.wp_ratio": 0.8, "cascode.vbp": 0.27, "cascode.vbn": 1.01,
                "cascode.decap_um": 1250.0},
}


def without_source(text):
    """The netlist lines, less the header line that names the sizing file and its run."""
    kept = [line for line in text.splitlines() if not line.startswith("* written by rimdrive netlist from")]
    assert len(kept) == len(text.splitlines()) - 1
    return kept


@pytest.mark.parametrize("style", ["single", "cascode"])
def test_best_sizing_file_reads_back_to_the_trial_netlist(tmp_path, style):
    import optuna

    from rimdrive import parasitics, size, study

    setup_ = trial.setup(sizing_path=spaces.HAND_CUTS[style], periodic_corners=["tt"], dsm_corners=[])
    space = spaces.load(setup_.space, setup_.sizing, setup_.limits)
    params = STUDY_POINTS[style]
    assert space.style == style and sorted(params) == sorted(space.names())

    # write the trial's cell, then the best sizing of the same parameters
    print(f"writing the {style} trial cell and its best sizing file in {tmp_path}")
    _, _, cell = trial.write_cell(setup_, params, tmp_path / "trial", f"trial in {tmp_path / 'trial'}")
    best = optuna.trial.create_trial(params=params, distributions=space.distributions(), value=60.0)
    best.number = 3
    run = size.write_best(best, space, tmp_path / "best.toml", study.Plan(name="roundtrip", budget=4, seed=7))
    assert run == "study roundtrip, trial 3, seed 7"

    # read the best sizing back through the netlist writer
    design = netlist.write(tmp_path / "best.toml", tmp_path / "best.spice")
    assert design.style == style and design.run == run
    read_back = parasitics.netlist_with_parasitics((tmp_path / "best.spice").read_text(), design,
                                                   parasitics.load(setup_.parasitics, style))
    trial_cell = cell.read_text()
    print(f"comparing {len(trial_cell.splitlines())} lines of {cell.name} with the read-back netlist")
    assert without_source(read_back) == without_source(trial_cell)
    assert f"({run})" in read_back and f"(trial in {tmp_path / 'trial'})" in trial_cell
