import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

PERIOD = 50e-9
STEP = 0.25e-9
VDD = 1.2


def clock(time, period=PERIOD):
    """Bench CLK: low for the first half period, rising at period/2, 200 ps edges."""
    phase = np.mod(time - period / 2, period)
    edge = 0.2e-9
    high = np.clip(phase / edge, 0, 1) * np.clip((period / 2 + edge - phase) / edge, 0, 1)
    return np.where(time < period / 2, 0.0, VDD * high)


def code_bits(time, rises, codes, delay=1e-9):
    """D7..D0 pins that take codes[k] just after rising edge k (zero before the first)."""
    index = np.searchsorted(rises + delay, time, side="right") - 1
    values = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, None)], 0)
    return {f"d{bit}": VDD * ((values >> bit) & 1).astype(float) for bit in range(8)}


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, data, header=header, comments=" ", fmt="%.9e")


def run_script(script, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), str(folder)],
                          capture_output=True, text=True)


@pytest.fixture
def cases():
    return CASES
