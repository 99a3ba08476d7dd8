import os
import sys

import numpy as np
import pytest
from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
from measure import MeasurementError  # noqa: E402
from waveforms import TableError  # noqa: E402

NETLIST = os.path.join(CASES, "model_stages.spice")


def netlist():
    with open(NETLIST) as stream:
        return stream.read()


# SPICE text

def test_stimulus_file_of_the_sndr_bench():
    with open(os.path.join(ROOT, "benches", "sndr_stimulus.inc")) as stream:
        values = blocks.spice_params(stream.read())
    assert values["period"] == pytest.approx(50e-9)
    assert values["fin"] == pytest.approx(13 / 64 / 50e-9)
    assert values["amplitude"] == pytest.approx(0.25 * 10 ** (-1 / 20))


@pytest.mark.parametrize("word, value", [("50n", 50e-9), ("10meg", 10e6), ("2.85u", 2.85e-6), ("1e-3", 1e-3),
                                         ("200p", 200e-12), ("3", 3.0)])
def test_spice_numbers(word, value):
    assert blocks.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("text", [".param x={__import__('os')}", ".param y={unknown*2}", ".param z={1/}"])
def test_garbled_param_fails(text):
    with pytest.raises(MeasurementError):
        blocks.spice_params(text)


def test_capacitor_units_by_bottom_plate():
    groups = blocks.capacitor_groups(netlist(), "mdac_ug")
    assert {net: value[0] for net, value in groups.items()} == {
        "b1ap": 1, "b1bp": 1, "b2p": 2, "b3p": 2, "b1an": 1, "b1bn": 1, "b2n": 2, "b3n": 2}
    assert groups["b3p"][1:] == pytest.approx((5.77e-6, 5.77e-6))


def test_units_of_two_sizes_on_one_plate_fail():
    with pytest.raises(MeasurementError, match="differ in size"):
        wider = netlist().replace("XCqp sump bqp cap_cmim w=2.85u", "XCqp sump bfp cap_cmim w=3u")
        blocks.capacitor_groups(wider, "mdac_fa")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError, match="no complete subcircuit"):
        blocks.capacitor_groups(netlist(), "mdac_xx")
    with pytest.raises(MeasurementError, match="no complete subcircuit"):
        blocks.capacitor_groups(netlist().replace(".ends mdac_fa", ""), "mdac_fa")


def test_device_size():
    assert blocks.device_size(netlist(), "comparator", "XMinp") == pytest.approx((8e-6, 1.2e-6))


def test_echoed_value():
    log = "noise\nonoise_total_v = 0.000196\nother = 3\n"
    assert blocks.echoed(log, "onoise_total_v") == pytest.approx(196e-6)
    with pytest.raises(MeasurementError):
        blocks.echoed(log, "missing_v")
    with pytest.raises(MeasurementError):
        blocks.echoed("onoise_total_v = nan\n", "onoise_total_v")


# transfers, sampling instant, settling

def test_transfer_fit_known_answer():
    vin = np.array([-0.43, -0.23, -0.08, 0.0, 0.33, 0.37])
    d = np.array([-1, -1, 0, 0, 1, 1])
    vout = 0.998 * vin - 0.2495 * d + 0.7e-3
    slope, step, offset, misfit = blocks.fit_transfer(vin, vout, d)
    assert (slope, step, offset) == pytest.approx((0.998, 0.2495, 0.7e-3), abs=1e-9)
    assert misfit < 1e-9
    # decisions of the opposite sign show as a negative step
    assert blocks.fit_transfer(vin, vout, -d)[1] == pytest.approx(-0.2495, abs=1e-9)


def test_transfer_needs_samples_and_decisions():
    with pytest.raises(MeasurementError, match="at least 4"):
        blocks.fit_transfer([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], [0, 0, 1])
    with pytest.raises(MeasurementError, match="two decisions"):
        blocks.fit_transfer([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3, 0.4], [1, 1, 1, 1])


