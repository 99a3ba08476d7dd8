import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "phase_margin.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import phase_margin  # noqa: E402

FREQ = [10 ** (3 + k / 20) for k in range(141)]  # 1 kHz to 10 GHz, 20 points a decade


def two_pole(gain, pole1, pole2, sign=1):
    return [sign * gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in FREQ]


def exact_crossing(gain, pole1, pole2):
    """Unity crossing and margin of the two-pole loop, by bisection on the closed form."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return ugf, margin


def write_loop(path, gain):
    with open(path, "w") as handle:
        handle.write(" frequency       tre             tim\n")
        for f, value in zip(FREQ, gain):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


def write_all(folder, special=None):
    for name in phase_margin.loop_names():
        gain = (special or {}).get(name, two_pole(1000, 1e5, 400e6))
        write_loop(os.path.join(folder, f"pm_{name}.txt"), gain)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_two_pole_margin_and_crossing(tmp_path):
    ugf, margin = exact_crossing(1000, 1e5, 150e6)
    write_all(tmp_path, {"s3_dm": two_pole(1000, 1e5, 150e6)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["pm_s3_dm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_s3_dm_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["gain_s3_dm_db"] == pytest.approx(60, abs=0.01)
    assert 45 < margin < 65


def test_double_gain_moves_crossing(tmp_path):
    single = phase_margin.analyse(FREQ, two_pole(1000, 1e5, 2e9))
    double = phase_margin.analyse(FREQ, two_pole(2000, 1e5, 2e9))
    assert double[1] / single[1] == pytest.approx(exact_crossing(2000, 1e5, 2e9)[0] / exact_crossing(1000, 1e5, 2e9)[0], rel=0.01)
    assert double[1] / single[1] == pytest.approx(2, rel=0.1)
    assert double[2] - single[2] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert double[0] < single[0]


@pytest.mark.parametrize("worst", ["s1_dm", "s6_cm"])
def test_least_margin_is_reported(tmp_path, worst):
    low_margin = exact_crossing(1000, 1e5, 60e6)[1]
    write_all(tmp_path, {worst: two_pole(1000, 1e5, 60e6)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(low_margin, abs=0.5)
    assert figures["pm_deg"] == figures[f"pm_{worst}_deg"]
    assert all(figures[f"pm_{name}_deg"] > figures["pm_deg"] + 10
               for name in phase_margin.loop_names() if name != worst)


def test_sign_flipped_loop_has_no_margin(tmp_path):
    write_all(tmp_path, {"s2_cm": two_pole(1000, 1e5, 400e6, sign=-1)})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["pm_s2_cm_deg"] < 0
    assert figures["pm_deg"] == figures["pm_s2_cm_deg"]


def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    os.remove(tmp_path / "pm_s4_cm.txt")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "s4_cm" in error


def test_garbled_file_fails(tmp_path):
    write_all(tmp_path)
    with open(tmp_path / "pm_s5_dm.txt", "a") as handle:
        handle.write(" 2e10 0.5 nan?\n")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "s5_dm" in error


def test_truncated_file_fails(tmp_path):
    write_all(tmp_path)
    with open(tmp_path / "pm_s1_cm.txt", "w") as handle:
        handle.write(" frequency tre tim\n 1e3 10 0\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_loop_below_unity_fails(tmp_path):
    write_all(tmp_path, {"s2_dm": two_pole(0.5, 1e5, 400e6)})
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures
    assert "unity" in error
