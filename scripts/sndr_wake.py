#!/usr/bin/env python3
"""SNDR and SFDR of the 64 codes that a converter woken by PD gives from its 40th clock on."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sndr import report  # noqa: E402
from waveforms import TableError, midlevel, read_code, reads_after_pd  # noqa: E402

PINS = "sndr_wake_pins.txt"
COLUMNS = ["clk", "pd", *[f"d{bit}" for bit in range(8)]]

# The specification's wake-up: the code of every clock from the 40th after PD falls is valid.
FIRST_CLOCK = 40
RECORD = 64


def record_codes(table):
    _, reads = reads_after_pd(table)
    needed = FIRST_CLOCK - 1 + RECORD
    if len(reads) < needed:
        raise TableError(f"the run holds {len(reads)} clocks after PD falls, the record needs {needed}")
    return read_code(table, reads[FIRST_CLOCK - 1:needed], midlevel(table["clk"]))


if __name__ == "__main__":
    report(sys.argv, "sndr_wake", PINS, COLUMNS, record_codes)