@pytest.mark.parametrize("delay", [0.3e-9, -0.45e-9])
def test_ramp_delay_known_answer(delay):
    gain, offset = 0.999, 0.4e-3
    centres, slopes = (0.04, -0.04), (20e6, -20e6)
    outputs = [gain * (centre + slope * delay) + offset for centre, slope in zip(centres, slopes)]
    assert blocks.ramp_delay(outputs, centres, slopes, gain) == pytest.approx(delay, abs=1e-15)
    # the same pair in the other order
    swapped = blocks.ramp_delay(outputs[::-1], centres[::-1], slopes[::-1], gain)
    assert swapped == pytest.approx(delay, abs=1e-15)


def test_ramps_of_one_slope_fail():
    with pytest.raises(MeasurementError):
        blocks.ramp_delay((0.1, 0.2), (0.0, 0.1), (20e6, 20e6), 1.0)


def settling_window(step, tau, start=0.0, final=0.1):
    """Slewing for 2 ns, an overshoot, then an exponential tail onto final, read at 19 ns."""
    time = np.arange(0, 19e-9, 0.25e-9) + start
    local = time - start
    slew = final - step + step * 1.2 * local / 2e-9
    tail = final + 0.2 * step * np.exp(-(local - 2e-9) / tau)
    return time, np.where(local < 2e-9, slew, tail)


@pytest.mark.parametrize("tau", [1.5e-9, 3e-9])
def test_settling_tau_known_answer(tau):
    windows = [settling_window(0.2, tau), settling_window(-0.08, tau, 50e-9, -0.02),
               settling_window(0.005, 10e-9, 100e-9)]
    # Each tail is read against its last value, which still lies exp(-17 ns / tau) of the tail
    # away from where it settles, so the fit reads a little short.
    assert blocks.settling_tau(windows) == pytest.approx(tau, rel=0.04)


def test_settling_without_tails_fails():
    with pytest.raises(MeasurementError, match="too few"):
        blocks.settling_tau([settling_window(0.005, 2e-9), settling_window(0.01, 2e-9, 50e-9)])


# trip points

def sweep(threshold, hysteresis, steps=13, half=12e-3):
    up = np.linspace(-half, half, steps)
    down = np.linspace(half, -half, steps + 1)[1:]
    inputs = np.concatenate([up, down])
    decisions = np.concatenate([up > threshold + hysteresis / 2, down > threshold - hysteresis / 2])
    return inputs, decisions


@pytest.mark.parametrize("threshold", [3.3e-3, -5.1e-3])
def test_trip_point_known_answer(threshold):
    trip, hysteresis = blocks.trip_point(*sweep(threshold, 1e-3))
    assert trip == pytest.approx(threshold, abs=1e-3)
    inputs, decisions = sweep(threshold, 0.0)
    assert blocks.trip_point(inputs, decisions)[0] == pytest.approx(threshold, abs=1e-3)
    # Q and QB swapped read as a comparator that starts tripped
    with pytest.raises(MeasurementError):
        blocks.trip_point(inputs, ~decisions)


def test_trip_outside_the_sweep_or_twice_fails():
    inputs, decisions = sweep(20e-3, 0.0)
    with pytest.raises(MeasurementError, match="trip once"):
        blocks.trip_point(inputs, decisions)
    inputs, decisions = sweep(0.0, 0.0)
    decisions[3] = True
    with pytest.raises(MeasurementError, match="trip once"):
        blocks.trip_point(inputs, decisions)
    with pytest.raises(MeasurementError):
        blocks.trip_point(inputs[:-1], decisions[:-1])


# whole-core run

PERIOD = 50e-9
STEP = 0.1e-9


def ideal_stage(vin, stage):
    threshold = (0.125, 0.0625)[stage] if stage < 2 else 0.03125
    d = np.where(vin > threshold, 1, np.where(vin < -threshold, -1, 0))
    if stage == 0:
        return d, vin - d * 0.25
    if stage == 1:
        return d, vin - d * 0.125
    return d, 2 * vin - d * 0.125


