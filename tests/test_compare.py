"""Model-against-simulation table: flags and its readers"""

import hashlib
import json
from pathlib import Path

import pytest

from rimdrive import characterise, compare

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "hbridge.toml"
CASCODE = ROOT / "design" / "hbridge_cascode.toml"
ROWS = {row.name: row for row in compare.ROWS}

BENCH = {"pout_dbm": 15.4, "eta_drain_pct": 80.9, "eta_total_pct": 64.7, "p_load_mw": 35.2, "p_vdda_mw": 21.76,
         "p_vddb_mw": 21.76, "p_vddd_mw": 10.9, "p_switch_on_mw": 5.5, "p_switch_edge_mw": 2.3,
         "shoot_through_pct": 0.36, "t_sw_ps": 28.0, "vds_peak_v": 1.21, "soa_peak_v": 1.3}


# flags

@pytest.mark.parametrize("name, threshold", [("pout_dbm", 1.0), ("eta_drain_pct", 5.0), ("eta_total_pct", 5.0)])
@pytest.mark.parametrize("sign", (1, -1))
def test_flag_just_past_each_threshold_in_both_signs(name, threshold, sign):
    row = ROWS[name]
    base = 15.0 if name == "pout_dbm" else 70.0
    past, inside = base + sign * (threshold + 1e-3), base + sign * (threshold - 1e-3)
    print(f"{name}: model {base}, flagged at {past}, not at {inside}")
    assert row.flagged(base, past)
    assert row.flagged(past, base)
    assert not row.flagged(base, inside)
    assert not row.flagged(inside, base)


def test_loss_rows_and_missing_values_carry_no_flag():
    assert not ROWS["p_drv_mw"].flagged(1.0, 100.0)
    assert not ROWS["pout_dbm"].flagged(15.0, None)


def test_simulated_side_of_the_table():
    values = compare.simulated(BENCH, "test")
    assert values["p_drain_loss_mw"] == pytest.approx(21.76 + 21.76 - 35.2)
    assert values["p_ron_mw"] == 5.5 and values["p_edge_mw"] == 2.3 and values["p_drv_mw"] == 10.9
    assert values["p_cap_mw"] is None and values["p_overlap_mw"] is None
    with pytest.raises(compare.CompareError, match="has no p_switch_on_mw"):
        compare.simulated({k: v for k, v in BENCH.items() if k != "p_switch_on_mw"}, "test")


# signoff's extracted figures

def signoff_dir(tmp_path, corners=("tt", "ss_hot"), log_extra="", netlist=ROOT / "cells" / "hbridge.spice"):
    """A report folder as signoff writes it, with one command log per corner."""
    top = tmp_path / "signoff"
    (top / "spec").mkdir(parents=True)
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    (top / "report.json").write_text(json.dumps({"checks": {"spec": {}}, "inputs": {"cells/hbridge.spice": digest}}))
    rows = compare.spec_figures()
    csv = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(corners):
        figures = {name: value + index for name, value in BENCH.items()}
        csv += [f"{row},{corner},{figures[figure]},x,layout" for row, figure in rows.items()]
        csv += [f"{row},{corner},0,x,schematic" for row in rows]
        log = top / "spec" / "periodic" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("periodic: running ngspice\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()) + log_extra)
    (top / "spec" / "values.csv").write_text("\n".join(csv) + "\n")
    return top / "report.json"


def test_spec_figures_are_those_the_runner_prints(tmp_path):
    found = compare.spec_figures()
    print(found)
    assert found["vds_peak"] == "vds_peak_v" and found["soa_peak"] == "soa_peak_v" and found["pout"] == "pout_dbm"
    assert "shoot_through_mc" not in found and "dsm_vds_peak" not in found
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "ripple"\nfigure = "periodic.ripple_v"\nmax = 0.1\n\n'
                      '[[spec]]\nname = "pout"\nfigure = "periodic.pout_dbm"\nmin = 12\n')
    assert compare.spec_figures(limits) == {"pout": "pout_dbm"}


