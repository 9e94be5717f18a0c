"""Strap current figures, the probe netlist and the [layout] table"""

import math
import re
from pathlib import Path

import pytest

from rimdrive import bench, cli, currents, measure, runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# RMS and peak on the solver's time points

def pulse_train(heights, duty, period):
    """Rectangular pulses of the given heights, one centred in each period, with vertical edges and unevenly spaced
    points."""
    time, values = [], []
    for index, height in enumerate(heights):
        start = index * period
        rise = start + (1 - duty) * period / 2
        fall = rise + duty * period
        before = [start + (rise - start) * math.sqrt(k / 4) for k in range(5)]
        high = [rise + (fall - rise) * (k / 7) ** 2 for k in range(8)]
        after = [fall + (start + period - fall) * (k / 3) ** 3 for k in range(3)]
        time += before + high + after
        values += [0.0] * len(before) + [height] * len(high) + [0.0] * len(after)
    time.append(len(heights) * period)
    values.append(0.0)
    return time, values


@pytest.mark.parametrize("heights", [(-50e-3, 30e-3, 20e-3), (20e-3, 30e-3, -50e-3)],
                         ids=["largest first", "largest last"])
def test_pulse_train_gives_the_hand_rms_and_peak(heights):
    duty, period = 0.3, 1.25e-9
    time, values = pulse_train(heights, duty, period)
    steps = {round(b - a, 20) for a, b in zip(time, time[1:]) if b > a}
    assert len(steps) > 5, "the time steps must be uneven"

    rms, peak = runner.rms_and_peak(time, values, [(0.0, len(heights) * period)])
    hand = math.sqrt(duty * sum(h * h for h in heights) / len(heights))
    print(f"pulses {[h * 1e3 for h in heights]} mA at duty {duty}: RMS {rms * 1e3:.4f} mA against "
          f"{hand * 1e3:.4f} mA, peak {peak * 1e3:.2f} mA")
    assert rms == pytest.approx(hand, rel=1e-9)
    assert peak == pytest.approx(50e-3)


def test_equal_pulses_give_peak_times_root_duty():
    duty, period = 0.25, 1.25e-9
    time, values = pulse_train([40e-3] * 4, duty, period)
    rms, peak = runner.rms_and_peak(time, values, [(0.0, 4 * period)])
    assert rms == pytest.approx(peak * math.sqrt(duty), rel=1e-9)


def test_rms_over_two_spans_weighs_them_by_length():
    duty, period = 0.5, 1.0e-9
    time, values = pulse_train([10e-3, 99e-3, 30e-3], duty, period)
    rms, peak = runner.rms_and_peak(time, values, [(0.0, period), (2 * period, 3 * period)])
    assert rms == pytest.approx(math.sqrt(duty * (10e-3 ** 2 + 30e-3 ** 2) / 2), rel=1e-9)
    assert peak == pytest.approx(30e-3)


def test_rms_of_an_ngspice_sine_is_its_amplitude_over_root_two(tmp_path):
    amplitude, load = 0.8, 10.0
    deck = tmp_path / "sine.sp"
    deck.write_text("\n".join([
        "* sine source into a resistor, for the RMS of a current",
        "v1 in 0 sin(0 0.8 800meg)",
        "r1 in 0 10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 5p 10n 0 20p",
        "wrdata sine.txt i(v1)",
        ".endc",
        ".end", ""]))
    print("running a sine deck in ngspice")
    bench.run_ngspice(tmp_path, deck.name, env=bench.ngspice_environment())
    waves = measure.read_table(tmp_path / "sine.txt", ["i(v1)"])
    time = waves["time"]
    steps = [b - a for a, b in zip(time, time[1:])]
    print(f"{len(time)} points, steps {min(steps) * 1e12:.3f} to {max(steps) * 1e12:.3f} ps")

    rms, peak = runner.rms_and_peak(time, waves["i(v1)"], [(2.5e-9, 7.5e-9)])
    hand = amplitude / load / math.sqrt(2)
    print(f"RMS {rms * 1e3:.4f} mA against {hand * 1e3:.4f} mA, peak {peak * 1e3:.3f} mA")
    assert rms == pytest.approx(hand, rel=2e-3)
    assert peak == pytest.approx(amplitude / load, rel=2e-3)


# probe netlist

