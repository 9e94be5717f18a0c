"""Stream bench on stand-in blocks and synthetic waveforms"""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from rimdrive import bench, dsm_bench, measure, stream

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "dsm.py"
BIT = 312.5e-12
EDGE = 20e-12
RLOAD, LRES, CRES = 25.0, 29.84e-9, 1.326e-12


def write_stream(path, names, settle_periods=11):
    parts = [stream.pattern_part(name, stream.SIGNOFF_PATTERNS[name], settle_periods) for name in names]
    stream.write(path, parts, "rimdrive dsm --patterns (test stream)")
    return path


# hand values from the harmonics of the differential drive

def hand_load(pattern, vdd, level_map=dsm_bench.LEVEL_MAP, points=4000):
    """Steady-state load current of a repeated pattern with ideal legs: the sum over harmonics of V_k / Z(k w)."""
    period = len(pattern) * BIT
    time = numpy.arange(points) * period / points
    drive = numpy.zeros(points)
    for leg, sign in ((0, 1), (1, -1)):
        levels = [level_map[level][leg] for level in pattern]
        for index, t in enumerate(time):
            bit = int(t // BIT)
            into = t - bit * BIT
            now, before = levels[bit], levels[bit - 1]
            # ramp of the edge time centred on each bit boundary, and the tail of the next one
            if into < EDGE / 2:
                value = before + (now - before) * (0.5 + into / EDGE)
            elif BIT - into < EDGE / 2:
                after = levels[(bit + 1) % len(levels)]
                value = now + (after - now) * (0.5 - (BIT - into) / EDGE)
            else:
                value = now
            drive[index] += sign * value * vdd
    spectrum = numpy.fft.rfft(drive) / points
    omega = 2 * math.pi / period
    current = numpy.zeros(points)
    power = 0.0
    for k in range(1, len(spectrum)):
        w = k * omega
        impedance = RLOAD + 1j * w * LRES + 1 / (1j * w * CRES)
        amplitude = 2 * spectrum[k] / impedance
        current += numpy.real(amplitude * numpy.exp(1j * w * time))
        power += abs(amplitude) ** 2 * RLOAD / 2
    return time, current, power


def hand_at(time, current, at):
    return float(numpy.interp(at, time, current))


@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    runs = {}
    for name in ("rise_b", "rise_a", "fall_a"):
        folder = tmp_path_factory.mktemp(name)
        path = write_stream(folder / "one.stream", [name])
        print(f"running the stream bench on the ideal source, part {name}")
        runs[name] = bench.run_dsm("tt", netlist=CASES / "hbridge_ideal_source.spice", stream=path,
                                   run_dir=folder / "run", no_switch_devices=True)
    # fall_a kept by --parts from a stream that holds rise_a before it
    folder = tmp_path_factory.mktemp("kept")
    path = write_stream(folder / "two.stream", ["rise_a", "fall_a"])
    runs["kept"] = bench.run_dsm("tt", netlist=CASES / "hbridge_ideal_source.spice", stream=path,
                                 run_dir=folder / "run", no_switch_devices=True, parts=["fall_a"])
    return runs


@pytest.mark.parametrize("name, leg, rising, boundary, fraction", [
    ("rise_b", "b", True, 3, 0.88), ("rise_a", "a", True, 3, 0.88), ("fall_a", "a", False, 7, 0.76)])
def test_level_map_gives_the_hand_current_at_the_hard_edge(ideal_runs, name, leg, rising, boundary, fraction):
    vdd = bench.corner("tt")["vdd"]
    figures = ideal_runs[name].figures
    time, current, power = hand_load(stream.SIGNOFF_PATTERNS[name], vdd)
    peak = float(numpy.max(numpy.abs(current)))
    out_of_node = hand_at(time, current, boundary * BIT) * (1 if leg == "a" else -1)
    opposing = out_of_node if rising else -out_of_node
    read = figures[f"i_hard_{'rise' if rising else 'fall'}_{leg}_ma"]
    print(f"{name}: hard edge {read:.2f} mA against {opposing * 1e3:.2f} mA by hand ({opposing / peak:.3f} of the "
          f"peak), peak {figures[f'i_load_peak_{name}_ma']:.2f} against {peak * 1e3:.2f} mA, load power "
          f"{figures[f'p_load_{name}_mw']:.2f} against {power * 1e3:.2f} mW")
    assert opposing / peak == pytest.approx(fraction, abs=0.01)
    assert read == pytest.approx(opposing * 1e3, rel=0.02)
    assert figures[f"i_load_peak_{name}_ma"] == pytest.approx(peak * 1e3, rel=0.02)
    assert figures[f"p_load_{name}_mw"] == pytest.approx(power * 1e3, rel=0.02)


def test_swapped_level_map_misses_the_hand_current():
    # legs swapped, the 0 to -1 edge of rise_b becomes a rise on leg A with the current helping it
    vdd = bench.corner("tt")["vdd"]
    swapped = {level: (inputs[1], inputs[0]) for level, inputs in dsm_bench.LEVEL_MAP.items()}
    time, current, _ = hand_load(stream.SIGNOFF_PATTERNS["rise_b"], vdd, swapped)
    peak = float(numpy.max(numpy.abs(current)))
    out_of_b = -hand_at(time, current, 3 * BIT)
    print(f"swapped map: {out_of_b / peak:.3f} of the peak out of OUTB")
    assert out_of_b / peak != pytest.approx(0.88, abs=0.05)


def test_ideal_stream_draws_what_it_delivers(ideal_runs):
    figures = ideal_runs["rise_b"].figures
    assert figures["vds_peak_v"] == pytest.approx(bench.corner("tt")["vdd"], rel=0.01)
    assert figures["stalled_edge_count"] == 0


def test_kept_part_runs_as_if_alone(ideal_runs):
    alone, kept = ideal_runs["fall_a"], ideal_runs["kept"]
    assert [part.name for part in stream.read(kept.run_dir / "stream.txt").parts] == ["fall_a"]
    assert "vds_peak_rise_a_v" not in kept.figures
    for name in ("i_load_peak_fall_a_ma", "p_load_fall_a_mw", "i_hard_fall_a_ma", "vds_peak_v"):
        assert kept.figures[name] == pytest.approx(alone.figures[name], rel=1e-6)


# runner refusals

def test_unknown_part_fails_the_bench(tmp_path):
    path = write_stream(tmp_path / "ok.stream", ["rise_b"])
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    result = subprocess.run([sys.executable, str(RUNNER), "--stream", str(path), "--parts", "rise_b,fall_c",
                             "--no-switch-devices"], cwd=ROOT, env=runner_env(run_dir), capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0 and result.stdout == ""
    assert "no part named fall_c" in result.stderr


def runner_env(run_dir):
    return dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD="1.2", PDK=bench.KIT,
                SIGNOFF_NETLIST=str(CASES / "hbridge_ideal_source.spice"), SIGNOFF_HEADER=str(run_dir / "header.spice"))


def test_part_shorter_than_the_settle_count_fails_the_bench(tmp_path):
    text = write_stream(tmp_path / "ok.stream", ["rise_b"]).read_text()
    short = text.replace("settle=11", "settle=3")
    lines = short.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("# part"))
    short = "\n".join(lines[:header + 1 + 16]) + "\n"
    (tmp_path / "short.stream").write_text(short)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "header.spice").write_text(bench.header_text(bench.corner("tt")))
    result = subprocess.run([sys.executable, str(RUNNER), "--stream", str(tmp_path / "short.stream"),
                             "--no-switch-devices"], cwd=ROOT, env=runner_env(run_dir), capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0 and result.stdout == ""
    assert "fewer than the 11 periods" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "bad symbol"])
