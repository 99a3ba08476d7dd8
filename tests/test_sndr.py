import os
import shutil

import numpy as np
import pytest
from conftest import PERIOD, STEP, VDD, clock, code_bits, run_script, write_table

import sndr

N = 64
BIN = 13
AMPLITUDE = 0.5 * 10 ** (-1 / 20)


def quantised_sine(phase):
    n = np.arange(N)
    v = AMPLITUDE * np.sin(2 * np.pi * BIN * n / N + phase)
    return np.floor((v / 0.5 + 1) * 128).astype(int)


def fitted_sndr(codes):
    """SNDR by a least-squares sine fit in the time domain, independent of the FFT."""
    n = np.arange(N)
    basis = np.column_stack([np.sin(2 * np.pi * BIN * n / N), np.cos(2 * np.pi * BIN * n / N),
                             np.ones(N)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ weights
    signal = (weights[0] ** 2 + weights[1] ** 2) / 2
    return 10 * np.log10(signal / np.mean(error ** 2))


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 12, endpoint=False))
def test_ideal_quantiser_within_its_known_range(phase):
    codes = quantised_sine(phase)
    value, _ = sndr.figures(codes)
    assert 47.7 <= value <= 51.3
    assert value == pytest.approx(fitted_sndr(codes), abs=0.01)


def test_added_tone_gives_its_sfdr():
    n = np.arange(N)
    codes = 128 + 100 * np.sin(2 * np.pi * BIN * n / N) + 1.0 * np.sin(2 * np.pi * 5 * n / N)
    value, sfdr = sndr.figures(codes)
    assert sfdr == pytest.approx(40.0, abs=1e-6)
    assert value == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("larger, smaller", [(5, 20), (20, 5)])
def test_largest_spur_sets_sfdr_in_either_order(larger, smaller):
    n = np.arange(N)
    codes = (100 * np.sin(2 * np.pi * BIN * n / N) + 1.0 * np.sin(2 * np.pi * larger * n / N)
             + 0.5 * np.cos(2 * np.pi * smaller * n / N))
    value, sfdr = sndr.figures(codes)
    assert sfdr == pytest.approx(40.0, abs=1e-6)
    assert value == pytest.approx(10 * np.log10(100 ** 2 / (1 + 0.25)), abs=1e-6)


def test_nyquist_bin_counts_once():
    n = np.arange(N)
    codes = 100 * np.sin(2 * np.pi * BIN * n / N) + 1.0 * np.cos(np.pi * n)
    value, _ = sndr.figures(codes)
    assert value == pytest.approx(10 * np.log10(5000), abs=1e-6)


def test_dc_is_excluded():
    n = np.arange(N)
    tone = 100 * np.sin(2 * np.pi * BIN * n / N) + np.sin(2 * np.pi * 3 * n / N)
    assert sndr.figures(tone + 127)[0] == pytest.approx(sndr.figures(tone)[0], abs=1e-9)


def write_run(folder, codes_after_rise, period=PERIOD, clocks=76.5, drop=None, start_high=0.0):
    time = np.arange(0, clocks * period, STEP)
    clk = clock(time, period)
    clk[time < start_high] = VDD
    rises = (np.arange(int(clocks) + 1) + 0.5) * period + 0.1e-9
    columns = {"time": time, "clk": clk, **code_bits(time, rises, codes_after_rise)}
    columns["valid"] = np.zeros_like(time)
    columns.pop(drop, None)
    write_table(os.path.join(folder, "sndr_pins.txt"), columns)


@pytest.mark.parametrize("period", [50e-9, 25e-9])
def test_record_starts_after_latency_and_six_samples(tmp_path, period):
    # the code after rising edge k (from 0) is k, so the record shows which edges were read
    write_run(tmp_path, np.arange(100) % 256, period=period)
    table = sndr.read_table(os.path.join(tmp_path, "sndr_pins.txt"), sndr.COLUMNS)
    assert list(sndr.record_codes(table)) == list(range(10, 74))


def test_clock_node_settling_from_high_is_not_a_fall(tmp_path):
    write_run(tmp_path, np.arange(100) % 256, start_high=0.5e-9)
    table = sndr.read_table(os.path.join(tmp_path, "sndr_pins.txt"), sndr.COLUMNS)
    assert list(sndr.record_codes(table)) == list(range(10, 74))


def test_whole_script_on_a_quantised_sine(tmp_path):
    codes = np.zeros(100, dtype=int)
    codes[10:74] = quantised_sine(0.3)
    write_run(tmp_path, codes)
    result = run_script("sndr.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["sndr_db"]) == pytest.approx(sndr.figures(quantised_sine(0.3))[0], abs=1e-3)
    assert "sfdr_db" in lines
    assert os.path.getsize(tmp_path / "sndr_spectrum.png") > 0


def test_missing_file_fails(tmp_path):
    result = run_script("sndr.py", tmp_path)
    assert result.returncode != 0
    assert "sndr_pins.txt is missing" in result.stderr


@pytest.mark.parametrize("case", ["garbled_pins.txt", "truncated_pins.txt"])
def test_garbled_file_fails(tmp_path, cases, case):
    shutil.copy(os.path.join(cases, case), tmp_path / "sndr_pins.txt")
    result = run_script("sndr.py", tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_short_run_fails(tmp_path):
    write_run(tmp_path, np.arange(100), clocks=60)
    result = run_script("sndr.py", tmp_path)
    assert result.returncode != 0
    assert "the record needs 74" in result.stderr


def test_missing_bit_fails(tmp_path):
    write_run(tmp_path, np.arange(100), drop="d7")
    result = run_script("sndr.py", tmp_path)
    assert result.returncode != 0
    assert "lacks the columns d7" in result.stderr
