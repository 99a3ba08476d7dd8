import os
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402

RECORD = 4096
MINUS_ONE_DBFS = 0.5 * 10 ** (-1 / 20)


def quantise(v, transitions):
    """Codes of inputs v against increasing transition levels (the transition into code k is k-1)."""
    return np.searchsorted(transitions, v, side="right")


def ideal_transitions(bits=8):
    return -0.5 + np.arange(1, 2 ** bits) / 2 ** bits


def sine(record, signal_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(record) / record + phase)


# SINAD and ENOB

def fitted_sinad(codes, signal_bin):
    """SINAD by a least-squares sine fit in the time domain, independent of the FFT."""
    n = np.arange(len(codes))
    phase = 2 * np.pi * signal_bin * n / len(codes)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(len(codes))])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ weights
    return 10 * np.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(error ** 2))


def test_ideal_8_bit_sine_gives_its_known_enob():
    signal_bin = measure.coherent_bin(RECORD, 9.84e6, 20e6)
    codes = quantise(sine(RECORD, signal_bin, MINUS_ONE_DBFS), ideal_transitions())
    sinad, _, enob = measure.sinad_enob(codes, signal_bin)
    assert sinad == pytest.approx(fitted_sinad(codes, signal_bin), abs=0.01)
    assert sinad == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)
    assert enob == pytest.approx((sinad - 1.76) / 6.02, abs=1e-9)


def test_one_bit_less_gives_one_bit_less():
    signal_bin = measure.coherent_bin(RECORD, 9.84e6, 20e6)
    v = sine(RECORD, signal_bin, MINUS_ONE_DBFS)
    _, _, enob8 = measure.sinad_enob(quantise(v, ideal_transitions()), signal_bin)
    _, _, enob7 = measure.sinad_enob(2 * quantise(v, ideal_transitions(7)), signal_bin)
    assert enob8 - enob7 == pytest.approx(1.0, abs=0.05)


def test_coherent_bin_is_odd_and_nearest():
    assert measure.coherent_bin(16384, 9.84e6, 20e6) == 8061
    assert measure.coherent_bin(1024, 5e6, 20e6) in (255, 257)


@pytest.mark.parametrize("codes", [[], [1.0, np.nan] * 64, [0.5] * 128, [300] * 128, [[1, 2]] * 64])
def test_garbled_record_fails(codes):
    with pytest.raises(measure.MeasurementError):
        measure.sinad_enob(codes, 13)


def test_bin_that_is_not_coherent_fails():
    codes = quantise(sine(RECORD, 64, MINUS_ONE_DBFS), ideal_transitions())
    with pytest.raises(measure.MeasurementError):
        measure.sinad_enob(codes, 64)


# sine histogram

def histogram(transitions, record=2 ** 16, amplitude=0.51):
    signal_bin = measure.coherent_bin(record, 1.1e6, 20e6)
    return measure.code_counts(quantise(sine(record, signal_bin, amplitude), transitions))


def test_ideal_quantiser_has_no_dnl_or_inl():
    dnl, inl = measure.sine_histogram_linearity(histogram(ideal_transitions()))
    assert len(dnl) == 254 and len(inl) == 255
    assert np.max(np.abs(dnl)) < 0.03
    assert np.max(np.abs(inl)) < 0.03


def test_code_twice_as_wide():
    # code 100 takes two steps, and the others share the rest of the span
    transitions = -0.5 + np.cumsum(np.where(np.arange(1, 256) == 101, 2.0, 1.0)) / 257
    dnl, inl = measure.sine_histogram_linearity(histogram(transitions))
    assert dnl[99] == pytest.approx(1.0, abs=0.04)
    others = np.delete(dnl, 99)
    assert np.max(np.abs(others)) < 0.03 and np.mean(others) < 0
    assert inl[100] - inl[99] == pytest.approx(1.0, abs=0.04)
    assert measure.worst(dnl) == pytest.approx(1.0, abs=0.04)


def test_missing_code():
    # code 100 never appears, and the others share the span
    transitions = -0.5 + np.cumsum(np.where(np.arange(1, 256) == 101, 0.0, 1.0)) / 255
    dnl, _ = measure.sine_histogram_linearity(histogram(transitions))
    assert dnl[99] == pytest.approx(-1.0, abs=0.01)
    assert np.max(np.abs(np.delete(dnl, 99))) < 0.03
    assert measure.worst(dnl) == pytest.approx(-1.0, abs=0.01)


def test_wide_code_moves_inl_up_after_it():
    transitions = ideal_transitions()
    transitions[150:] += 0.5 / 256
    _, inl = measure.sine_histogram_linearity(histogram(transitions))
    assert inl[140] < -0.1 and inl[160] > 0.1


@pytest.mark.parametrize("values, picked", [([0.2, -0.5, 0.3], -0.5), ([0.5, -0.2, 0.3], 0.5)])
def test_worst_keeps_the_sign_in_either_order(values, picked):
    assert measure.worst(values) == picked
    assert measure.worst(values[::-1]) == picked


def test_sine_that_misses_an_end_fails():
    counts = histogram(ideal_transitions(), amplitude=0.45)
    with pytest.raises(measure.MeasurementError, match="overdrive"):
        measure.sine_histogram_linearity(counts)


@pytest.mark.parametrize("counts", [np.ones(255), -np.ones(256), np.ones((2, 256))])
def test_garbled_histogram_fails(counts):
    with pytest.raises(measure.MeasurementError):
        measure.sine_histogram_linearity(counts)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
