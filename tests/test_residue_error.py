import os
import shutil

import numpy as np
import pytest
from conftest import PERIOD, VDD, run_script, write_table

import residue_error

STEP = 0.1e-9
LEVELS = [-0.5, -0.375, -0.25, -0.135, -0.115, -0.04, 0.04, 0.115, 0.135, 0.25, 0.375, 0.5]
VREF = 0.498


def ideal_d(vin):
    return 1 if vin > 0.125 else (-1 if vin < -0.125 else 0)


def write_residue(folder, errors, common_modes=None, lead=(0.3, -0.3), d_sign=1, drop=None,
                  clocks=15, kick=0.0):
    """Two lead-in samples with large errors, then the staircase; errors and modes per level."""
    vins = list(lead) + LEVELS
    errors = [0.05, -0.05] + list(errors)
    modes = [0.9, 0.1] + list(common_modes if common_modes is not None else [0.45] * 12)
    time = np.arange(0, clocks * PERIOD, STEP)
    starts = (np.arange(len(vins)) + 1) * PERIOD - 0.5e-9
    ends = starts + PERIOD / 2

    def piecewise(values, edges, before):
        """before up to the first edge, then values[i] from edge i on."""
        return np.concatenate([[before], values])[np.searchsorted(edges, time, side="left")]

    # the input moves to the next level 2 ns after each sample
    vin = piecewise(np.array(vins[1:] + [0.0]), starts + 2e-9, vins[0])
    d = np.array([ideal_d(v) for v in vins]) * d_sign
    decision = piecewise(d, starts + 1e-9, 0)
    residue = np.array(vins) - d * d_sign * VREF / 2 + np.array(errors)
    vout = np.full_like(time, 0.3)
    cm = np.full_like(time, 0.7)
    for k, (start, end) in enumerate(zip(starts, ends)):
        vout[(time > start + 3e-9) & (time < end + 0.5e-9)] = residue[k]
        cm[(time > start - 10e-9) & (time < start + 1e-9)] = modes[k]
    # a kick of the given size on the input pins and the output at every sampling-phase edge
    near_edge = np.abs(np.mod(time - starts[0] + 0.1e-9, PERIOD / 2) - 0.1e-9) < 0.2e-9
    vin = vin + kick * near_edge
    vout = vout - kick * near_edge
    p1e = np.where(np.mod(time - PERIOD / 2, PERIOD) < PERIOD / 2 - 0.5e-9, VDD, 0.0)
    p1e[time < PERIOD / 2] = 0.0
    p2e = np.where(np.mod(time, PERIOD) < PERIOD / 2 - 0.5e-9, VDD, 0.0)
    columns = {
        "time": time, "p1e": p1e, "p2e": p2e,
        "inp": 0.6 + vin / 2, "inn": 0.6 - vin / 2,
        "refp": np.full_like(time, 0.6 + VREF / 2), "refn": np.full_like(time, 0.6 - VREF / 2),
        "o1p": 0.6 + vout / 2, "o1n": 0.6 - vout / 2,
        "dh1": VDD * (decision == 1), "dl1": VDD * (decision >= 0),
        "sump": cm, "sumn": cm,
    }
    columns.pop(drop, None)
    write_table(os.path.join(folder, "residue_pins.txt"), columns)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_exact_residue_gives_zero(tmp_path):
    write_residue(tmp_path, [0.0] * 12)
    assert figures(run_script("residue_error.py", tmp_path))["error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("where, value", [(0, 1.0e-3), (11, 1.0e-3), (3, -1.0e-3), (8, -1.0e-3)])
def test_worst_error_in_either_place_and_sign(tmp_path, where, value):
    errors = [0.2e-3, -0.3e-3] * 6
    errors[where] = value
    write_residue(tmp_path, errors)
    assert figures(run_script("residue_error.py", tmp_path))["error_pct"] == pytest.approx(0.2, abs=1e-3)


def test_edge_kicks_stay_out_of_the_figure(tmp_path):
    errors = [0.2e-3, -0.3e-3] * 6
    write_residue(tmp_path, errors, kick=5e-3)
    assert figures(run_script("residue_error.py", tmp_path))["error_pct"] == pytest.approx(0.06, abs=1e-3)


def test_flipped_decision_sign_is_caught(tmp_path):
    write_residue(tmp_path, [0.0] * 12, d_sign=-1)
    assert figures(run_script("residue_error.py", tmp_path))["error_pct"] > 40


def test_summing_node_spread(tmp_path):
    modes = [0.45] * 12
    modes[2], modes[9] = 0.44, 0.453
    write_residue(tmp_path, [0.0] * 12, common_modes=modes)
    assert figures(run_script("residue_error.py", tmp_path))["sum_cm_spread_mv"] == pytest.approx(13.0, abs=1e-3)


def test_bubble_reads_as_zero():
    high = np.array([True, False, False, True])
    low = np.array([True, True, False, False])
    assert list(residue_error.decision(high, low)) == [1, 0, -1, 0]


def test_missing_file_fails(tmp_path):
    result = run_script("residue_error.py", tmp_path)
    assert result.returncode != 0
    assert "residue_pins.txt is missing" in result.stderr


def test_garbled_file_fails(tmp_path, cases):
    shutil.copy(os.path.join(cases, "garbled_pins.txt"), tmp_path / "residue_pins.txt")
    result = run_script("residue_error.py", tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_missing_summing_node_fails(tmp_path):
    write_residue(tmp_path, [0.0] * 12, drop="sump")
    result = run_script("residue_error.py", tmp_path)
    assert result.returncode != 0
    assert "lacks the columns sump" in result.stderr


def test_short_staircase_fails(tmp_path):
    write_residue(tmp_path, [0.0] * 12, clocks=9)
    result = run_script("residue_error.py", tmp_path)
    assert result.returncode != 0
    assert "staircase needs 12" in result.stderr
