#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and DC gain of the pm bench's twelve loops.

The pm deck writes one file a loop, pm_s<stage>_<dm|cm>.txt, with columns frequency,
real and imaginary part of the loop gain T (positive at DC for negative feedback).
"""
import math
import os
import sys

STAGES = range(1, 7)
MODES = ("dm", "cm")


class LoopError(Exception):
    pass


def loop_names():
    return [f"s{stage}_{mode}" for stage in STAGES for mode in MODES]


def read_loop(path):
    if not os.path.isfile(path):
        raise LoopError(f"{path}: missing")
    freq, gain = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not freq:
                    continue  # column names
                raise LoopError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(values) < 3:
                raise LoopError(f"{path}:{number}: expected frequency, real, imaginary")
            if not all(math.isfinite(value) for value in values[:3]):
                raise LoopError(f"{path}:{number}: non-finite value")
            freq.append(values[0])
            gain.append(complex(values[1], values[2]))
    if len(freq) < 10:
        raise LoopError(f"{path}: only {len(freq)} points")
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise LoopError(f"{path}: frequencies must be positive and rising")
    if any(value == 0 for value in gain):
        raise LoopError(f"{path}: zero loop gain")
    return freq, gain


def unwrapped_phase(gain):
    """Phase in degrees, continuous, starting in (-270, 90] so that a sign flip reads -180."""
    first = math.degrees(math.atan2(gain[0].imag, gain[0].real))
    if first > 90:
        first -= 360
    phases = [first]
    for value in gain[1:]:
        step = math.degrees(math.atan2(value.imag, value.real)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def analyse(freq, gain):
    """Return (margin_deg, ugf_hz, dc_gain_db). The margin is the least over all unity crossings.

    The DC gain is the largest gain below the unity crossing, because the bench's DC holds
    pull the loop gain down at the lowest frequencies.
    """
    level = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)
    crossings = []
    for k in range(len(freq) - 1):
        if (level[k] >= 0) != (level[k + 1] >= 0):
            fraction = level[k] / (level[k] - level[k + 1])
            log_f = math.log10(freq[k]) + fraction * (math.log10(freq[k + 1]) - math.log10(freq[k]))
            crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
            crossings.append((10 ** log_f, 180 + crossing_phase, level[k] > level[k + 1]))
    falling = [crossing for crossing in crossings if crossing[2]]
    if not falling:
        raise LoopError("loop gain never falls through unity")
    margin = min(crossing[1] for crossing in crossings)
    plateau = max(level[: [f for f in freq].index(next(f for f in freq if f >= falling[0][0]))])
    return margin, falling[0][0], plateau


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    try:
        for name in loop_names():
            path = os.path.join(folder, f"pm_{name}.txt")
            try:
                results[name] = analyse(*read_loop(path))
            except LoopError as error:
                raise LoopError(f"{name}: {error}") from None
    except LoopError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1

    for name, (margin, ugf, gain_db) in results.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"ugf_{name}_mhz = {ugf / 1e6:.2f}")
        print(f"gain_{name}_db = {gain_db:.2f}")
    worst = min(results, key=lambda name: results[name][0])
    print(f"pm_deg = {results[worst][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
