"""Specification rows of a sizing study"""

import pytest

from rimdrive import bench, rows

MAX_ROW = rows.Row("t_switch", "periodic.t_sw_ps", "ps", None, 80.0, None, 0, False)
MIN_ROW = rows.Row("eta_total", "periodic.eta_total_pct", "%", 30.0, None, None, 0, False)


def test_reads_every_row_of_the_specification():
    found = {row.name: row for row in rows.read()}
    assert found["t_switch"].sense == "max" and found["t_switch"].limit == 80
    assert found["pout"].sense == "min" and found["pout"].key == "pout_dbm"
    assert found["shoot_through_mc"].source()[0] == rows.SIGNOFF
    assert found["acpr"].source()[0] == rows.SIGNOFF
    assert found["area"].source()[0] == rows.ESTIMATED
    assert found["area"].source("cascode") == (rows.ESTIMATED, "area formula fitted on the cascode leg's own layouts")
    assert found["dsm_vds_peak"].source()[0] == rows.JUDGED
    assert found["soa_peak"].source()[0] == rows.JUDGED
    assert found["dsm_soa_peak"].source()[0] == rows.JUDGED
    assert {row.name for row in rows.judged(found.values())} == {
        "pout", "eta_drain", "eta_total", "shoot_through", "t_switch", "vds_peak", "soa_peak",
        "dsm_shoot_through", "dsm_t_switch", "dsm_vds_peak", "dsm_soa_peak"}


@pytest.mark.parametrize("figure, kind", [
    ("periodic.vds_peak_v", rows.JUDGED),
    ("dsm.vds_peak_v", rows.JUDGED),
    ("periodic.ripple_v", rows.NOT_MEASURED),
    ("dsm.ripple_v", rows.NOT_MEASURED),
    ("acpr.ripple_v", rows.SIGNOFF),
])
def test_a_figure_that_no_bench_prints_is_not_judged(figure, kind):
    row = rows.Row("probe", figure, "V", None, 1.5, None, 0, False)
    found, reason = row.source()
    print(f"{figure}: {found}, {reason}")
    assert found == kind
    assert (row in rows.judged([row])) == (kind == rows.JUDGED)


@pytest.mark.parametrize("row, margin, inside, outside", [
    (MAX_ROW, 8.0, 71.99, 72.01),
    (MIN_ROW, 5.0, 35.01, 34.99),
])
def test_a_figure_just_past_the_bound_with_its_margin_is_infeasible(row, margin, inside, outside):
    assert row.violation(inside, margin) <= 0
    assert row.violation(outside, margin) > 0
    assert row.violation(inside) < row.violation(inside, margin)


@pytest.mark.parametrize("row, values, expected", [
    (MAX_ROW, {"tt": 30.0, "ss_hot": 66.0}, ("ss_hot", 66.0)),
    (MAX_ROW, {"ss_hot": 66.0, "tt": 30.0}, ("ss_hot", 66.0)),
    (MIN_ROW, {"tt": 64.0, "ss_hot": 58.0}, ("ss_hot", 58.0)),
    (MIN_ROW, {"ss_hot": 58.0, "tt": 64.0}, ("ss_hot", 58.0)),
])
def test_worst_corner_in_both_orders(row, values, expected):
    assert row.worst(values) == expected


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "12"])
def test_garbled_figure_fails(value):
    with pytest.raises(rows.RowError, match="not a finite number"):
        MAX_ROW.worst({"tt": 30.0, "ff_cold": value})


def test_no_figure_fails():
    with pytest.raises(rows.RowError, match="no figure"):
        MIN_ROW.worst({})


@pytest.mark.parametrize("text, words", [
    (None, "no such limits file"),
    ("[[spec]\nname = 'x'", "not a readable TOML"),
    ("kind = 'analog'\n", "no [[spec]] rows"),
    ("[[spec]]\nname = 'x'\nfigure = 'periodic.x'\nmin = 1\nmax = 2\n", "exactly one of min and max"),
    ("[[spec]]\nname = 'x'\nfigure = 'periodic.x'\n", "exactly one of min and max"),
    ("[[spec]]\nname = 'x'\nfigure = 'nofigure'\nmax = 2\n", "BENCH.KEY"),
    ("[[spec]]\nname = 'x'\nfigure = 'periodic.x'\nmax = '2'\n", "not a number"),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "case.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rows.RowError, match=words.replace("[", r"\[").replace("]", r"\]")):
        rows.read(path)


def test_limits_of_the_project_are_the_bench_module_ones():
    assert rows.read() == rows.read(bench.LIMITS)
