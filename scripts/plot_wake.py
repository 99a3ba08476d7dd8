#!/usr/bin/env python3
"""Picture of a wake run: PD, CLK, VALID and the output code against clocks after PD falls."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ready_clocks import COLUMNS, PINS, TOLERANCE_LSB, ready_clock, wake_sequence  # noqa: E402
from waveforms import TableError, crossings, fail, midlevel, read_table  # noqa: E402

FOLDER = "build/signoff/cocado.sim.wake/spec/wake/tt"
PICTURE = "doc/plots/wake_tt.png"
COMMAND = "signoff sim signoff/cocado.toml wake --corner tt; python3 scripts/plot_wake.py"

# codes further than this from the settled one are drawn on the panel's edge
CODE_SPAN = 24


def clock_axis(table):
    """Time as a clock count: rising CLK edge k after PD falls sits at k."""
    time, clk = table["time"], table["clk"]
    level = midlevel(clk)
    pd_fall = crossings(time, table["pd"], level, rising=False)[0]
    rises = crossings(time, clk, level, rising=True)
    rises = rises[rises > pd_fall]
    period = np.median(np.diff(rises))
    return (time - rises[0]) / period + 1, (pd_fall - rises[0]) / period + 1


def draw(table, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    expected, codes, valid = wake_sequence(table)
    ready = ready_clock(expected, codes, valid)
    settled = ready_clock(expected, codes, np.ones_like(valid))
    clocks, pd_fall = clock_axis(table)
    vdd = np.max(table["clk"])

    figure, (pins, code_axes) = plt.subplots(2, 1, sharex=True, figsize=(7, 4),
                                             gridspec_kw={"height_ratios": [1, 1.6]})

    # pins, stacked as logic traces
    pins.plot(clocks, 2.4 + table["pd"] / vdd, color="tab:red")
    pins.plot(clocks, 1.2 + table["clk"] / vdd, color="0.55", linewidth=0.5)
    pins.plot(clocks, table["valid"] / vdd, color="tab:green")
    pins.set_yticks([0.5, 1.7, 2.9], ["VALID", "CLK", "PD"])
    pins.set_ylim(-0.2, 3.6)
    pins.axvline(pd_fall, color="tab:red", linestyle=":", linewidth=0.8)

    # code of each clock, which D takes at rising edge k and ready_clocks reads mid-period
    index = np.arange(1, len(codes) + 1)
    shown = np.clip(codes, expected - CODE_SPAN, expected + CODE_SPAN)
    code_axes.step(index, shown, where="post", color="tab:blue", label="code")
    low, high = codes < shown, codes > shown
    code_axes.plot(index[low] + 0.5, shown[low], "v", markersize=3, color="tab:blue",
                   label="off scale")
    code_axes.plot(index[high] + 0.5, shown[high], "^", markersize=3, color="tab:blue")
    code_axes.axhspan(expected - TOLERANCE_LSB, expected + TOLERANCE_LSB, color="tab:green",
                      alpha=0.2, label=f"settled code {expected} ± {TOLERANCE_LSB} LSB")
    code_axes.set_ylim(expected - CODE_SPAN - 2, expected + CODE_SPAN + 2)
    code_axes.set_ylabel("D[7:0]")
    code_axes.set_xlabel("CLK rising edges after PD falls")

    for axes in (pins, code_axes):
        if settled is not None:
            axes.axvline(settled, color="tab:blue", linestyle="--", linewidth=0.8)
        if ready is not None:
            axes.axvline(ready, color="k", linestyle="--", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    if settled is not None:
        code_axes.annotate(f"codes settled, clock {settled}", (settled, expected - CODE_SPAN / 2),
                           xytext=(4, 0), textcoords="offset points", fontsize=8)
    if ready is not None:
        code_axes.annotate(f"ready, clock {ready}", (ready, expected + CODE_SPAN),
                           xytext=(4, -10), textcoords="offset points", fontsize=8)
    code_axes.legend(loc="lower right", fontsize=8)
    code_axes.set_xlim(clocks[0], index[-1] + 1)

    figure.text(0.01, 0.005, COMMAND, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return expected, settled, ready


def main(argv):
    folder = argv[1] if len(argv) > 1 else FOLDER
    path = argv[2] if len(argv) > 2 else PICTURE
    try:
        table = read_table(os.path.join(folder, PINS), COLUMNS)
        expected, settled, ready = draw(table, path)
    except TableError as error:
        fail("plot_wake", str(error))
    print(f"{path}: settled code {expected}, codes settled by clock {settled}, ready at clock {ready}")


if __name__ == "__main__":
    main(sys.argv)
