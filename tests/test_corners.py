"""Rows of the corners command"""

import pytest

from rimdrive import corners

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "t_switch"
figure = "periodic.t_sw_ps"
max = 80
unit = "ps"

[[spec]]
name = "pout"
figure = "periodic.pout_dbm"
min = 12
unit = "dBm"

[[spec]]
name = "dsm_soa_peak"
figure = "dsm.soa_peak_v"
max = 1.5
unit = "V"

[[spec]]
name = "shoot_through_mc"
figure = "periodic.shoot_through_pct"
max = 10
samples = 3
corners = ["tt"]

[[spec]]
name = "acpr"
figure = "acpr.acpr_dbc"
max = -42
stretch = true
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def lines_by_row(table, limits):
    text = corners.row_lines(table, limits)
    print("\n".join(text))
    return {line.split()[0]: line for line in text[1:]}


@pytest.mark.parametrize("tt, ss_hot, worst, verdict", [
    (30.0, 80.01, "ss_hot", "MISSED"),
    (80.01, 30.0, "tt", "MISSED"),
    (30.0, 80.0, "ss_hot", "met"),
    (79.99, 30.0, "tt", "met"),
])
def test_max_row_takes_the_larger_corner_in_both_orders(limits, tt, ss_hot, worst, verdict):
    table = corners.Table(figures={"periodic": {"tt": {"t_sw_ps": tt, "pout_dbm": 15.0},
                                                "ss_hot": {"t_sw_ps": ss_hot, "pout_dbm": 14.0}}})
    line = lines_by_row(table, limits)["t_switch"]
    assert line.split()[-3:] == [worst, f"{80 - max(tt, ss_hot):+.4g}", verdict]


@pytest.mark.parametrize("tt, ss_hot, worst, verdict", [
    (15.0, 11.99, "ss_hot", "MISSED"),
    (11.99, 15.0, "tt", "MISSED"),
    (15.0, 12.0, "ss_hot", "met"),
])
def test_min_row_takes_the_smaller_corner_in_both_orders(limits, tt, ss_hot, worst, verdict):
    table = corners.Table(figures={"periodic": {"tt": {"t_sw_ps": 30.0, "pout_dbm": tt},
                                                "ss_hot": {"t_sw_ps": 30.0, "pout_dbm": ss_hot}}})
    line = lines_by_row(table, limits)["pout"]
    assert line.split()[-3] == worst and line.split()[-1] == verdict


def test_a_row_without_its_figure_says_so(limits):
    table = corners.Table(figures={"periodic": {"tt": {"t_sw_ps": 30.0}}})
    found = lines_by_row(table, limits)
    assert found["pout"].endswith("no figure") and found["dsm_soa_peak"].endswith("no figure")
    assert "acpr" not in found


def test_mismatch_row_takes_the_worst_sample_and_counts_them(limits):
    base = {"periodic": {"tt": {"t_sw_ps": 30.0, "pout_dbm": 15.0}}}
    table = corners.Table(figures=base, samples={1: {"shoot_through_pct": 2.0}, 2: {"shoot_through_pct": 10.01},
                                                 3: {"shoot_through_pct": 1.0}})
    line = lines_by_row(table, limits)["shoot_through_mc"]
    assert line.split()[-4:] == ["seed", "2", "-0.01", "MISSED"]
    short = corners.Table(figures=base, samples={1: {"shoot_through_pct": 2.0}})
    assert lines_by_row(short, limits)["shoot_through_mc"].endswith("1 of 3 samples run")
    assert "shoot_through_mc" not in lines_by_row(corners.Table(figures=base), limits)


def test_a_garbled_figure_fails(limits):
    table = corners.Table(figures={"periodic": {"tt": {"t_sw_ps": float("nan"), "pout_dbm": 15.0}}})
    with pytest.raises(ValueError, match="not a finite number"):
        corners.row_lines(table, limits)
