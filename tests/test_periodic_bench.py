"""Periodic bench through ngspice on stand-in blocks"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rimdrive import bench, measure, runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "periodic.py"



def hand_power(vdd, load=25.0):
    return 8 / math.pi ** 2 * vdd ** 2 / load


# channel current sign

def test_psp_channel_current_sign(tmp_path):
    # ids is never negative, and ids*sdint is the current into the NMOS drain and out of the PMOS drain
    run_dir = tmp_path / "sign"
    run_dir.mkdir()
    (run_dir / "header.spice").write_text(bench.header_text(bench.corner("tt")))
    shutil.copyfile(bench.kit_root() / ".spiceinit", run_dir / ".spiceinit")
    shutil.copyfile(CASES / "ids_sign.sp", run_dir / "ids_sign.sp")
    env = dict(os.environ, PDK=bench.KIT)
    env.pop("SPICE_USERINIT_DIR", None)
    subprocess.run(["ngspice", "-b", "ids_sign.sp"], cwd=run_dir, env=env, capture_output=True, check=True)

    values = dict(re.findall(r"^(\S+) = (\S+)$", (run_dir / "ids_sign.txt").read_text(), re.MULTILINE))
    assert len(values) == 12, values
    for device, source, into_drain in (("n.xn1.nsg13_lv_nmos", "vdn1", True), ("n.xn2.nsg13_lv_nmos", "vdn2", True),
                                       ("n.xp1.nsg13_lv_pmos", "vdp1", False), ("n.xp2.nsg13_lv_pmos", "vdp2", False)):
        ids, sdint = float(values[f"@{device}[ids]"]), float(values[f"@{device}[sdint]"])
        # ngspice gives the drain source's current into its positive node, which is out of the drain
        out_of_drain = float(values[f"i({source})"])
        channel = -out_of_drain if into_drain else out_of_drain
        print(f"{device}: ids {ids * 1e3:.3f} mA, sdint {sdint:+.0f}, terminal {channel * 1e3:+.3f} mA")
        assert ids > 0
        assert ids * sdint == pytest.approx(channel, rel=1e-3)
    assert {float(values["@n.xn1.nsg13_lv_nmos[sdint]"]), float(values["@n.xn2.nsg13_lv_nmos[sdint]"])} == {1, -1}


# ideal square-wave source

@pytest.fixture(scope="module")
def ideal_source(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("ideal_source")
    print("running the periodic bench on the ideal square-wave source")
    return bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_source.spice", run_dir=run_dir,
                              no_switch_devices=True)


def test_ideal_source_gives_the_hand_power(ideal_source):
    vdd = bench.corner("tt")["vdd"]
    hand_mw = hand_power(vdd) * 1e3
    read_mw = ideal_source.figures["p_load_mw"]
    print(f"load power {read_mw:.3f} mW against the hand value {hand_mw:.3f} mW")
    assert read_mw == pytest.approx(hand_mw, rel=0.02)
    assert ideal_source.figures["pout_dbm"] == pytest.approx(10 * math.log10(hand_mw), abs=0.09)


def test_ideal_source_draws_what_it_delivers(ideal_source):
    figures = ideal_source.figures
    print(f"drain efficiency {figures['eta_drain_pct']:.2f}%, total {figures['eta_total_pct']:.2f}%")
    assert figures["eta_drain_pct"] == pytest.approx(100, abs=1)
    assert figures["p_vdda_mw"] == pytest.approx(figures["p_vddb_mw"], rel=0.01)


def test_ideal_source_stress_is_the_supply(ideal_source):
    # a rail-to-rail node puts exactly vdd across the off switch
    vdd = bench.corner("tt")["vdd"]
    print(f"vds_peak {ideal_source.figures['vds_peak_v']:.4f} V against vdd {vdd} V")
    assert ideal_source.figures["vds_peak_v"] == pytest.approx(vdd, rel=0.01)


def test_ideal_source_peak_current_is_the_hand_value(ideal_source):
    # fundamental only: (4/pi) vdd across the 25 ohm load
    vdd = bench.corner("tt")["vdd"]
    hand_ma = 1e3 * 4 / math.pi * vdd / 25
    print(f"peak load current {ideal_source.figures['i_load_peak_ma']:.2f} mA against {hand_ma:.2f} mA")
    assert ideal_source.figures["i_load_peak_ma"] == pytest.approx(hand_ma, rel=0.03)


def test_ideal_source_edges_are_the_input_edges(ideal_source):
    # 20 ps input edges give 16 ps from 10% to 90%
    figures = ideal_source.figures
    assert figures["t_sw_ps"] == pytest.approx(16, abs=0.5)
    assert figures["edge_count"] == 8 and figures["stalled_edge_count"] == 0


def test_ideal_source_leaves_out_the_channel_figures(ideal_source):
    assert "shoot_through_pct" not in ideal_source.figures
    assert "i_st_peak_ma" not in ideal_source.figures


def test_block_without_switches_fails_unless_asked(tmp_path):
    with pytest.raises(bench.BenchError, match="no pmos switch of leg A"):
        bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_source.spice", run_dir=tmp_path / "run")


# ideal gates, no overlap

def test_ideal_gates_without_overlap_read_below_one_percent(tmp_path):
    print("running the periodic bench on ideal gates with a 20 ps gap")
    run = bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_gates.spice", run_dir=tmp_path / "run")
    figures = run.figures
    print(f"shoot-through {figures['shoot_through_pct']:.4f}% by channel, "
          f"{figures['shoot_through_pin_pct']:.4f}% by pin, {run.seconds:.1f} s")
    assert figures["shoot_through_pct"] < 1


def test_cascode_ideal_gates_without_overlap_read_below_one_percent(tmp_path):
    print("running the periodic bench on ideal gates with a 20 ps gap, cascode leg")
    run = bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_gates_cascode.spice", run_dir=tmp_path / "run",
                             design=CASES / "sizing_cascode.toml")
    figures = run.figures
    print(f"shoot-through {figures['shoot_through_pct']:.4f}% by channel, "
          f"{figures['shoot_through_pin_pct']:.4f}% by pin, vds {figures['vds_peak_v']:.3f} V, "
          f"soa {figures['soa_peak_v']:.3f} V, bias moves {figures['vbp_move_mv']:.1f} and "
          f"{figures['vbn_move_mv']:.1f} mV, {run.seconds:.1f} s")
    assert figures["shoot_through_pct"] < 1
    assert figures["soa_peak_v"] >= figures["vds_peak_v"]


def test_cascode_block_needs_its_bias_from_a_cascode_sizing(tmp_path):
    with pytest.raises(bench.BenchError, match="sizes a single leg"):
        bench.run_periodic("tt", netlist=CASES / "hbridge_ideal_gates_cascode.spice", run_dir=tmp_path / "run",
                           design=ROOT / "design" / "hbridge.toml")


# planted overlap of known current

def overlap_run(run_dir, cell, decks=("overlap.sp", "overlap_dc.sp")):
    """Run the no-load overlap deck and its operating point on a stand-in cell."""
    run_dir.mkdir()
    kit = bench.kit_root()
    (run_dir / "header.spice").write_text(bench.header_text(bench.corner("tt")))
    shutil.copyfile(cell, run_dir / "cells.spice")
    shutil.copyfile(kit / ".spiceinit", run_dir / ".spiceinit")
    for deck in decks:
        shutil.copyfile(CASES / deck, run_dir / deck)
    switches = runner.find_switches(cell.read_text())
    (run_dir / "saves.spice").write_text(runner.saves_text(switches, cell.name))

    env = dict(os.environ, PDK=bench.KIT)
    env.pop("SPICE_USERINIT_DIR", None)
    for deck in reversed(decks):
        with open(run_dir / f"{deck}.log", "w") as log:
            subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=env, stdout=log, stderr=subprocess.STDOUT,
                           check=True)

    known = re.search(r"i\(vvssa\) = (\S+)", (run_dir / decks[1].replace(".sp", ".txt")).read_text())
    assert known, "the operating point printed no crowbar current"
    waves = measure.read_table(run_dir / "overlap.txt", ["v(outa)", "i(vvdda)", "i(vvssa)"])
    channels = measure.read_table(run_dir / "switches.txt", ["ip_a", "in_a"])
    return float(known[1]), waves, channels


@pytest.mark.parametrize("cell, decks", [
    ("hbridge_ideal_gates.spice", ("overlap.sp", "overlap_dc.sp")),
    ("hbridge_ideal_gates_split.spice", ("overlap.sp", "overlap_dc.sp")),
    ("hbridge_ideal_gates_cascode.spice", ("overlap_cascode.sp", "overlap_dc_cascode.sp")),
])
def test_planted_overlap_reads_its_known_current(tmp_path, cell, decks):
    known, waves, channels = overlap_run(tmp_path / "run", CASES / cell, decks)
    time = waves["time"]
    start, stop = time[0], time[-1]

    by_channel = measure.crowbar(channels["ip_a"], channels["in_a"])
    by_pin = measure.crowbar([-i for i in waves["i(vvdda)"]], waves["i(vvssa)"])
    channel_peak = measure.peak(time, by_channel, start, stop)
    pin_peak = measure.peak(time, by_pin, start, stop)
    hidden = max(c - p for c, p in zip(by_channel, by_pin))
    print(f"{cell}: known {known * 1e3:.2f} mA, channel peak {channel_peak * 1e3:.2f} mA "
          f"({100 * (channel_peak / known - 1):+.2f}%), pin peak {pin_peak * 1e3:.2f} mA "
          f"({100 * (pin_peak / known - 1):+.2f}%), pins hide up to {hidden * 1e3:.2f} mA at one instant")
    assert channel_peak == pytest.approx(known, rel=0.03)

    # the turning-off PMOS returns its gate charge through VDDA, about 17 mA for a 50 ps edge
    assert hidden > 0.010

    # a swapped current sense must not give the known value
    swapped = measure.crowbar([-i for i in channels["ip_a"]], channels["in_a"])
    swapped_peak = measure.peak(time, swapped, start, stop)
    print(f"{cell}: with the PMOS sense swapped, {swapped_peak * 1e3:.2f} mA")
    assert swapped_peak != pytest.approx(known, rel=0.03)


# runner refuses what it can't measure

@pytest.fixture
def measured_copy(ideal_source, tmp_path):
    run_dir = tmp_path / "copy"
    shutil.copytree(ideal_source.run_dir, run_dir)
    return run_dir


def remeasure(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD="1.2",
               SIGNOFF_NETLIST=str(run_dir / "cells.spice"), SIGNOFF_HEADER=str(run_dir / "header.spice"))
    return subprocess.run([sys.executable, str(RUNNER), "--measure-only", "--no-switch-devices"], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_remeasure_of_an_intact_run_gives_its_figures(measured_copy, ideal_source):
    result = remeasure(measured_copy)
    assert result.returncode == 0, result.stderr
    assert bench.parse_figures(result.stdout) == ideal_source.figures


@pytest.mark.parametrize("damage", ["drop i(vload)", "garble v(outa)", "cut short", "drop the window"])
def test_damaged_bench_output_fails(measured_copy, damage):
    data = measured_copy / "periodic.txt"
    if damage == "drop i(vload)":
        lines = data.read_text().splitlines()
        column = lines[0].split().index("i(vload)")
        data.write_text("\n".join(" ".join(f for k, f in enumerate(line.split()) if k != column) for line in lines))
    elif damage == "garble v(outa)":
        lines = data.read_text().splitlines()
        column = lines[0].split().index("v(outa)")
        fields = lines[len(lines) // 2].split()
        fields[column] = "1.2e-0.3"
        lines[len(lines) // 2] = " ".join(fields)
        data.write_text("\n".join(lines))
    elif damage == "cut short":
        lines = data.read_text().splitlines()
        data.write_text("\n".join(lines[: len(lines) * 3 // 4]))
    else:
        (measured_copy / "window.txt").unlink()

    result = remeasure(measured_copy)
    print(f"{damage}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_runner_without_its_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