def test_missing_or_garbled_stream_fails_the_bench(tmp_path, damage):
    path = tmp_path / "bad.stream"
    if damage == "bad symbol":
        text = write_stream(tmp_path / "ok.stream", ["rise_b"]).read_text()
        path.write_text(text.replace("\n0\n", "\nx\n", 1))
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    result = subprocess.run([sys.executable, str(RUNNER), "--stream", str(path), "--no-switch-devices"], cwd=ROOT,
                            env=runner_env(run_dir), capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# settling check and figures on synthetic waveforms

def synthetic(parts, last_peak_ratio=1.0, dip=None):
    """Ideal legs with a steady 40 mA sine of load current; the last repeat of each part scaled by the ratio."""
    timings = dsm_bench.timeline(parts, BIT, BIT)
    stop = timings[-1].stop + 1.5 * BIT
    time = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    levels = [level for part in parts for level in part.levels]
    inputs = {"a": [], "b": []}
    for t in time:
        bit = int((t - BIT) // BIT)
        level = levels[bit] if 0 <= bit < len(levels) else 0
        inputs["a"].append(1.2 * dsm_bench.LEVEL_MAP[level][0])
        inputs["b"].append(1.2 * dsm_bench.LEVEL_MAP[level][1])
    load = []
    for t in time:
        value = 0.04 * math.sin(2 * math.pi * 800e6 * t)
        if any(timing.stop - timing.repeat_time <= t <= timing.stop for timing in timings):
            value *= last_peak_ratio
        load.append(value)
    waves = {"time": time, "v(ina)": inputs["a"], "v(inb)": inputs["b"], "v(outa)": list(inputs["a"]),
             "v(outb)": list(inputs["b"]), "i(vload)": load}
    for name in ("vdda", "vddb"):
        waves[f"v({name})"] = [1.2] * len(time)
    for name in ("vssa", "vssb"):
        waves[f"v({name})"] = [0.0] * len(time)
    if dip:
        node, at, value = dip
        index = min(range(len(time)), key=lambda k: abs(time[k] - at))
        waves[node][index] = value
    return waves, timings


@pytest.mark.parametrize("ratio, settled", [(1.0105, False), (1.0095, True), (0.9895, False), (0.9905, True)])
def test_settling_check_just_past_and_inside_one_percent(ratio, settled):
    parts = [stream.pattern_part("rise_b", stream.SIGNOFF_PATTERNS["rise_b"])]
    waves, timings = synthetic(parts, ratio)
    if settled:
        dsm_bench.check_settled(waves["time"], waves["i(vload)"], timings)
    else:
        with pytest.raises(bench.BenchError, match="has not settled"):
            dsm_bench.check_settled(waves["time"], waves["i(vload)"], timings)


@pytest.mark.parametrize("node, part, value, expected", [
    ("v(outa)", "rise_b", -0.31, 1.51), ("v(outb)", "rise_b", -0.27, 1.47),
    ("v(outb)", "fall_a", -0.33, 1.53), ("v(outa)", "fall_a", 1.49, 1.49)])
def test_vds_peak_reads_a_planted_dip_or_overshoot(node, part, value, expected):
    parts = [stream.pattern_part(name, stream.SIGNOFF_PATTERNS[name]) for name in ("rise_b", "fall_a")]
    timings = {timing.name: timing for timing in dsm_bench.timeline(parts, BIT, BIT)}
    at = (timings[part].measured + timings[part].stop) / 2 + 0.3e-12
    waves, _ = synthetic(parts, dip=(node, at, value))
    legs = {leg: (waves[f"v(vdd{leg.lower()})"], waves[f"v(out{leg.lower()})"], waves[f"v(vss{leg.lower()})"])
            for leg in ("A", "B")}
    span = (timings[part].measured, timings[part].stop)
    found, leg, switch = measure.vds_peak(waves["time"], legs, *span)
    print(f"{node} at {value} V in {part}: {found:.3f} V on the {switch} of leg {leg}")
    assert found == pytest.approx(expected, abs=1e-9)
    assert leg == node[-2].upper()
    assert switch == ("pmos" if value < 0.6 else "nmos")
    other = "fall_a" if part == "rise_b" else "rise_b"
    quiet = measure.vds_peak(waves["time"], legs, timings[other].measured, timings[other].stop)[0]
    assert quiet == pytest.approx(1.2)


@pytest.mark.parametrize("leg, sign", [("A", 1), ("B", -1)])
def test_hard_edge_current_takes_the_opposing_sense(leg, sign):
    time = [0.0, 1e-9]
    load = [sign * 0.03, sign * 0.03]
    rise = measure.Edge(leg, True, 0.5e-9, 0.8e-9, 0.5e-9, 0.52e-9, False)
    fall = measure.Edge(leg, False, 0.5e-9, 0.8e-9, 0.5e-9, 0.52e-9, False)
    worst = dsm_bench.hard_edges(time, load, [rise, fall])
    # current out of the node opposes the rise and helps the fall
    assert worst[(leg, True)][0] == pytest.approx(0.03)
    assert worst[(leg, False)][0] == pytest.approx(-0.03)


def test_resonator_energy_of_a_steady_tone_is_constant():
    # at resonance the energy moves between L and C and its sum stays at L I^2 / 2
    omega = 1 / math.sqrt(LRES * CRES)
    time = [k * 1e-12 for k in range(5001)]
    load = [0.04 * math.cos(omega * t) for t in time]
    energy = dsm_bench.resonator_energy(time, load, LRES, CRES)
    assert max(energy) == pytest.approx(LRES * 0.04 ** 2 / 2, rel=2e-3)
    assert min(energy) == pytest.approx(LRES * 0.04 ** 2 / 2, rel=2e-3)


def test_inputs_hold_their_last_level_past_the_stop_time():
    parts = [stream.pattern_part("rise_a", stream.SIGNOFF_PATTERNS["rise_a"], 11)]
    text, stop_time = dsm_bench.inputs_text(parts, 1.2, BIT, EDGE, 2 * BIT)
    print(text.splitlines()[-4:])

    # ngspice stopped with a timestep too small where a source breakpoint fell on the stop time itself
    sources = text.split("pwl(")[1:]
    assert len(sources) == 2
    for source in sources:
        points = [line.split() for line in source.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
        last, before = points[-1], points[-2]
        assert float(last[1]) == pytest.approx(stop_time + BIT)
        assert last[2] == before[2]
        assert all(float(point[1]) < stop_time for point in points[:-1])
    assert f".csparam stop_time={stop_time:.6e}" in text