def test_extracted_figures_by_corner(tmp_path):
    found = compare.extracted_figures(signoff_dir(tmp_path), ["tt", "ss_hot"])
    assert found["tt"]["pout_dbm"] == 15.4
    assert found["ss_hot"]["pout_dbm"] == 16.4
    assert found["ss_hot"]["p_vddd_mw"] == pytest.approx(11.9)


def test_extracted_figures_refuse_bad_reports(tmp_path):
    with pytest.raises(compare.CompareError, match="can't read"):
        compare.extracted_figures(tmp_path / "none.json", ["tt"])

    report = signoff_dir(tmp_path / "garbled")
    report.write_text("{")
    with pytest.raises(compare.CompareError, match="is no JSON"):
        compare.extracted_figures(report, ["tt"])

    report = signoff_dir(tmp_path / "other", netlist=ROOT / "tests" / "cases" / "hbridge_ideal_gates.spice")
    with pytest.raises(compare.CompareError, match="another cells/hbridge.spice"):
        compare.extracted_figures(report, ["tt"])

    report = signoff_dir(tmp_path / "line", log_extra="Traceback (most recent call last):\n")
    with pytest.raises(compare.CompareError, match="is no figure"):
        compare.extracted_figures(report, ["tt"])

    report = signoff_dir(tmp_path / "corner")
    with pytest.raises(compare.CompareError, match="can't read"):
        compare.extracted_figures(report, ["ff_cold"])


def test_extracted_figures_must_agree_with_the_spec_table(tmp_path):
    report = signoff_dir(tmp_path)
    table = report.parent / "spec" / "values.csv"
    table.write_text(table.read_text().replace("pout,tt,15.4,", "pout,tt,15.5,"))
    with pytest.raises(compare.CompareError, match="gives pout_dbm"):
        compare.extracted_figures(report, ["tt"])
    table.write_text(table.read_text().replace("pout,tt,15.5,x,layout\n", ""))
    with pytest.raises(compare.CompareError, match="no extracted pout_dbm at tt"):
        compare.extracted_figures(report, ["tt"])


# whole table

SINGLE = {"vdd": 1.2, "ron_n_ohm": 1.5, "ron_p_ohm": 2.1, "ron_leg_ohm": 1.8, "cp_f": 0.72e-12, "tau_rad": 0.11,
          "cgate_n_f_per_um": 1.3e-15, "cgate_p_f_per_um": 1.2e-15, "cdrain_n_f_per_um": 0.55e-15,
          "cdrain_p_f_per_um": 0.5e-15}
STACKS = {"ron_cascode_n_ohm": 1.1, "ron_cascode_p_ohm": 1.4, "ron_stack_n_ohm": 1.9, "ron_stack_p_ohm": 2.5,
          "ron_stack_direct_n_ohm": 1.88, "ron_stack_direct_p_ohm": 2.49, "c_inner_n_f": 1.0e-12,
          "c_inner_p_f": 2.4e-12, "dv_inner_n_v": 0.88, "dv_inner_p_v": 0.89}


def characterisation(tmp_path, design=DESIGN, keys=SINGLE, header=""):
    text = f'design_sha256 = "{characterise.fingerprint(design)}"\nrun = "test"\n{header}[corner.tt]\n'
    text += "".join(f"{key} = {value!r}\n" for key, value in keys.items())
    text += "[corner.tt.periodic]\n" + "".join(f"{key} = {value!r}\n" for key, value in BENCH.items())
    path = tmp_path / "characterisation.toml"
    path.write_text(text)
    return path


def test_table_without_and_with_the_extraction(tmp_path):
    path = characterisation(tmp_path)
    inputs, found, sources, notes = compare.run(DESIGN, path, tmp_path / "none.json")
    assert sources == ["schematic"] and len(found) == len(compare.ROWS)
    assert any("does not exist" in note for note in notes)
    text = compare.render(found, sources)
    print(text)
    # the total efficiency of the test bench lies far from the model's, the drain efficiency close to it
    flagged = {line.row.name for line in found if line.flags}
    assert "eta_total_pct" in flagged and "eta_drain_pct" not in flagged and "FLAG" in text

    inputs, found, sources, notes = compare.run(DESIGN, path, signoff_dir(tmp_path, corners=("tt",)))
    assert sources == ["schematic", "extracted"]
    assert all(len(line.columns) == 2 for line in found)