def core_table(levels, clocks=14):
    """Pins of a core run: the level of sample k is taken at CLK fall k, the residues then move
    down the pipeline one half period at a time, each stage's output changing with its DAC phase."""
    time = np.arange(0, clocks * PERIOD, STEP)
    falls = (np.arange(clocks) + 1) * PERIOD
    rises = falls - PERIOD / 2
    high = np.mod(time - PERIOD / 2, PERIOD) < PERIOD / 2
    high[time < PERIOD / 2] = False
    table = {"time": time, "clk": 1.2 * high}

    def pulses(starts, width):
        values = np.zeros_like(time)
        for start in starts:
            values[(time >= start) & (time < start + width)] = 1.2
        return values

    table["xcore.p1e"] = pulses(rises + 1e-9, PERIOD / 2)      # falls 1 ns after CLK falls
    table["xcore.p2e"] = pulses(falls + 2e-9, PERIOD / 2 - 1e-9)
    table["xcore.p2d"] = pulses(falls + 5e-9, PERIOD / 2 - 4e-9)
    table["xcore.p1d"] = pulses(rises + 5e-9, PERIOD / 2 - 4e-9)
    held = np.clip(np.searchsorted(falls[:len(levels)] + 5e-9, time), 0, len(levels) - 1)
    table["inp"] = 0.6 + np.array(levels)[held] / 2
    table["inn"] = 1.2 - table["inp"]

    signal, residues, decisions = np.array(levels, dtype=float), [], []
    for stage in range(6):
        d, signal = ideal_stage(signal, stage)
        decisions.append(d)
        residues.append(signal.copy())
    for stage in range(6):
        # the stage that samples at CLK fall k + j/2 changes its output at its next DAC phase
        changes = falls + stage * PERIOD / 2 + 5e-9
        index = np.searchsorted(changes, time, side="right") - 1
        value = np.where(index >= 0, residues[stage][np.clip(index, 0, len(levels) - 1)], 0.0)
        value[index >= len(levels)] = 0.0
        table[f"xcore.o{stage + 1}p"] = 0.6 + value / 2
        table[f"xcore.o{stage + 1}n"] = 0.6 - value / 2
        decide = np.searchsorted(falls + stage * PERIOD / 2 + 1.5e-9, time, side="right") - 1
        inside = (decide >= 0) & (decide < len(levels))
        d = np.where(inside, decisions[stage][np.clip(decide, 0, len(levels) - 1)], -1)
        table[f"dh{stage + 1}"] = 1.2 * (d == 1)
        table[f"dl{stage + 1}"] = 1.2 * (d >= 0)
    flash = np.searchsorted(falls + 3 * PERIOD + 1.5e-9, time, side="right") - 1
    inside = (flash >= 0) & (flash < len(levels))
    last = np.where(inside, residues[5][np.clip(flash, 0, len(levels) - 1)], 0.0)
    for bit, threshold in enumerate((-0.0625, 0.0, 0.0625)):
        table[f"f{bit}"] = 1.2 * (last > threshold)
    return table, residues, decisions


def test_stage_samples_follow_each_sample_down_the_pipeline():
    levels = [0.0, 0.0, -0.43, 0.33, 0.04, -0.08, 0.37, -0.23, 0.12]
    table, residues, decisions = core_table(levels)
    falls = blocks.clock_falls(table)
    assert falls[0] == pytest.approx(PERIOD, abs=STEP)
    samples, flash = blocks.stage_samples(table, falls[:len(levels)])
    for stage, sample in enumerate(samples):
        expected_in = np.array(levels) if stage == 0 else residues[stage - 1]
        assert sample["vin"] == pytest.approx(expected_in, abs=1e-9)
        assert sample["vout"] == pytest.approx(residues[stage], abs=1e-9)
        assert list(sample["d"]) == list(decisions[stage])
        # from the DAC phase, 5 ns into the half period, to 0.5 ns before the next sampling edge
        window = PERIOD / 2 + 1e-9 - 0.5e-9 - 5e-9
        assert sample["end"] - sample["start"] == pytest.approx(window, abs=2 * STEP)
    expected_f = sum((residues[5] > threshold).astype(int) for threshold in (-0.0625, 0.0, 0.0625))
    assert list(flash["f"]) == list(expected_f)
    codes = 126 + sum(w * d for w, d in zip((64, 32, 16, 8, 4, 2), decisions)) + expected_f
    assert list(codes[2:]) == [int(np.floor((level + 0.5) * 256)) for level in levels[2:]]


def test_core_run_that_ends_early_fails():
    table, _, _ = core_table([0.0] * 9, clocks=10)
    with pytest.raises(TableError, match="ends before"):
        blocks.stage_samples(table, blocks.clock_falls(table)[:9])
