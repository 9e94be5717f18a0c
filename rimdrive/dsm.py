"""Bandpass delta-sigma modulator at fs/4."""

import math
import random
from dataclasses import dataclass, replace

FS_HZ = 3.2e9
LEVELS = (2, 3)
SIGNALS = ("envelope", "tone")
ENVELOPE_TONES = 8
RESOLUTION = 0.005
SEARCH_TOP = 2.0

# A stable loop keeps both states within about 10 (three levels) or 50 (two levels, input at full scale), while a
# loop past its limit winds up to 1e4 and more. Flag at 100, so that only a loop that is winding up is stopped.
STATE_BOUND = 100.0


class DsmError(ValueError):
    """Modulator settings that can't be run."""


class Overload(ValueError):
    """A loop state passed the bound."""

    def __init__(self, bit, state, value, bound):
        self.bit = bit
        self.state = state
        self.value = value
        self.bound = bound
        super().__init__(f"state {state} reached {value:.4g} at bit {bit}, past the bound of {bound:g}")


# loop

def quantizer(levels):
    if levels == 3:
        return lambda x: 1 if x >= 0.5 else -1 if x <= -0.5 else 0
    if levels == 2:
        return lambda x: 1 if x >= 0 else -1
    raise DsmError(f"levels must be 2 or 3, got {levels!r}")


def run(samples, levels=3, bound=STATE_BOUND):
    """Yield the level and the quantizer input of every sample; raise Overload when a state passes bound.

    This is the lowpass loop x1 = I(u - v), x2 = I(x1 - 2v), v = Q(x2) with I = z^-1 / (1 - z^-1), turned into a
    bandpass loop by z^-1 -> -z^-2, so NTF = (1 + z^-2)^2 and STF = z^-4.
    """
    decide = quantizer(levels)
    x1_old = x1_last = x2_old = x2_last = 0.0
    u_old = u_last = 0.0
    v_old = v_last = 0
    for bit, u in enumerate(samples):
        x1 = -x1_old - (u_old - v_old)
        x2 = -x2_old - (x1_old - 2 * v_old)
        for state, value in (("x1", x1), ("x2", x2)):
            if not abs(value) <= bound:
                raise Overload(bit, state, value, bound)
        v = decide(x2)
        yield v, x2

        # shift the two-sample delays
        x1_old, x1_last = x1_last, x1
        x2_old, x2_last = x2_last, x2
        u_old, u_last = u_last, u
        v_old, v_last = v_last, v


def modulate(samples, levels=3, bound=STATE_BOUND):
    return [v for v, _ in run(samples, levels, bound)]


# test signals

def rotation(turns):
    """cos and sin of 2 pi turns for |turns| <= 0.25.

    Take them from a power series of our own instead of math.cos and math.sin, because libm results can differ in
    the last bit between machines and one flipped decision changes the rest of the stream.
    """
    if not abs(turns) <= 0.25:
        raise DsmError(f"rotation of {turns!r} turns is outside +-0.25")
    angle = 2 * math.pi * turns
    cosine, sine = 0.0, 0.0
    term = 1.0
    for power in range(40):
        if power % 4 == 0:
            cosine += term
        elif power % 4 == 1:
            sine += term
        elif power % 4 == 2:
            cosine -= term
        else:
            sine -= term
        term = term * angle / (power + 1)
    return cosine, sine


def unit_circle_point(rng):
    """A random point on the unit circle, by rejection and a correctly rounded square root."""
    while True:
        x, y = rng.uniform(-1, 1), rng.uniform(-1, 1)
        radius = x * x + y * y
        if 0.01 < radius <= 1:
            return x / math.sqrt(radius), y / math.sqrt(radius)


def tones(offsets_turns, phases, count):
    """Sum of complex tones, as real and imaginary parts; each phasor is turned by exact float steps."""
    steps = [rotation(turns) for turns in offsets_turns]
    phasors = list(phases)
    real, imag = [0.0] * count, [0.0] * count
    for n in range(count):
        total_real = total_imag = 0.0
        for index, (step_real, step_imag) in enumerate(steps):
            phasor_real, phasor_imag = phasors[index]
            total_real += phasor_real
            total_imag += phasor_imag
            phasors[index] = (phasor_real * step_real - phasor_imag * step_imag,
                              phasor_real * step_imag + phasor_imag * step_real)
        real[n], imag[n] = total_real, total_imag
    return real, imag