def test_single_leg_table_keeps_its_rows(tmp_path):
    inputs, found, sources, notes = compare.run(DESIGN, characterisation(tmp_path), tmp_path / "none.json")
    assert [line.row.name for line in found] == [row.name for row in compare.ROWS]
    assert "p_inner_mw" not in compare.render(found, sources)
    assert inputs["tt"].c_inner_p_f == 0 and inputs["tt"].c_inner_n_f == 0 and inputs["tt"].ron_ohm == 1.8


def test_cascode_table_has_the_inner_net_row(tmp_path):
    keys = SINGLE | {"ron_leg_ohm": 2.2, "cp_f": 1.65e-12} | STACKS
    path = characterisation(tmp_path, CASCODE, keys, 'style = "cascode"\n')
    inputs, found, sources, notes = compare.run(CASCODE, path, tmp_path / "none.json")
    text = compare.render(found, sources)
    print(text)
    params = inputs["tt"]
    assert params.ron_ohm == 2.2 and params.cp_f == 1.65e-12
    assert (params.c_inner_p_f, params.dv_inner_p_v, params.c_inner_n_f, params.dv_inner_n_v) == (2.4e-12, 0.89,
                                                                                                   1.0e-12, 0.88)
    assert [line.row.name for line in found] == [row.name for row in compare.CASCODE_ROWS]

    # 2 legs x (C_p dV_p + C_n dV_n) x Vdd x f, with no simulated side
    inner = next(line for line in found if line.row.name == "p_inner_mw")
    by_hand = 2 * (2.4e-12 * 0.89 + 1.0e-12 * 0.88) * 1.2 * 800e6 * 1e3
    print(f"p_inner_mw: {inner.modelled:.4f} modelled, {by_hand:.4f} by hand")
    assert inner.modelled == pytest.approx(by_hand, rel=1e-9)
    assert inner.columns == ((None, False),)
    assert any("p_inner_mw has no simulated value" in note for note in notes)


def test_extraction_of_the_other_leg_style_is_not_shown(tmp_path):
    assert compare.committed_style() == "single"
    assert compare.committed_style(ROOT / "tests" / "cases" / "hbridge_cascode_split.spice") == "cascode"
    with pytest.raises(compare.CompareError, match="can't read"):
        compare.committed_style(tmp_path / "none.spice")

    # signoff's report is of the committed single leg, so a cascode table leaves it out
    keys = SINGLE | {"ron_leg_ohm": 2.2, "cp_f": 1.65e-12} | STACKS
    path = characterisation(tmp_path, CASCODE, keys, 'style = "cascode"\n')
    inputs, found, sources, notes = compare.run(CASCODE, path, signoff_dir(tmp_path, corners=("tt",)))
    print(notes[-1])
    assert sources == ["schematic"]
    assert "signoff extracts the single leg of cells/hbridge.spice, not this cascode leg" in notes[-1]


def test_cascode_table_refuses_a_file_lacking_a_key(tmp_path):
    keys = SINGLE | {key: value for key, value in STACKS.items() if key != "dv_inner_n_v"}
    path = characterisation(tmp_path, CASCODE, keys, 'style = "cascode"\n')
    with pytest.raises(characterise.CharacterisationError, match="cascode leg lacks dv_inner_n_v"):
        compare.run(CASCODE, path, tmp_path / "none.json")

    # a single leg's file for the cascode sizing
    path = characterisation(tmp_path, CASCODE, SINGLE)
    with pytest.raises(characterise.CharacterisationError, match="figures of a single leg"):
        compare.run(CASCODE, path, tmp_path / "none.json")


def test_table_refuses_a_stale_characterisation(tmp_path):
    path = characterisation(tmp_path)
    path.write_text(path.read_text().replace(characterise.fingerprint(DESIGN), "0" * 64))
    with pytest.raises(characterise.CharacterisationError, match="another version"):
        compare.run(DESIGN, path, tmp_path / "none.json")
