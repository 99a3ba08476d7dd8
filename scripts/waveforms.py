"""Reading the pin tables that the benches write with wrdata, and finding edges in them."""

import os
import re
import sys

import numpy as np


class TableError(Exception):
    pass


def fail(script, message):
    print(f"{script}: {message}", file=sys.stderr)
    sys.exit(2)


def run_folder(argv):
    if len(argv) > 1:
        return argv[1]
    return os.environ.get("SIGNOFF_DIR", ".")


def column_name(header):
    # wrdata writes v(clk) or v(xdut.d0); keep the bare name
    name = header.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    if match:
        name = match.group(1)
    return name


def read_table(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing; the deck did not write it")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path} holds no data")
    names = [column_name(word) for word in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path} is garbled: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds values that are not finite")
    table = dict(zip(names, data.T))
    missing = [name for name in required if name not in table]
    if missing:
        raise TableError(f"{path} lacks the columns {', '.join(missing)}")
    time = table[names[0]]
    if np.any(np.diff(time) <= 0):
        raise TableError(f"{path}: the first column is not an increasing time")
    table["time"] = time
    return table


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def midlevel(values):
    return 0.5 * (np.min(values) + np.max(values))


def read_code(table, times, level):
    """Output code D7..D0 at the given times, each bit against level."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(8):
        high = np.interp(times, table["time"], table[f"d{bit}"]) > level
        code += high.astype(int) << bit
    return code


def reads_after_pd(table):
    """PD's fall, and the CLK fall after each rising CLK edge that follows it, where a code is read.

    Clock k is the k-th rising edge after PD falls; its code is read mid-period, at the CLK fall
    that follows, between the rising edges where D changes.
    """
    time, clk, pd = table["time"], table["clk"], table["pd"]
    level = midlevel(clk)
    pd_falls = crossings(time, pd, level, rising=False)
    if len(pd_falls) != 1:
        raise TableError(f"PD falls {len(pd_falls)} times in the run, the bench needs once")
    rises = crossings(time, clk, level, rising=True)
    falls = crossings(time, clk, level, rising=False)
    rises = rises[rises > pd_falls[0]]
    reads = [falls[falls > rise][0] for rise in rises if np.any(falls > rise)]
    return pd_falls[0], np.array(reads)
