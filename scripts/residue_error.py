#!/usr/bin/env python3
"""Stage-1 residue error against Vin - D*Vref/2, and the summing node's common mode while sampling."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import TableError, crossings, fail, midlevel, read_table, run_folder  # noqa: E402

PINS = "residue_pins.txt"
COLUMNS = ["p1e", "p2e", "inp", "inn", "refp", "refn", "o1p", "o1n", "dh1", "dl1", "sump", "sumn"]
LEVELS = 12
SPAN = 0.5

# Every level is read this long before the edge that ends its phase. The early phases' edges
# kick the input pins and the stage output through the switches by up to 2 mV, and the
# mid-level crossing falls inside that kick.
LEAD = 0.5e-9


def decision(high, low):
    """D of a comparator pair, the DH=1 DL=0 bubble read as 0."""
    return np.where(high & low, 1, np.where(high | low, 0, -1))


def samples(table):
    """Per staircase level: Vin, Vref, D, Vout and the summing node's common mode."""
    time = table["time"]
    level = midlevel(table["p1e"])
    sampled = crossings(time, table["p1e"], level, rising=False)
    ends = crossings(time, table["p2e"], level, rising=False)

    # pair each sample with the end of its amplification; keep the last LEVELS that complete
    pairs = [(start, ends[ends > start][0]) for start in sampled if np.any(ends > start)]
    if len(pairs) < LEVELS:
        raise TableError(f"the run holds {len(pairs)} complete samples, the staircase needs {LEVELS}")
    start, end = np.array(pairs[-LEVELS:]).T

    def at(name, when):
        return np.interp(when, time, table[name])

    vin = at("inp", start - LEAD) - at("inn", start - LEAD)
    vref = at("refp", start - LEAD) - at("refn", start - LEAD)
    d = decision(at("dh1", end) > level, at("dl1", end) > level)
    vout = at("o1p", end - LEAD) - at("o1n", end - LEAD)
    sum_cm = 0.5 * (at("sump", start - LEAD) + at("sumn", start - LEAD))
    return vin, vref, d, vout, sum_cm


def residue_errors(vin, vref, d, vout):
    return vout - (vin - d * vref / 2)


def main(argv):
    folder = run_folder(argv)
    try:
        table = read_table(os.path.join(folder, PINS), COLUMNS)
        vin, vref, d, vout, sum_cm = samples(table)
    except TableError as error:
        fail("residue_error", str(error))

    errors = residue_errors(vin, vref, d, vout)
    rows = ["vin_mv d vout_mv error_mv sum_cm_mv"]
    for row in zip(vin, d, vout, errors, sum_cm):
        rows.append("{:.2f} {:d} {:.2f} {:.3f} {:.2f}".format(
            row[0] * 1e3, int(row[1]), row[2] * 1e3, row[3] * 1e3, row[4] * 1e3))
    with open(os.path.join(folder, "residue_levels.txt"), "w") as stream:
        stream.write("\n".join(rows) + "\n")
    print("\n".join(rows))

    print(f"error_pct = {np.max(np.abs(errors)) / SPAN * 100:.4f}")
    print(f"sum_cm_spread_mv = {(np.max(sum_cm) - np.min(sum_cm)) * 1e3:.3f}")


if __name__ == "__main__":
    main(sys.argv)
