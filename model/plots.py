"""Datasheet plots of the model bench, 7 x 4 in at 100 dpi."""

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sndr import bin_powers  # noqa: E402


def finish(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def spectrum(codes, signal_bin, rate, title, path, source):
    power = bin_powers(codes)
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[signal_bin])
    frequency = np.arange(1, len(power)) * rate / len(codes) / 1e6
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(frequency, level, linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-120, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    finish(figure, path, source)


def linearity(dnl, inl, title, path, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.step(np.arange(1, len(dnl) + 1), dnl, where="mid", linewidth=0.7)
    top.set_ylabel("DNL (LSB)")
    top.set_title(title, fontsize=9)
    bottom.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    finish(figure, path, source)


def residue(measured_in, measured_out, line_in, line_out, title, path, source):
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(line_in * 1e3, line_out * 1e3, linewidth=0.8, label="model")
    axes.plot(measured_in * 1e3, measured_out * 1e3, "o", markersize=4, label="transistors (extracted)")
    axes.set_xlabel("stage-1 input (mV, differential)")
    axes.set_ylabel("stage-1 residue (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, path, source)
