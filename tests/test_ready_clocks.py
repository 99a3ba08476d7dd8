import os
import shutil

import numpy as np
import pytest
from conftest import PERIOD, STEP, VDD, clock, code_bits, run_script, write_table

import ready_clocks

PD_FALL = 4.25 * PERIOD
FIRST_RISE = 4.5 * PERIOD


def write_wake(folder, codes, valid_from=32, valid_until=None, clocks=55.2, pd_falls=True,
               vin=0.18):
    """Codes and valid given per clock after PD falls (clock 1 is the first rising edge)."""
    time = np.arange(0, clocks * PERIOD, STEP)
    rises = FIRST_RISE + np.arange(len(codes)) * PERIOD + 0.1e-9
    columns = {"time": time, "clk": clock(time)}
    if pd_falls:
        columns["pd"] = VDD * np.clip((PD_FALL + 0.2e-9 - time) / 0.2e-9, 0, 1)
    else:
        columns["pd"] = np.full_like(time, VDD)
    clocks_index = np.arange(1, len(codes) + 1)
    flags = (clocks_index >= valid_from) & (clocks_index < (valid_until or 10 ** 6))
    valid = code_bits(time, rises, flags.astype(int))["d0"]
    columns["valid"] = valid
    columns["inp"] = np.full_like(time, 0.6 + vin / 2)
    columns["inn"] = np.full_like(time, 0.6 - vin / 2)
    columns["refp"] = np.full_like(time, 0.849)
    columns["refn"] = np.full_like(time, 0.351)
    columns.update(code_bits(time, rises, codes))
    write_table(os.path.join(folder, "wake_pins.txt"), columns)


def settled(from_clock, count=51, early=0):
    codes = np.full(count, 174)
    codes[:from_clock - 1] = early
    return codes


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("ready_clocks = ")]
    return int(lines[0].split(" = ")[1])


def test_transfer_equation():
    assert ready_clocks.ideal_code(0.18, 0.5) == 174
    assert ready_clocks.ideal_code(-0.18, 0.5) == 81
    assert ready_clocks.ideal_code(0.0, 0.5) == 128
    assert ready_clocks.ideal_code(0.5, 0.5) == 255
    assert ready_clocks.ideal_code(-0.5, 0.5) == 0


def test_valid_sets_the_figure_when_codes_settle_first(tmp_path):
    write_wake(tmp_path, settled(20))
    assert figure(run_script("ready_clocks.py", tmp_path)) == 32


def test_late_codes_set_the_figure(tmp_path):
    write_wake(tmp_path, settled(35))
    assert figure(run_script("ready_clocks.py", tmp_path)) == 35


@pytest.mark.parametrize("code, ready", [(176, 32), (172, 32), (177, 38), (171, 38)])
def test_tolerance_is_two_lsb(tmp_path, code, ready):
    codes = settled(20)
    codes[36] = code  # clock 37
    write_wake(tmp_path, codes)
    assert figure(run_script("ready_clocks.py", tmp_path)) == ready


@pytest.mark.parametrize("first, second", [(0, 171), (171, 0)])
def test_last_miss_counts_in_either_order(tmp_path, first, second):
    codes = settled(20)
    codes[32] = first   # clock 33
    codes[35] = second  # clock 36
    write_wake(tmp_path, codes)
    assert figure(run_script("ready_clocks.py", tmp_path)) == 37


def test_valid_falling_again_counts(tmp_path):
    write_wake(tmp_path, settled(20), valid_from=32, valid_until=40)
    result = run_script("ready_clocks.py", tmp_path)
    assert figure(result) == 52
    assert "were not reached" in result.stdout


def test_never_settling_fails_the_row(tmp_path):
    write_wake(tmp_path, settled(52, early=255))
    result = run_script("ready_clocks.py", tmp_path)
    assert figure(result) == 52
    assert "were not reached in 51 clocks" in result.stdout


def test_expected_code_follows_the_input(tmp_path):
    codes = np.full(51, 81)
    write_wake(tmp_path, codes, vin=-0.18)
    assert figure(run_script("ready_clocks.py", tmp_path)) == 32


def test_missing_file_fails(tmp_path):
    result = run_script("ready_clocks.py", tmp_path)
    assert result.returncode != 0
    assert "wake_pins.txt is missing" in result.stderr


def test_garbled_file_fails(tmp_path, cases):
    shutil.copy(os.path.join(cases, "garbled_pins.txt"), tmp_path / "wake_pins.txt")
    result = run_script("ready_clocks.py", tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_pd_that_never_falls_fails(tmp_path):
    write_wake(tmp_path, settled(20), pd_falls=False)
    result = run_script("ready_clocks.py", tmp_path)
    assert result.returncode != 0
    assert "PD falls 0 times" in result.stderr


def test_short_run_fails(tmp_path):
    write_wake(tmp_path, settled(20), clocks=40)
    result = run_script("ready_clocks.py", tmp_path)
    assert result.returncode != 0
    assert "fewer than 45" in result.stderr