def test_probe_netlist_of_the_cascode_leg():
    text = (ROOT / "cells" / "hbridge_cascode.spice").read_text()
    probed, probes = currents.probe_netlist(text)

    # one probe on every named terminal
    wanted = set()
    for leg in "AB":
        for kind in "PN":
            wanted |= {(f"xm{kind}{leg}_sw".lower(), "gate"), (f"xm{kind}{leg}_sw".lower(), "bulk"),
                       (f"xm{kind}{leg}_cs".lower(), "gate"), (f"xm{kind}{leg}_cs".lower(), "bulk")}
            for chain in ("pu", "pd"):
                wanted |= {(f"xm{kind}{leg}_{chain}{stage}".lower(), "drain") for stage in (1, 2, 3)}
    wanted |= {("xmp_dcp", "gate"), ("xmn_dcn", "gate")}
    placed = {(probe.device, probe.terminal) for probe in probes}
    print(f"{len(placed)} probes placed")
    assert placed == wanted
    assert {probe.key for probe in probes} == set(currents.ALL_KEYS) - set(currents.PIN_KEYS) - set(
        currents.SOURCE_PIN_KEYS)

    # each probe is a 0 V source from the block net to the terminal's own net
    lines = {line.split()[0].lower(): line.split() for line in probed.splitlines() if line.strip()
             and not line.startswith("*") and not line.startswith(".")}
    original = {line.split()[0].lower(): line.split() for line in text.splitlines() if line.startswith("X")}
    for probe in probes:
        source = lines[probe.source]
        position = 1 + currents.TERMINALS[probe.terminal]
        assert source[2] == lines[probe.device][position]
        assert source[1] == original[probe.device][position] and source[3] == "0"

    # no probe between a switch's or cascode's drain or source and its net
    for switch in runner.find_switches(text):
        assert lines[switch.path][1] == original[switch.path][1]
        assert lines[switch.path][3] == original[switch.path][3]
    traced = [(s.path, s.role, s.nets) for s in runner.find_switches(probed)]
    assert traced == [(s.path, s.role, s.nets) for s in runner.find_switches(text)]


def test_probe_netlist_per_um_widths():
    _, probes = currents.probe_netlist((ROOT / "cells" / "hbridge_cascode.spice").read_text())
    widths = {probe.device: probe.width_um for probe in probes if probe.key in currents.PER_UM}
    assert widths["xmpa_pu3"] == pytest.approx(537.84)
    assert widths["xmnb_pd2"] == pytest.approx(56.94)


@pytest.fixture(scope="module")
def probed_ideal_gates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probed_ideal_gates")
    probed, probes = currents.probe_netlist((CASES / "hbridge_ideal_gates_cascode.spice").read_text())
    (folder / "probed.spice").write_text(probed)
    print("running the periodic bench on the probed ideal-gate cascode block")
    run = bench.run_periodic("tt", netlist=folder / "probed.spice", run_dir=folder / "run",
                             design=CASES / "sizing_cascode.toml")
    return run, probes


def test_bench_prints_pin_bias_and_probe_figures(probed_ideal_gates):
    run, probes = probed_ideal_gates
    stems = list(runner.PIN_WAVES) + ["vbp", "vbn"] + [probe.stem for probe in probes]
    for stem in stems:
        assert 0 <= run.figures[f"i_{stem}_rms_ma"] <= run.figures[f"i_{stem}_peak_ma"], stem
    assert run.figures["i_vdd_switch_peak_ma"] == max(run.figures["i_vdda_peak_ma"], run.figures["i_vddb_peak_ma"])
    print(f"VDDA {run.figures['i_vdda_rms_ma']:.2f} mA RMS, {run.figures['i_vdda_peak_ma']:.2f} mA peak")


def test_probes_on_the_bias_net_sum_to_its_source(probed_ideal_gates):
    # the bias source feeds exactly the two cascode gates and the decoupling gate
    run, _ = probed_ideal_gates
    table = measure.read_table(run.run_dir / "currents.txt", [])
    for net, devices in (("vbp", ("xmpa_cs", "xmpb_cs", "xmp_dcp")), ("vbn", ("xmna_cs", "xmnb_cs", "xmn_dcn"))):
        fed = [-i for i in table[f"i(vv{net})"]]
        drawn = [sum(values) for values in zip(*(table[f"i(v.xdut.vprobe_{device}_g)"] for device in devices))]
        worst = max(abs(a - b) for a, b in zip(fed, drawn))
        largest = max(abs(a) for a in drawn)
        print(f"{net}: probes {largest * 1e3:.3f} mA at most, off their source by {worst * 1e9:.3f} nA")
        assert worst < 1e-6 * max(largest, 1e-3)


# report and table

