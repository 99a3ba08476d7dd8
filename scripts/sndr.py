#!/usr/bin/env python3
"""SNDR and SFDR of the 64-code coherent record that the sndr benches write."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import TableError, crossings, fail, midlevel, read_code, read_table, run_folder  # noqa: E402

PINS = "sndr_pins.txt"
COLUMNS = ["clk", *[f"d{bit}" for bit in range(8)]]

# The code of the sample taken at CLK fall n is registered 3.5 periods later, so it is read at
# fall n + 4, mid-way between the rising edges where D changes.
LATENCY_FALLS = 4
SKIPPED_SAMPLES = 6
RECORD = 64
SIGNAL_BIN = 13


def clock_falls(table):
    clk = table["clk"]
    level = midlevel(clk)
    rises = crossings(table["time"], clk, level, rising=True)
    if len(rises) == 0:
        raise TableError("CLK never rises in the run")

    # The bench clock starts low, so a fall before the first rise is the CLK node settling from
    # its initial condition, not a clock edge.
    falls = crossings(table["time"], clk, level, rising=False)
    return falls[falls > rises[0]]


def record_codes(table):
    falls = clock_falls(table)
    first = SKIPPED_SAMPLES + LATENCY_FALLS
    if len(falls) < first + RECORD:
        raise TableError(f"the run holds {len(falls)} CLK falls, the record needs {first + RECORD}")
    return read_code(table, falls[first:first + RECORD], midlevel(table["clk"]))


def bin_powers(codes):
    """One-sided power of bins 0 to N/2 of a rectangular-window spectrum."""
    spectrum = np.abs(np.fft.rfft(np.asarray(codes, dtype=float))) ** 2
    spectrum[1:-1] *= 2
    return spectrum


def figures(codes, signal_bin=SIGNAL_BIN):
    power = bin_powers(codes)
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= 0 or np.sum(others) <= 0:
        raise TableError("the record has no signal or no error to compare it with")
    sndr = 10 * np.log10(signal / np.sum(others))
    sfdr = 10 * np.log10(signal / np.max(others))
    return sndr, sfdr


def plot(codes, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = bin_powers(codes)
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[SIGNAL_BIN])
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.stem(np.arange(1, len(power)), level, bottom=-120)
    axes.set_xlabel("bin (fs / 64)")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-100, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(argv, name, pins, columns, record):
    """Read a bench's pin table, take its record and print its SNDR and SFDR."""
    folder = run_folder(argv)
    try:
        table = read_table(os.path.join(folder, pins), columns)
        codes = record(table)
        sndr, sfdr = figures(codes)
    except TableError as error:
        fail(name, str(error))

    np.savetxt(os.path.join(folder, f"{name}_codes.txt"), codes, fmt="%d")
    plot(codes, os.path.join(folder, f"{name}_spectrum.png"))
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")


def main(argv):
    report(argv, "sndr", PINS, COLUMNS, record_codes)


if __name__ == "__main__":
    main(sys.argv)
