#!/usr/bin/env python3
"""Clocks from PD falling until VALID is high and every later code is within 2 LSB of the transfer equation."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import TableError, fail, midlevel, read_code, read_table, reads_after_pd, run_folder  # noqa: E402

PINS = "wake_pins.txt"
COLUMNS = ["clk", "pd", "valid", "inp", "inn", "refp", "refn", *[f"d{bit}" for bit in range(8)]]
TOLERANCE_LSB = 2
MINIMUM_CLOCKS = 45


def ideal_code(vin, vref):
    """Code of the transfer equation for a differential input and reference."""
    return int(np.clip(np.floor((vin / vref + 1) * 128), 0, 255))


def wake_sequence(table):
    """Ideal code, and the code and VALID after each rising CLK edge that follows PD falling."""
    time = table["time"]
    level = midlevel(table["clk"])
    pd_fall, reads = reads_after_pd(table)
    if len(reads) < MINIMUM_CLOCKS:
        raise TableError(f"the run holds {len(reads)} clocks after PD falls, fewer than {MINIMUM_CLOCKS}")
    codes = read_code(table, reads, level)
    valid = np.interp(reads, time, table["valid"]) > level

    settled = time > pd_fall
    vin = np.mean(table["inp"][settled] - table["inn"][settled])
    vref = np.mean(table["refp"][settled] - table["refn"][settled])
    return ideal_code(vin, vref), codes, valid


def ready_clock(expected, codes, valid):
    """First clock (counted from 1) from which VALID stays high and codes stay in tolerance; None if never."""
    good = valid & (np.abs(codes - expected) <= TOLERANCE_LSB)
    bad = np.nonzero(~good)[0]
    if len(bad) == 0:
        return 1
    if bad[-1] == len(good) - 1:
        return None
    return int(bad[-1]) + 2


def main(argv):
    folder = run_folder(argv)
    try:
        table = read_table(os.path.join(folder, PINS), COLUMNS)
        expected, codes, valid = wake_sequence(table)
    except TableError as error:
        fail("ready_clocks", str(error))

    with open(os.path.join(folder, "wake_codes.txt"), "w") as stream:
        stream.write("clock code valid\n")
        for clock, (code, flag) in enumerate(zip(codes, valid), start=1):
            stream.write(f"{clock} {code} {int(flag)}\n")

    clock = ready_clock(expected, codes, valid)
    if clock is None:
        print(f"wake: VALID and codes within {TOLERANCE_LSB} LSB of {expected} were not reached in "
              f"{len(codes)} clocks; the figure below is one more than the run")
        clock = len(codes) + 1
    print(f"ready_clocks = {clock}")


if __name__ == "__main__":
    main(sys.argv)