@dataclass(frozen=True)
class Signal:
    """A carrier at fs/4 with a complex envelope whose peak magnitude over the run is the amplitude.

    envelope: ENVELOPE_TONES tones of equal size, random frequency inside +-bandwidth/2 and random phase, drawn from
    random.Random(seed). tone: one tone at fs/4 + offset, starting at phase 0. Full scale is 1.
    """
    kind: str = "envelope"
    amplitude: float = 0.5
    fs_hz: float = FS_HZ
    bandwidth_hz: float = 25e6
    offset_hz: float = 5e6
    seed: int = 1

    def __post_init__(self):
        if self.kind not in SIGNALS:
            raise DsmError(f"signal must be one of {', '.join(SIGNALS)}, got {self.kind!r}")
        for name in ("amplitude", "fs_hz", "bandwidth_hz", "offset_hz"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DsmError(f"{name} must be a finite number, got {value!r}")
        if self.amplitude < 0:
            raise DsmError(f"amplitude must not be negative, got {self.amplitude:g}")
        if self.fs_hz <= 0:
            raise DsmError(f"fs must be positive, got {self.fs_hz:g}")
        if self.kind == "envelope" and not 0 < self.bandwidth_hz < self.fs_hz / 2:
            raise DsmError(f"bandwidth must lie in (0, fs/2) = (0, {self.fs_hz / 2:g}) Hz, got {self.bandwidth_hz:g}")
        if self.kind == "tone" and not abs(self.offset_hz) < self.fs_hz / 4:
            raise DsmError(f"offset must lie within +-fs/4 = +-{self.fs_hz / 4:g} Hz, got {self.offset_hz:g}")
        if isinstance(self.seed, bool) or not isinstance(self.seed, int):
            raise DsmError(f"seed must be a whole number, got {self.seed!r}")

    def unit(self, count):
        """Samples at amplitude 1."""
        if self.kind == "tone":
            real, imag = tones([self.offset_hz / self.fs_hz], [(1.0, 0.0)], count)
        else:
            rng = random.Random(self.seed)
            offsets = [rng.uniform(-0.5, 0.5) * self.bandwidth_hz / self.fs_hz for _ in range(ENVELOPE_TONES)]
            phases = [unit_circle_point(rng) for _ in range(ENVELOPE_TONES)]
            real, imag = tones(offsets, phases, count)

        # scale the envelope to a peak magnitude of 1
        peak = max((math.sqrt(x * x + y * y) for x, y in zip(real, imag)), default=0.0)
        if not peak > 0:
            raise DsmError("the envelope is zero over the run")

        # mix up to fs/4, where the carrier takes the values 1, j, -1, -j
        samples = []
        for n, (x, y) in enumerate(zip(real, imag)):
            samples.append((x, -y, -x, y)[n % 4] / peak)
        return samples

    def samples(self, count):
        return [self.amplitude * x for x in self.unit(count)]


# streams

def check_run(bits, levels, skip):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise DsmError(f"bits must be a positive whole number, got {bits!r}")
    if isinstance(skip, bool) or not isinstance(skip, int) or skip < 0:
        raise DsmError(f"skip must be a whole number of at least 0, got {skip!r}")
    quantizer(levels)


def generate(signal, bits, levels=3, skip=0, bound=STATE_BOUND):
    """Levels of bits bits after the loop has run skip bits; raise Overload with the bit counted from the run start."""
    check_run(bits, levels, skip)
    return modulate(signal.samples(skip + bits), levels, bound)[skip:]


def stable(unit, amplitude, levels, bound):
    try:
        for _ in run([amplitude * x for x in unit], levels, bound):
            pass
    except Overload:
        return False
    return True


def largest_stable_amplitude(signal, bits, levels=3, skip=0, resolution=RESOLUTION, top=SEARCH_TOP,
                             bound=STATE_BOUND):
    """The largest multiple of resolution at which the loop runs skip + bits bits without overload.

    Bisection on the same signal, seed and length between 0 and top (rounded up to the grid), which must overload.
    The result runs stable and the next grid step overloads. Stability need not be monotonic in the amplitude, so
    a larger stable amplitude can exist beyond an overloading one.
    """
    check_run(bits, levels, skip)
    if not resolution > 0:
        raise DsmError(f"resolution must be positive, got {resolution!r}")
    unit = signal.unit(skip + bits)

    # round the grid points so that the caller can pass the result on as it is
    def amplitude(step):
        return round(step * resolution, 12)

    low, high = 0, math.ceil(top / resolution - 1e-9)
    if not stable(unit, 0.0, levels, bound):
        raise DsmError("the loop overloads without input")
    if stable(unit, amplitude(high), levels, bound):
        raise DsmError(f"the loop does not overload up to amplitude {amplitude(high):g} in {skip + bits} bits")
    while high - low > 1:
        middle = (low + high) // 2
        if stable(unit, amplitude(middle), levels, bound):
            low = middle
        else:
            high = middle
    return amplitude(low)


def statistics(levels):
    """Bits per level and the number of level changes."""
    counts = {level: sum(1 for value in levels if value == level) for level in (1, 0, -1)}
    changes = sum(1 for before, after in zip(levels, levels[1:]) if before != after)
    return counts, changes
