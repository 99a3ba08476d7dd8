"""SINAD and ENOB of a coherent record, and DNL and INL from a sine histogram."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from sndr import figures  # noqa: E402
from waveforms import TableError  # noqa: E402

CODES = 256


class MeasurementError(Exception):
    pass


def checked_codes(codes, minimum=1):
    """Output codes as integers, refusing anything that is not a code of this converter."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise MeasurementError(f"a record of at least {minimum} codes is needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds values that are not finite")
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > CODES - 1:
        raise MeasurementError(f"the record holds values that are not codes 0 to {CODES - 1}")
    return values.astype(int)


def coherent_bin(record, frequency, rate):
    """Odd bin nearest to frequency, so that every sample of a 2^n record falls on its own phase."""
    if record <= 0 or record & (record - 1):
        raise MeasurementError(f"the record length {record} is not a power of two")
    bin_ = int(round(record * frequency / rate))
    if bin_ % 2 == 0:
        bin_ += 1 if record * frequency / rate > bin_ else -1
    if not 0 < bin_ < record // 2:
        raise MeasurementError(f"{frequency} Hz has no bin below Nyquist in a record of {record}")
    return bin_


def sinad_enob(codes, signal_bin):
    """SINAD and SFDR in dB and ENOB in bits of a coherent record.

    The spectrum is the sndr bench's own: rectangular window, every bin but DC and the signal
    counted as noise and distortion. ENOB is (SINAD - 1.76 dB) / 6.02 dB at the amplitude of the
    record, with no correction to full scale, so a -1 dBFS sine on an ideal 8-bit quantiser
    gives about 7.8 bits.
    """
    values = checked_codes(codes, minimum=2 * signal_bin + 2)
    if math.gcd(signal_bin, len(values)) != 1:
        raise MeasurementError(f"bin {signal_bin} is not coherent with a record of {len(values)}")
    try:
        sinad, sfdr = figures(values, signal_bin)
    except TableError as error:
        raise MeasurementError(str(error)) from None
    return sinad, sfdr, (sinad - 1.76) / 6.02


def code_counts(codes):
    return np.bincount(checked_codes(codes), minlength=CODES)


def sine_histogram_linearity(counts):
    """DNL of codes 1 to 254 and INL of the transitions into codes 1 to 255, in LSB.

    The transition into code k lies at -cos(pi * H(k) / N) of the sine's amplitude, where H(k)
    counts the samples below code k, so the amplitude and offset of the sine drop out. Both are
    taken against the end-point line through the first and last transitions, which is why the
    sine must overdrive the converter at both ends.
    """
    counts = np.asarray(counts)
    if counts.shape != (CODES,) or np.any(counts < 0):
        raise MeasurementError(f"a histogram of {CODES} non-negative counts is needed")
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("codes 0 and 255 are never hit: the sine does not overdrive both ends")
    total = counts.sum()
    below = np.cumsum(counts)[:-1] / total
    transitions = -np.cos(np.pi * below)
    lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst from")
    return values[np.argmax(np.abs(values))]
