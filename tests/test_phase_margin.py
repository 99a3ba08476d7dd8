import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "phase_margin.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import phase_margin  # noqa: E402

FREQ = [10 ** (4 + k / 20) for k in range(121)]  # 10 kHz to 10 GHz, 20 points a decade, as the deck


def two_pole(gain, pole1, pole2, sign=1):
    return [sign * gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in FREQ]


def one_pole(gain, pole):
    return [gain / (1 + 1j * f / pole) for f in FREQ]


def held(loop, corner):
    """The loop with the high-pass that the bench's DC holds add at low frequency."""
    return [value * (1j * f / corner) / (1 + 1j * f / corner) for f, value in zip(FREQ, loop)]


def exact_crossing(gain, pole1, pole2):
    """Unity crossing and margin of the two-pole loop, by bisection on the closed form."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return ugf, margin


def injections(loop, ratio=0.4):
    """Middlebrook's Tv and Ti of a loop broken where the source and load impedances differ.

    ratio is Zs/Zl, the amplifier-side impedance over the return side's, here with a pole of
    its own so that Tv and Ti differ from T at every frequency.
    """
    tv, ti = [], []
    for f, gain in zip(FREQ, loop):
        r = ratio * (1 + 1j * f / 3e7)
        tv.append(gain * (1 + r) + r)
        ti.append(gain * (1 + 1 / r) + 1 / r)
    return tv, ti


def write_loop(path, loop):
    tv, ti = injections(loop)
    with open(path, "w") as handle:
        handle.write(" frequency         tv_re             tv_im             ti_re             ti_im            \n")
        for f, v, i in zip(FREQ, tv, ti):
            handle.write(f" {f:.10e} {v.real:.10e} {v.imag:.10e} {i.real:.10e} {i.imag:.10e} \n")


def write_all(folder, special=None):
    for name in phase_margin.LOOPS:
        loop = (special or {}).get(name, two_pole(1000, 1e5, 400e6))
        write_loop(os.path.join(folder, f"pm_{name}.txt"), loop)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_two_pole_margin_and_crossing(tmp_path):
    ugf, margin = exact_crossing(1000, 1e5, 150e6)
    write_all(tmp_path, {"s3_dm": two_pole(1000, 1e5, 150e6)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["pm_s3_dm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_s3_dm_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["gain_s3_dm_db"] == pytest.approx(60, abs=0.05)
    assert 45 < margin < 65


def test_one_pole_margin_and_crossing():
    freq, tv, ti = FREQ, *injections(one_pole(500, 2e5))
    margin, ugf, gain_db = phase_margin.analyse(freq, phase_margin.middlebrook(tv, ti))
    exact_ugf = 2e5 * math.sqrt(500 ** 2 - 1)
    assert ugf == pytest.approx(exact_ugf, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact_ugf / 2e5)), abs=0.2)
    assert gain_db == pytest.approx(20 * math.log10(500), abs=0.05)


def test_injections_are_combined():
    # Either ratio alone is far from T near the crossing, so only Middlebrook's combination passes.
    loop = two_pole(1000, 1e5, 150e6)
    tv, ti = injections(loop, ratio=3)
    combined = phase_margin.middlebrook(tv, ti)
    assert all(abs(c - t) < 1e-9 * abs(t) for c, t in zip(combined, loop))
    near = min(range(len(FREQ)), key=lambda k: abs(abs(loop[k]) - 1))
    assert abs(tv[near] - loop[near]) > 0.5 * abs(loop[near])
    assert abs(ti[near] - loop[near]) > 0.05 * abs(loop[near])
    exact = exact_crossing(1000, 1e5, 150e6)[1]
    assert phase_margin.analyse(FREQ, combined)[0] == pytest.approx(exact, abs=0.5)


def test_double_gain_moves_crossing():
    single = phase_margin.analyse(FREQ, one_pole(1000, 1e5))
    double = phase_margin.analyse(FREQ, one_pole(2000, 1e5))
    assert double[1] / single[1] == pytest.approx(2, rel=0.01)
    assert double[2] - single[2] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_is_read_in_the_flat_band():
    # At 10 kHz the held loop is still 3 dB down; its flat band is at 60 dB.
    loop = held(two_pole(1000, 1e6, 1e9), 10e3)
    margin, _, gain_db = phase_margin.analyse(FREQ, loop)
    assert gain_db == pytest.approx(60, abs=0.1)
    assert 20 * math.log10(abs(loop[0])) < 58


def test_least_crossing_of_a_peaked_loop():
    # A resonance at 1 GHz lifts the loop back above unity after its first crossing.
    loop = [value / (1 + 1j * f / (20 * 1e9) - (f / 1e9) ** 2)
            for f, value in zip(FREQ, one_pole(1000, 1e5))]
    margin, ugf, _ = phase_margin.analyse(FREQ, loop)
    assert ugf == pytest.approx(1e8, rel=0.02)
    assert margin < 0


@pytest.mark.parametrize("worst", ["s1_dm", "s6_cm", "s2_bpdm", "s4_bncm"])
def test_least_margin_is_reported(tmp_path, worst):
    low_margin = exact_crossing(1000, 1e5, 60e6)[1]
    write_all(tmp_path, {worst: two_pole(1000, 1e5, 60e6)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(low_margin, abs=0.5)
    assert figures["pm_deg"] == figures[f"pm_{worst}_deg"]
    assert all(figures[f"pm_{name}_deg"] > figures["pm_deg"] + 10
               for name in phase_margin.LOOPS if name != worst)


@pytest.mark.parametrize("lower, higher", [("s2_dm", "s5_cm"), ("s5_cm", "s2_dm"),
                                           ("s1_bpcm", "s3_bndm"), ("s3_bndm", "s1_bpcm")])
def test_least_of_two_low_margins(tmp_path, lower, higher):
    write_all(tmp_path, {lower: two_pole(1000, 1e5, 60e6), higher: two_pole(1000, 1e5, 90e6)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures[f"pm_{lower}_deg"] < figures[f"pm_{higher}_deg"] - 5
    assert figures["pm_deg"] == figures[f"pm_{lower}_deg"]


def test_sign_flipped_loop_has_no_margin(tmp_path):
    write_all(tmp_path, {"s2_cm": two_pole(1000, 1e5, 400e6, sign=-1)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["pm_s2_cm_deg"] < 0
    assert figures["pm_deg"] == figures["pm_s2_cm_deg"]


@pytest.mark.parametrize("name", ["s4_cm", "s6_bncm", "s2_bpdm"])
def test_missing_file_fails(tmp_path, name):
    write_all(tmp_path)
    os.remove(tmp_path / f"pm_{name}.txt")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert name in error


def test_no_loop_file_fails(tmp_path):
    # The deck writes no loop at all when its operating point is not the working one.
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "missing" in error


def test_garbled_value_fails(tmp_path):
    write_all(tmp_path)
    with open(tmp_path / "pm_s5_dm.txt", "a") as handle:
        handle.write(" 2e10 0.5 nan? 1 0\n")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "s5_dm" in error


def test_old_format_fails(tmp_path):
    write_all(tmp_path)
    with open(tmp_path / "pm_s6_dm.txt", "w") as handle:
        handle.write(" frequency loop_re loop_im\n")
        for f, value in zip(FREQ, two_pole(1000, 1e5, 400e6)):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "s6_dm" in error


def test_truncated_file_fails(tmp_path):
    write_all(tmp_path)
    with open(tmp_path / "pm_s1_cm.txt", "w") as handle:
        handle.write(" frequency tv_re tv_im ti_re ti_im\n 1e4 10 0 10 0\n")
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures


def test_loop_below_unity_fails(tmp_path):
    write_all(tmp_path, {"s2_dm": two_pole(0.5, 1e5, 400e6)})
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "unity" in error


def test_loop_above_unity_to_the_end_fails(tmp_path):
    write_all(tmp_path, {"s3_cm": one_pole(1e9, 1e5)})
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "unity" in error
