#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and DC gain of every loop that the pm bench opens."""
import math
import os
import sys

# every loop the pm deck must write, by stage
LOOPS = (
    "s1_dm", "s1_cm", "s1_bndm", "s1_bncm", "s1_bpdm", "s1_bpcm",
    "s2_dm", "s2_cm", "s2_bndm", "s2_bncm", "s2_bpdm", "s2_bpcm",
    "s3_dm", "s3_cm", "s3_bndm", "s3_bncm",
    "s4_dm", "s4_cm", "s4_bndm", "s4_bncm",
    "s5_dm", "s5_cm", "s5_bndm", "s5_bncm",
    "s6_dm", "s6_cm", "s6_bndm", "s6_bncm",
)
COLUMNS = ("frequency", "tv_re", "tv_im", "ti_re", "ti_im")


class LoopError(Exception):
    pass


def read_loop(path):
    """Frequencies and Middlebrook's voltage and current ratios Tv and Ti from pm_<loop>.txt."""
    if not os.path.isfile(path):
        raise LoopError(f"{path}: missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or tuple(word.lower() for word in rows[0]) != COLUMNS:
        raise LoopError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    freq, tv, ti = [], [], []
    for number, fields in enumerate(rows[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number: {' '.join(fields)!r}") from None
        if len(values) != len(COLUMNS):
            raise LoopError(f"{path}:{number}: expected {len(COLUMNS)} values")
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: value that is not finite")
        freq.append(values[0])
        tv.append(complex(values[1], values[2]))
        ti.append(complex(values[3], values[4]))
    if len(freq) < 10:
        raise LoopError(f"{path}: only {len(freq)} points")
    if freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return freq, tv, ti


def middlebrook(tv, ti):
    """Loop gain T, positive at low frequency for negative feedback."""
    gain = []
    for voltage, current in zip(tv, ti):
        denominator = voltage + current + 2
        if denominator == 0:
            raise LoopError("Tv + Ti + 2 is zero")
        gain.append((voltage * current - 1) / denominator)
    if any(value == 0 for value in gain):
        raise LoopError("zero loop gain")
    return gain


def loop_gain(path):
    freq, tv, ti = read_loop(path)
    return freq, middlebrook(tv, ti)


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
    """Return (margin_deg, ugf_hz, dc_gain_db).

    The margin is the least over every unity crossing, and the unity-gain frequency is the first
    crossing on the way down. The bench's DC holds bend the loop gain at the lowest frequencies,
    so the DC gain is read where the phase is nearest zero below the crossing, in the middle of
    the loop's flat band.
    """
    level = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)
    crossings = []
    for k in range(len(freq) - 1):
        if (level[k] >= 0) != (level[k + 1] >= 0):
            fraction = level[k] / (level[k] - level[k + 1])
            log_f = math.log10(freq[k]) + fraction * (math.log10(freq[k + 1]) - math.log10(freq[k]))
            crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
            crossings.append((10 ** log_f, 180 + crossing_phase, level[k] > level[k + 1], k))
    falling = [crossing for crossing in crossings if crossing[2]]
    if not falling:
        raise LoopError("loop gain never falls through unity")
    margin = min(crossing[1] for crossing in crossings)
    below = falling[0][3] + 1
    flat = min(range(below), key=lambda k: abs(phase[k]))
    return margin, falling[0][0], level[flat]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    for name in LOOPS:
        path = os.path.join(folder, f"pm_{name}.txt")
        try:
            results[name] = analyse(*loop_gain(path))
        except LoopError as error:
            print(f"phase_margin: {name}: {error}", file=sys.stderr)
            return 1

    for name, (margin, ugf, gain_db) in results.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"gain_{name}_db = {gain_db:.2f}")
        print(f"ugf_{name}_mhz = {ugf / 1e6:.2f}")
    worst = min(results, key=lambda name: results[name][0])
    print(f"least margin in loop {worst}")
    print(f"pm_deg = {results[worst][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
