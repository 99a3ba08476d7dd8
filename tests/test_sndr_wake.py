import os
import shutil

import numpy as np
import pytest
from conftest import PERIOD, STEP, VDD, clock, code_bits, run_script, write_table

import sndr
import sndr_wake
from waveforms import read_table
from test_sndr import quantised_sine


def write_run(folder, codes_after_rise, pd_fall=4.25 * PERIOD, clocks=107.2, pd_edges=1, drop=None):
    """Codes given per rising CLK edge from the bench's first (clock 0 of the record is the rise at period/2)."""
    time = np.arange(0, clocks * PERIOD, STEP)
    rises = (np.arange(int(clocks) + 1) + 0.5) * PERIOD + 0.1e-9
    pd = VDD * np.clip((pd_fall + 0.2e-9 - time) / 0.2e-9, 0, 1)
    if pd_edges == 0:
        pd = np.full_like(time, VDD)
    elif pd_edges == 2:
        pd = np.where((time > 10 * PERIOD) & (time < 12.2 * PERIOD), VDD, pd)
    columns = {"time": time, "clk": clock(time), "pd": pd, **code_bits(time, rises, codes_after_rise)}
    columns.pop(drop, None)
    write_table(os.path.join(folder, "sndr_wake_pins.txt"), columns)


def record(folder):
    table = read_table(os.path.join(folder, "sndr_wake_pins.txt"), sndr_wake.COLUMNS)
    return list(sndr_wake.record_codes(table))


@pytest.mark.parametrize("pd_fall, first_rise", [(4.25 * PERIOD, 4), (2e-9, 0), (10.6 * PERIOD, 11)])
def test_record_is_clocks_40_to_103_after_pd_falls(tmp_path, pd_fall, first_rise):
    # the code after bench rise k (from 0) is k; clock 1 after PD is bench rise first_rise
    write_run(tmp_path, np.arange(120) % 256, pd_fall=pd_fall, clocks=120.2)
    assert record(tmp_path) == list(range(first_rise + 39, first_rise + 103))


def test_whole_script_on_a_quantised_sine(tmp_path):
    codes = np.zeros(110, dtype=int)
    codes[43:107] = quantised_sine(1.1)
    write_run(tmp_path, codes)
    result = run_script("sndr_wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected, expected_sfdr = sndr.figures(quantised_sine(1.1))
    assert float(lines["sndr_db"]) == pytest.approx(expected, abs=1e-3)
    assert float(lines["sfdr_db"]) == pytest.approx(expected_sfdr, abs=1e-3)


def test_clock_39_is_left_out(tmp_path):
    # clock 39 still carries a wake-up code; the record starts after it
    codes = np.full(110, 128)
    codes[43:107] = quantised_sine(0.4)
    codes[42] = 0
    write_run(tmp_path, codes)
    assert record(tmp_path) == list(quantised_sine(0.4))


@pytest.mark.parametrize("edges", [0, 2])
def test_pd_must_fall_once(tmp_path, edges):
    write_run(tmp_path, np.arange(110) % 256, pd_edges=edges)
    result = run_script("sndr_wake.py", tmp_path)
    assert result.returncode != 0
    assert "PD falls" in result.stderr


def test_short_run_fails(tmp_path):
    write_run(tmp_path, np.arange(110) % 256, clocks=100.2)
    result = run_script("sndr_wake.py", tmp_path)
    assert result.returncode != 0
    assert "the record needs 103" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script("sndr_wake.py", tmp_path)
    assert result.returncode != 0
    assert "sndr_wake_pins.txt is missing" in result.stderr


def test_garbled_file_fails(tmp_path, cases):
    shutil.copy(os.path.join(cases, "garbled_pins.txt"), tmp_path / "sndr_wake_pins.txt")
    result = run_script("sndr_wake.py", tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


@pytest.mark.parametrize("column", ["pd", "d3"])
def test_missing_column_fails(tmp_path, column):
    write_run(tmp_path, np.arange(110) % 256, drop=column)
    result = run_script("sndr_wake.py", tmp_path)
    assert result.returncode != 0
    assert f"lacks the columns {column}" in result.stderr
