"""Bandpass delta-sigma modulator and the dsm command"""

import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rimdrive import cli, dsm, stream

ROOT = Path(__file__).resolve().parents[1]

# coherent record: 8192 bits at 3.2 GHz, the tone 16 bins (6.25 MHz) above fs/4
FS = 3.2e9
RECORD = 8192
SKIP = 1024
TONE_BIN = RECORD // 4 + 16
CHANNEL_HZ = 25e6


def bin_tone(amplitude):
    return dsm.Signal(kind="tone", amplitude=amplitude, fs_hz=FS, offset_hz=16 * FS / RECORD)


def spectrum(levels):
    """Rectangular-window spectrum scaled to cosine amplitude."""
    return np.abs(np.fft.rfft(np.asarray(levels, dtype=float))) * 2 / len(levels)


def in_band_noise_dbc(amplitudes):
    half_channel = round(CHANNEL_HZ / 2 / (FS / RECORD))
    band = np.arange(RECORD // 4 - half_channel, RECORD // 4 + half_channel + 1)
    noise = sum(amplitudes[k] ** 2 for k in band if k != TONE_BIN)
    return 10 * math.log10(noise / amplitudes[TONE_BIN] ** 2)


def run_cli(*options):
    try:
        return cli.main(["dsm", *options])
    except SystemExit as stop:
        return stop.code


def write_stream(path, *options):
    code = run_cli("--bits", "512", "--amplitude", "0.5", "--out", str(path), *options)
    assert code == 0
    return path.read_bytes()


# noise shaping and signal transfer

def test_ntf_notch_at_fs_over_4():
    amplitudes = spectrum(dsm.generate(bin_tone(0.5), RECORD, 3, SKIP))
    shaped = in_band_noise_dbc(amplitudes)
    print(f"in-band noise, 25 MHz around fs/4: {shaped:.1f} dBc")
    assert shaped <= -40

    # the same measurement on a loop built with z^-1 -> +z^-2, notched at 0 and fs/2, must miss the limit
    samples = bin_tone(0.5).samples(SKIP + RECORD)
    wrong = interleaved(samples, 3, demodulate=False)[SKIP:]
    unshaped = in_band_noise_dbc(spectrum(wrong))
    print(f"in-band noise with the wrong sign: {unshaped:.1f} dBc")
    assert unshaped > -40


def test_carrier_amplitude_follows_the_input():
    # STF = z^-4 has unit gain, so the fundamental of the stream equals the input amplitude
    carrier = spectrum(dsm.generate(bin_tone(0.5), RECORD, 3, SKIP))[TONE_BIN]
    error = carrier / 0.5 - 1
    print(f"carrier amplitude {carrier:.5f} against 0.5, error {100 * error:+.3f}%")
    assert abs(error) <= 0.02


def test_loop_follows_ntf_and_stf():
    # V = z^-4 U + (1 + z^-2)^2 E with E = V - X2, from rest; a sign slip in z^-1 -> -z^-2 gives (1 - z^-2)^2
    samples = dsm.Signal(amplitude=0.7, seed=5).samples(3000)
    steps = list(dsm.run(samples, 3))
    levels = [v for v, _ in steps]
    errors = [v - x2 for v, x2 in steps]

    def past(sequence, n, delay):
        return sequence[n - delay] if n >= delay else 0.0

    worst = max(abs(levels[n] - past(samples, n, 4) - errors[n] - 2 * past(errors, n, 2) - past(errors, n, 4))
                for n in range(len(levels)))
    print(f"largest residue of the NTF and STF identity: {worst:.2e}")
    assert worst < 1e-9
    assert len(set(levels)) == 3


def lowpass(samples, levels):
    """Reference lowpass loop with I = z^-1 / (1 - z^-1)."""
    decide = dsm.quantizer(levels)
    x1 = x2 = 0.0
    u = v = 0
    out = []
    for sample in samples:
        x1, x2 = x1 + (u - v), x2 + (x1 - 2 * v)
        u, v = sample, decide(x2)
        out.append(v)
    return out


def interleaved(samples, levels, demodulate=True):
    """Two lowpass loops on the even and odd samples, each negated every other sample when demodulate is set."""
    out = [0] * len(samples)
    for phase in (0, 1):
        signs = [(-1) ** m if demodulate else 1 for m in range(len(samples[phase::2]))]
        inputs = [sign * x for sign, x in zip(signs, samples[phase::2])]
        out[phase::2] = [sign * v for sign, v in zip(signs, lowpass(inputs, levels))]
    return out


@pytest.mark.parametrize("levels", dsm.LEVELS)
def test_bandpass_loop_is_two_interleaved_lowpass_loops(levels):
    # z^-1 -> -z^-2 splits the loop into the even and odd samples, each a lowpass loop on a demodulated input
    samples = dsm.Signal(amplitude=0.6, seed=3).samples(4000)
    bandpass = dsm.modulate(samples, levels)
    assert bandpass == interleaved(samples, levels)
    assert bandpass != interleaved(samples, levels, demodulate=False)


# quantizers and signals

def test_quantizer_levels():
    three, two = dsm.quantizer(3), dsm.quantizer(2)
    assert [three(x) for x in (-0.51, -0.5, -0.49, 0.0, 0.49, 0.5, 0.51)] == [-1, -1, 0, 0, 0, 1, 1]
    assert [two(x) for x in (-1e-9, 0.0, 1e-9)] == [-1, 1, 1]
    with pytest.raises(dsm.DsmError, match="levels must be 2 or 3"):
        dsm.quantizer(4)


def test_rotation_matches_the_library():
    for turns in (-0.25, -0.1, -1e-3, 0.0, 2.5e-3, 0.125, 0.25):
        cosine, sine = dsm.rotation(turns)
        assert cosine == pytest.approx(math.cos(2 * math.pi * turns), abs=1e-15)
        assert sine == pytest.approx(math.sin(2 * math.pi * turns), abs=1e-15)
    with pytest.raises(dsm.DsmError):
        dsm.rotation(0.3)


def test_envelope_stays_in_its_channel():
    samples = np.asarray(dsm.Signal(amplitude=0.8, seed=1).samples(RECORD))
    assert np.max(np.abs(samples)) <= 0.8 + 1e-12
    power = np.abs(np.fft.rfft(samples * np.hanning(RECORD))) ** 2
    frequency = np.fft.rfftfreq(RECORD, 1 / FS)
    inside = power[np.abs(frequency - FS / 4) <= CHANNEL_HZ / 2 + 4 * FS / RECORD].sum()
    print(f"input power inside the channel: {100 * inside / power.sum():.4f}%")
    assert inside / power.sum() > 0.999


def test_envelope_peak_equals_the_amplitude():
    real, imag = dsm.tones([1e-3, -2e-3], [(1.0, 0.0), (0.0, 1.0)], 100)
    assert real[0] == 1.0 and imag[0] == 1.0
    signal = dsm.Signal(amplitude=0.3, seed=2)
    unit = signal.unit(2000)
    # the carrier samples give the real and imaginary parts in turn, so two neighbours give the magnitude to
    # within the envelope's change over one bit
    peak = max(math.hypot(unit[n], unit[n + 1]) for n in range(len(unit) - 1))
    assert max(abs(x) for x in unit) <= 1.0
    assert peak == pytest.approx(1.0, abs=0.01)
    assert signal.samples(2000) == [0.3 * x for x in unit]


@pytest.mark.parametrize("settings, words", [
    ({"kind": "chirp"}, "signal must be one of envelope, tone"),
    ({"amplitude": -0.1}, "amplitude must not be negative"),
    ({"amplitude": math.nan}, "amplitude must be a finite number"),
    ({"fs_hz": 0.0}, "fs must be positive"),
    ({"bandwidth_hz": 0.0}, "bandwidth must lie in"),
    ({"bandwidth_hz": 1.6e9}, "bandwidth must lie in"),
    ({"kind": "tone", "offset_hz": 800e6}, "offset must lie within"),
    ({"seed": "1"}, "seed must be a whole number"),
])
def test_bad_signal_settings_fail(settings, words):
    with pytest.raises(dsm.DsmError, match=words):
        dsm.Signal(**settings)


@pytest.mark.parametrize("bits, levels, skip, words", [
    (0, 3, 0, "bits must be"), (16, 3, -1, "skip must be"), (16, 1, 0, "levels must be 2 or 3")])
def test_bad_run_settings_fail(bits, levels, skip, words):
    with pytest.raises(dsm.DsmError, match=words):
        dsm.generate(dsm.Signal(), bits, levels, skip)


def test_skip_drops_the_start():
    signal = dsm.Signal(amplitude=0.5, seed=4)
    assert dsm.generate(signal, 300, 3, 200) == dsm.generate(signal, 500, 3)[200:]


# overload and the stable limit

def test_overload_stops_with_the_bit():
    with pytest.raises(dsm.Overload) as caught:
        dsm.generate(dsm.Signal(amplitude=1.6, seed=1), 4096, 3)
    overload = caught.value
    print(overload)
    assert isinstance(overload, ValueError)
    assert overload.state in ("x1", "x2")
    assert abs(overload.value) > dsm.STATE_BOUND
    assert 0 < overload.bit < 4096
    assert f"at bit {overload.bit}" in str(overload)


@pytest.mark.parametrize("signal, levels", [(dsm.Signal(amplitude=1.0, seed=1), 3),
                                            (dsm.Signal(kind="tone", amplitude=1.0), 3),
                                            (dsm.Signal(kind="tone", amplitude=1.0), 2)])
def test_largest_stable_amplitude_is_the_edge(signal, levels):
    limit = dsm.largest_stable_amplitude(signal, 4096, levels)
    above = round(limit + dsm.RESOLUTION, 12)
    print(f"{signal.kind}, {levels} levels: largest stable amplitude {limit:g}")
    assert limit == pytest.approx(round(limit / dsm.RESOLUTION) * dsm.RESOLUTION, abs=1e-12)
    assert len(dsm.generate(dsm.replace(signal, amplitude=limit), 4096, levels)) == 4096
    with pytest.raises(dsm.Overload):
        dsm.generate(dsm.replace(signal, amplitude=above), 4096, levels)


def test_stable_loop_stays_far_below_the_bound():
    for signal, levels in ((dsm.Signal(amplitude=1.0, seed=1), 3), (dsm.Signal(kind="tone", amplitude=1.0), 3),
                           (dsm.Signal(kind="tone", amplitude=0.9), 2)):
        worst = max(abs(x2) for _, x2 in dsm.run(signal.samples(4096), levels))
        print(f"{signal.kind} at {signal.amplitude:g}, {levels} levels: largest |x2| {worst:.1f}")
        assert worst < dsm.STATE_BOUND / 4


def test_search_needs_an_overload_at_the_top():
    with pytest.raises(dsm.DsmError, match="does not overload up to amplitude 0.2"):
        dsm.largest_stable_amplitude(dsm.Signal(), 512, 3, top=0.2)


# command

def test_cli_writes_the_signoff_parts(tmp_path, capsys):
    path = tmp_path / "signoff.stream"
    assert run_cli("--bits", "256", "--amplitude", "0.7", "--skip", "64", "--patterns", "--out", str(path)) == 0
    found = stream.read(path)
    assert [part.name for part in found.parts] == ["rise_b", "rise_a", "fall_a", "fall_b", "modulator"]
    for part in found.parts[:4]:
        assert part.measured_levels == stream.SIGNOFF_PATTERNS[part.name]
        assert stream.check_settle(part) >= stream.SETTLE_PERIODS
    assert [part.settle for part in found.parts[:4]] == [11, 11, 6, 6]
    assert found.parts[4].levels == tuple(dsm.generate(dsm.Signal(amplitude=0.7), 256, 3, 64))
    assert found.command == (f"rimdrive dsm --bits 256 --levels 3 --signal envelope --amplitude 0.7 --bandwidth 25meg "
                             f"--seed 1 --fs 3.2g --skip 64 --patterns --settle-periods 11 --measure-repeats 1 "
                             f"--out {path}")
    report = capsys.readouterr().err
    counts, changes = dsm.statistics(found.parts[4].levels)
    assert re.search(rf"^modulator +256 +{counts[1]} +{counts[0]} +{counts[-1]} +{changes}$", report, re.MULTILINE)


def test_cli_finds_the_limit(tmp_path, capsys):
    assert run_cli("--bits", "4096", "--amplitude", "0.5", "--find-limit", "--out", str(tmp_path / "a.stream")) == 0
    limit = dsm.largest_stable_amplitude(dsm.Signal(amplitude=0.5), 4096, 3)
    assert f"largest stable amplitude {limit:g}" in capsys.readouterr().err


def test_cli_overload_names_the_limit(tmp_path, capsys):
    path = tmp_path / "over.stream"
    assert run_cli("--bits", "4096", "--amplitude", "1.6", "--out", str(path)) == 1
    message = capsys.readouterr().err
    print(message)
    limit = dsm.largest_stable_amplitude(dsm.Signal(amplitude=1.6), 4096, 3)
    with pytest.raises(dsm.Overload) as caught:
        dsm.generate(dsm.Signal(amplitude=1.6), 4096, 3)
    assert "amplitude 1.6 overloads the loop" in message
    assert f"at bit {caught.value.bit} of the run" in message
    assert f"largest stable amplitude of this signal, seed and length is {limit:g}" in message
    assert not path.exists()


def test_overload_exit_code_from_the_shell(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rimdrive.cli", "dsm", "--bits", "1024", "--amplitude", "2",
                           "--out", str(tmp_path / "over.stream")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1, done.stderr
    assert "largest stable amplitude" in done.stderr


@pytest.mark.parametrize("options, words", [
    (["--bits", "many"], "'many' is no whole number"),
    (["--amplitude", "0.5q"], "--amplitude '0.5q' is no number"),
    (["--bandwidth", "25mag"], "--bandwidth '25mag' is no number"),
    (["--fs", "fast"], "--fs 'fast' is no number"),
    (["--levels", "4"], "'4' is not one of 2, 3"),
    (["--levels", "1"], "'1' is not one of 2, 3"),
    (["--amplitude", "-0.1"], "amplitude must not be negative"),
    (["--signal", "chirp"], "'chirp' is not one of envelope, tone"),
    (["--bits", "0"], "--bits must be at least 1"),
    (["--skip", "-1"], "--skip at least 0"),
    (["--patterns", "--settle-periods", "10"], "--settle-periods must be at least 11"),
    (["--patterns", "--measure-repeats", "0"], "--measure-repeats at least 1"),
    (["--offset", "5meg"], "--offset only goes with --signal tone"),
    (["--signal", "tone", "--seed", "2"], "--seed only goes with --signal envelope"),
    (["--signal", "tone", "--bandwidth", "5meg", "--seed", "2"], "--bandwidth and --seed only go with"),
    (["--bandwidth", "2g"], "bandwidth must lie in (0, fs/2)"),
])
def test_cli_bad_input_exits_2(tmp_path, capsys, options, words):
    path = tmp_path / "bad.stream"
    values = {"--bits": "64", "--amplitude": "0.5"}
    for index, option in enumerate(options):
        if option in values:
            values[option] = options[index + 1]
    rest = [option for index, option in enumerate(options)
            if option not in values and (index == 0 or options[index - 1] not in values)]
    arguments = [item for pair in values.items() for item in pair] + rest + ["--out", str(path)]
    assert run_cli(*arguments) == 2
    message = capsys.readouterr().err
    print(message)
    assert words in message
    assert not path.exists()


@pytest.mark.parametrize("option, value", [("--levels", "4"), ("--bits", "many"), ("--signal", "chirp")])
def test_bad_option_value_names_the_option(tmp_path, capsys, option, value):
    values = {"--bits": "64", "--amplitude": "0.5", option: value}
    arguments = [item for pair in values.items() for item in pair] + ["--out", str(tmp_path / "x.stream")]
    assert run_cli(*arguments) == 2
    message = capsys.readouterr().err
    assert option in message and f"'{value}'" in message


def test_missing_options_exit_2(tmp_path, capsys):
    assert run_cli("--bits", "64", "--out", str(tmp_path / "x.stream")) == 2
    assert "--amplitude" in capsys.readouterr().err


# reproducibility

def test_same_seed_gives_the_same_file(tmp_path):
    first = write_stream(tmp_path / "a.stream", "--seed", "7", "--patterns")
    again = write_stream(tmp_path / "a.stream", "--seed", "7", "--patterns")
    other = write_stream(tmp_path / "a.stream", "--seed", "8", "--patterns")
    assert first == again
    assert first != other
    assert first.split(b"# part modulator")[1] != other.split(b"# part modulator")[1]


def test_recorded_command_writes_the_same_file(tmp_path):
    path = tmp_path / "tone.stream"
    first = write_stream(path, "--signal", "tone", "--offset", "5meg", "--skip", "100", "--levels", "2")
    command = stream.read(path).command
    path.unlink()
    words = shlex.split(command)
    assert words[:2] == ["rimdrive", "dsm"]
    assert run_cli(*words[2:]) == 0
    assert path.read_bytes() == first


def test_package_runs_without_numpy():
    check = ("import sys; import rimdrive.cli, rimdrive.dsm, rimdrive.stream; "
             "sys.exit('numpy' in sys.modules)")
    done = subprocess.run([sys.executable, "-c", check], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for path in (ROOT / "rimdrive").glob("*.py"):
        assert not re.search(r"^\s*(import|from)\s+numpy", path.read_text(), re.MULTILINE), path