def layout_text(entries, run="test run"):
    lines = ["[layout]", f'run = "{run}"']
    lines += [f"{key} = {value}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def full_entries(rms=10.0, peak=20.0, keys=currents.KEYS):
    return {key: f"{{rms = {rms}, peak = {peak}}}" for key in keys}


def report_with(tmp_path, measures, name="currents.toml"):
    lines = ['# Generated by: a test', 'design = "design/x.toml"', 'run = "test report"', ""]
    for corner, netlist, entries in measures:
        lines += ["[[measure]]", f'corner = "{corner}"', 'bench = "periodic"', f'netlist = "{netlist}"',
                  "[measure.currents]"]
        lines += [f"{key} = {{rms = {rms}, peak = {peak}}}" for key, (rms, peak) in entries.items()]
        lines.append("")
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return path


def every_key(rms, peak):
    return {key: (rms, peak) for key in currents.KEYS}


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_table_takes_the_largest_over_measures(tmp_path, order):
    small = every_key(10.0, 30.0)
    large = every_key(12.0, 25.0)
    large["vdd_switch_ma"] = (40.0, 120.2)
    measures = [("tt", "schematic", small), ("ff_cold", "schematic", large)]
    if order == "larger last":
        measures.reverse()
    lines = currents.table_lines(report_with(tmp_path, measures))
    print("\n".join(lines))
    # largest RMS and largest peak, each on its own, raised by 10% and rounded up to 0.5 mA
    assert any(line.startswith("load_ma = {rms = 13.5, peak = 33.0}") for line in lines)
    assert any(line.startswith("vdd_switch_ma = {rms = 44.0, peak = 132.5}") for line in lines)
    assert any(line.startswith("pmos_ma_per_um = {rms = 13.200, peak = 33.000}") for line in lines)
    assert any(line.startswith('run = "test report; tabled by rimdrive currents table') for line in lines)
    assert "schematic only" in " ".join(lines)


def test_table_prefers_the_extraction_over_the_schematic(tmp_path):
    schematic = every_key(20.0, 60.0)
    extracted = {key: (15.0, 50.0) for key in currents.PIN_KEYS}
    carried = {key: (15.0, 50.0) for key in currents.KEYS if key not in currents.PIN_KEYS}
    measures = [("tt", "schematic", schematic), ("tt", "extracted", extracted), ("tt", "carried", carried)]
    found = currents.largest(currents.read_report(report_with(tmp_path, measures))[1])
    assert set(found) == set(currents.KEYS)
    assert all(value == (15.0, 50.0) for value in found.values())


def test_margin_rounding_steps():
    assert currents.raised(45.0, 0.0, currents.STEP_MA) == 45.0
    assert currents.raised(45.01, 0.0, currents.STEP_MA) == 45.5
    assert currents.raised(0.1, 0.1, currents.STEP_MA_PER_UM) == pytest.approx(0.11)
    assert currents.raised(0.1001, 0.1, currents.STEP_MA_PER_UM) == pytest.approx(0.115)


# check against a design's [layout] table

def design_with(tmp_path, entries, run="test run"):
    path = tmp_path / "sizing.toml"
    path.write_text(layout_text(entries, run))
    return path


@pytest.mark.parametrize("measured, status", [((49.99, 99.99), 0), ((50.01, 99.99), 1), ((49.99, 100.01), 1)],
                         ids=["just under", "rms just past", "peak just past"])
def test_check_just_under_and_just_past_a_design_figure(tmp_path, capsys, measured, status):
    entries = full_entries(50.0, 100.0)
    design = design_with(tmp_path, entries)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    values = every_key(40.0, 90.0)
    values["vss_ma"] = measured
    report_with(run_dir, [("tt", "schematic", values), ("ss_hot", "schematic", every_key(30.0, 95.0))])
    try:
        code = cli.main(["currents", "check", "--design", str(design), "--run-dir", str(run_dir)])
    except SystemExit as stop:
        code = stop.code
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert code == status
    if status:
        assert re.search(r"vss_ma (rms|peak) \S+ mA is above its design figure of (50|100) mA", printed.err)


def test_check_reads_a_bench_run_folder(tmp_path, capsys):
    design = design_with(tmp_path, full_entries(50.0, 100.0))
    run_dir = tmp_path / "bench"
    run_dir.mkdir()
    lines = [f"i_{pin}_{kind}_ma = {value}" for pin in runner.PIN_WAVES for kind, value in (("rms", 30), ("peak", 90))]
    (run_dir / "figures.txt").write_text("\n".join(lines) + "\ni_vddd_peak_ma = 101\n")
    try:
        code = cli.main(["currents", "check", "--design", str(design), "--run-dir", str(run_dir)])
    except SystemExit as stop:
        code = stop.code
    printed = capsys.readouterr()
    assert code == 1
    assert "vddd_ma peak 101 mA is above its design figure of 100 mA" in printed.err
    assert "gate_p_ma" in printed.out and "not measured" in printed.out


@pytest.mark.parametrize("damage, message", [
    ("missing", "the [layout] table lacks well_ma"),
    ("zero", "layout.well_ma.rms must be a positive number, got 0"),
    ("negative", "layout.well_ma.peak must be a positive number, got -3.0"),
    ("plain number", "layout.well_ma = 20 is a plain figure"),
    ("not a number", "layout.well_ma.rms must be a positive number, got 'ten'"),
    ("rms above peak", "layout.well_ma has an RMS of 21 above its peak of 20"),
    ("one figure", "layout.well_ma.rms must be a positive number, got None"),
    ("no run", "the [layout] table has no run that measured its currents"),
    ("unknown key", "layout.vdd_switch_peak_ma is no design current of a single leg"),
])
def test_garbled_design_table_is_refused(tmp_path, capsys, damage, message):
    entries = full_entries()
    replaced = {"zero": "{rms = 0, peak = 20}", "negative": "{rms = 2.0, peak = -3.0}", "plain number": "20",
                "not a number": '{rms = "ten", peak = 20}', "rms above peak": "{rms = 21, peak = 20}",
                "one figure": "{peak = 20}"}
    if damage == "missing":
        del entries["well_ma"]
    elif damage in replaced:
        entries["well_ma"] = replaced[damage]
    elif damage == "unknown key":
        entries["vdd_switch_peak_ma"] = "{rms = 1, peak = 2}"
    design = design_with(tmp_path, entries, run="" if damage == "no run" else "test run")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    report_with(run_dir, [("tt", "schematic", every_key(1.0, 2.0))])

    with pytest.raises(currents.CurrentsError) as caught:
        currents.read_layout(design)
    assert message in str(caught.value)
    code = cli.main(["currents", "check", "--design", str(design), "--run-dir", str(run_dir)])
    assert code != 0
    assert message in capsys.readouterr().err


def test_cascode_design_needs_the_cascode_keys(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text('[leg]\nstyle = "cascode"\n\n' + layout_text(full_entries()))
    with pytest.raises(currents.CurrentsError, match=r"the \[layout\] table lacks cascode_well_ma"):
        currents.read_layout(path)


@pytest.mark.parametrize("damage, message", [
    ("syntax", "not a readable TOML file"),
    ("netlist", "netlist is 'drawn', not one of schematic, extracted, carried"),
    ("no measure", "the report holds no [[measure]]"),
    ("figure", "load_ma.peak must be a number, got 'high'"),
    ("missing", "no such currents report"),
])
def test_garbled_report_is_refused(tmp_path, capsys, damage, message):
    path = report_with(tmp_path, [("tt", "schematic", every_key(10.0, 20.0))])
    text = path.read_text()
    if damage == "syntax":
        path.write_text(text.replace("[[measure]]", "[[measure]", 1))
    elif damage == "netlist":
        path.write_text(text.replace('netlist = "schematic"', 'netlist = "drawn"'))
    elif damage == "no measure":
        path.write_text(text.split("[[measure]]")[0])
    elif damage == "figure":
        path.write_text(text.replace("load_ma = {rms = 10.0, peak = 20.0}", 'load_ma = {rms = 10.0, peak = "high"}'))
    else:
        path.unlink()
    code = cli.main(["currents", "table", "--report", str(path)])
    err = capsys.readouterr().err
    print(err)
    assert code != 0
    assert message in err


# carrying probed figures to the extraction

@pytest.mark.parametrize("vddd, vss, expected", [(1.2, 1.1, 1.2), (1.1, 1.2, 1.2), (0.99, 0.98, 1.0),
                                                 (1.01, 0.5, 1.01)],
                         ids=["VDDD larger", "VSS larger", "both just under 1", "just over 1"])
def test_gate_current_takes_the_larger_ratio_never_below_one(vddd, vss, expected):
    probed = {"gate_p_ma": {"rms": 10.0, "peak": 50.0}, "well_ma": {"rms": 2.0, "peak": 20.0}}
    found = {"vddd_ma": {"rms": vddd, "peak": 1.0}, "vss_ma": {"rms": vss, "peak": 0.9},
             "vdd_switch_ma": {"rms": 0.95, "peak": 1.3}}
    carried = currents.carry(probed, found)
    assert carried["gate_p_ma"] == {"rms": pytest.approx(10.0 * expected), "peak": pytest.approx(50.0)}
    assert carried["well_ma"] == {"rms": pytest.approx(2.0), "peak": pytest.approx(26.0)}


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_probed_key_takes_its_largest_probe_per_um(order):
    probes = [currents.Probe("vprobe_xmpa_pu3_d", "pmos_ma_per_um", "xmpa_pu3", "drain", 500.0),
              currents.Probe("vprobe_xmpb_pu1_d", "pmos_ma_per_um", "xmpb_pu1", "drain", 50.0)]
    if order == "larger last":
        probes.reverse()
    figures = {"i_probe_xmpa_pu3_d_rms_ma": 30.0, "i_probe_xmpa_pu3_d_peak_ma": 200.0,
               "i_probe_xmpb_pu1_d_rms_ma": 2.0, "i_probe_xmpb_pu1_d_peak_ma": 15.0}
    found = currents.probe_entries(figures, probes)
    assert found["pmos_ma_per_um"] == {"rms": pytest.approx(0.06), "peak": pytest.approx(0.4)}


def stand_in_runs(monkeypatch, fail=None, drop=None):
    """Bench runs replaced by fixed figures: 10 mA RMS and 40 mA peak everywhere on the schematic, and on the
    extraction VDDD 20% up in RMS and VDDA 10% down in peak."""
    def run_task(task, design, root):
        if fail == (task.corner, task.bench, task.netlist):
            raise bench.BenchError(f"the {task.bench} runner failed at {task.corner}: planted")
        netlist = (root / "probed.spice").read_text() if task.netlist == "schematic" else ""
        stems = list(runner.PIN_WAVES) + re.findall(r"^VPROBE_(\S+)", netlist, re.MULTILINE)
        figures = {}
        for stem in stems:
            stem = stem.lower() if stem in runner.PIN_WAVES else f"probe_{stem.lower()}"
            figures[f"i_{stem}_rms_ma"], figures[f"i_{stem}_peak_ma"] = 10.0, 40.0
        if task.netlist == "extracted":
            figures["i_vddd_rms_ma"] = 12.0
            figures["i_vdda_peak_ma"] = figures["i_vddb_peak_ma"] = 36.0
        if task.netlist == "schematic" and task.corner == "tt":
            figures.pop(drop, None)
        return bench.Run(figures, 1.0, root / task.name)
    monkeypatch.setattr(currents, "run_task", run_task)


def test_probe_report_carries_and_tables(tmp_path, monkeypatch):
    stand_in_runs(monkeypatch)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* stand-in\n")
    path, _ = currents.probe(ROOT / "design" / "hbridge.toml", tmp_path / "run", ["tt", "ff_cold"], 2, extracted,
                             "rimdrive currents probe (test)")
    text = path.read_text()
    assert text.startswith("# Generated by: rimdrive currents probe (test)\n")
    _, measures = currents.read_report(path)
    assert len(measures) == 12
    found = currents.largest(measures)
    print({key: found[key] for key in ("vdd_switch_ma", "gate_p_ma", "pmos_switch_device_ma", "well_ma")})
    assert found["vdd_switch_ma"] == (10.0, 36.0)
    assert found["pmos_switch_device_ma"] == (10.0, 40.0)
    assert found["gate_p_ma"] == (pytest.approx(12.0), 40.0)
    # the narrowest PMOS driver, XMPA_PD1 at 28.74 um, carried by the VDDD ratio
    assert found["pmos_ma_per_um"][0] == pytest.approx(12.0 / 28.74, rel=1e-5)
    lines = currents.table_lines(path)
    assert "gate_p_ma and gate_n_ma by the larger of VDDD and VSS" in " ".join(lines)


@pytest.mark.parametrize("fail, drop, message", [
    (("ss_hot", "dsm", "extracted"), None,
     "dsm bench at ss_hot on the extracted netlist: the dsm runner failed at ss_hot: planted"),
    (None, "i_probe_xmpa_sw_g_peak_ma",
     "on the schematic netlist: the bench printed no i_probe_xmpa_sw_g_peak_ma"),
], ids=["ngspice failure", "missing figure"])
def test_probe_fails_naming_the_corner_and_bench(tmp_path, monkeypatch, fail, drop, message):
    stand_in_runs(monkeypatch, fail, drop)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* stand-in\n")
    with pytest.raises(currents.CurrentsError) as caught:
        currents.probe(ROOT / "design" / "hbridge.toml", tmp_path / "run", ["tt", "ss_hot"], 2, extracted)
    print(caught.value)
    assert message in str(caught.value)
    assert drop is None or "bench at tt" in str(caught.value)
    assert not (tmp_path / "run" / "currents.toml").exists()
