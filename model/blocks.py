"""Model parameters from the block runs: stage transfers, sampling instant, settling, thresholds."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from sndr import clock_falls  # noqa: E402,F401
from waveforms import TableError, crossings, midlevel  # noqa: E402
from measure import MeasurementError  # noqa: E402

# Levels are read this long before the edge that samples them, ahead of the switches' kick, as
# the residue bench does.
LEAD = 0.5e-9

# The flash strobes as S6's residue is sampled, and its latches hold the decision a clock.
FLASH_READ = 10e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# SPICE text

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise MeasurementError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_params(text):
    """Values of the .param lines of a deck, each expression evaluated in the order given."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if not match:
            continue
        name, expression = match.group(1).lower(), match.group(2)
        if expression.startswith("{") and expression.endswith("}"):
            expression = expression[1:-1]
        expression = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkg])?(?![\w.])",
                            lambda m: repr(spice_number(m.group(0))), expression.lower())
        if not re.fullmatch(r"[\w\s.+\-*/()]*", expression) or "__" in expression:
            raise MeasurementError(f".param {name} is not an expression of numbers and parameters")
        try:
            values[name] = float(eval(expression, {"__builtins__": {}}, dict(values)))
        except Exception as error:
            raise MeasurementError(f".param {name} = {match.group(2)}: {error}") from None
    return values


def subckt_lines(netlist, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside and words[0].lower() == ".subckt":
            break
        if inside:
            if words[0] == "+" or line.startswith("+"):
                if lines:
                    lines[-1] += " " + line.lstrip("+ ")
            elif not words[0].startswith("*"):
                lines.append(line.strip())
    raise MeasurementError(f"the netlist holds no complete subcircuit {name}")


def instance_params(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def capacitor_groups(netlist, cell, summing=("sump", "sumn")):
    """Units of cap_cmim on each bottom-plate net of the summing nodes: net -> (count, w, l)."""
    groups = {}
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        top, bottom = words[1].lower(), words[2].lower()
        if top not in summing:
            continue
        params = instance_params(words[4:])
        if "w" not in params or "l" not in params:
            raise MeasurementError(f"{cell}: cap_cmim {words[0]} has no w or l")
        size = (spice_number(params["w"]), spice_number(params["l"]))
        count, *known = groups.get(bottom, (0,))
        if known and tuple(known) != size:
            raise MeasurementError(f"{cell}: the units on {bottom} differ in size")
        groups[bottom] = (count + 1, *size)
    if not groups:
        raise MeasurementError(f"{cell}: no cap_cmim on its summing nodes")
    return groups


def device_size(netlist, cell, device):
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if words[0].lower() == device.lower():
            params = instance_params(words)
            return spice_number(params["w"]), spice_number(params["l"])
    raise MeasurementError(f"{cell} has no device {device}")


def echoed(log, name):
    """The last value that a deck echoed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not values:
        raise MeasurementError(f"the run printed no {name}")
    value = float(values[-1])
    if not np.isfinite(value):
        raise MeasurementError(f"the run printed {name} = {values[-1]}")
    return value


# whole-core run

def edges_after(edges, times):
    """For each time, the first edge after it."""
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= len(edges)):
        raise TableError("the run ends before an edge that a sample needs")
    return edges[index]


def decision(high, low):
    """D of a comparator pair, the DH=1 DL=0 bubble read as 0."""
    return np.where(high & low, 1, np.where(high | low, 0, -1))


def stage_samples(table, falls, stages=6):
    """Input (and its common mode), output and decision of every stage, and the flash's F and
    input common mode, for the samples taken at the given CLK falls.

    Stage s samples at instant s - 1 and hands its residue on at instant s, where instant 0 is
    the first fall of P1E after the CLK fall and the instants alternate between P2E and P1E falls.
    The flash decides at instant 6.
    """
    time = table["time"]
    level = midlevel(table["xcore.p1e"])
    edge = {phase: crossings(time, table[f"xcore.{phase}"], level, rising=False) for phase in ("p1e", "p2e")}
    dac = {phase: crossings(time, table[f"xcore.{phase}"], level, rising=True) for phase in ("p1d", "p2d")}

    def at(name, when):
        return np.interp(when, time, table[name])

    def differential(net, when):
        return at(f"{net}p", when) - at(f"{net}n", when)

    instants = [edges_after(edge["p1e"], np.asarray(falls) - 5e-9)]
    for s in range(1, stages + 1):
        instants.append(edges_after(edge["p2e" if s % 2 else "p1e"], instants[-1]))

    samples = []
    for s in range(1, stages + 1):
        source = ("inp", "inn") if s == 1 else (f"xcore.o{s - 1}p", f"xcore.o{s - 1}n")
        start = instants[s - 1] - LEAD
        end = instants[s] - LEAD
        vin = at(source[0], start) - at(source[1], start)
        common = (at(source[0], start) + at(source[1], start)) / 2
        vout = differential(f"xcore.o{s}", end)
        high = at(f"dh{s}", instants[s]) > level
        low = at(f"dl{s}", instants[s]) > level
        dac_rise = edges_after(dac["p2d" if s % 2 else "p1d"], instants[s - 1])
        samples.append({"vin": vin, "common": common, "vout": vout, "d": decision(high, low),
                        "start": dac_rise, "end": end})
    last = instants[stages] - LEAD
    flash = {"f": sum((at(f"f{bit}", instants[stages] + FLASH_READ) > level).astype(int) for bit in range(3)),
             "common": (at(f"xcore.o{stages}p", last) + at(f"xcore.o{stages}n", last)) / 2}
    return samples, flash


def fit_transfer(vin, vout, d):
    """Slope, DAC step and offset of vout = slope * vin - step * D + offset, and the rms misfit."""
    vin, vout, d = (np.asarray(values, dtype=float) for values in (vin, vout, d))
    if len(vin) < 4:
        raise MeasurementError(f"a transfer needs at least 4 samples, got {len(vin)}")
    if len(set(d)) < 2:
        raise MeasurementError("a transfer needs samples with at least two decisions")
    basis = np.column_stack([vin, -d, np.ones_like(vin)])
    (slope, step, offset), *_ = np.linalg.lstsq(basis, vout, rcond=None)
    misfit = np.sqrt(np.mean((basis @ [slope, step, offset] - vout) ** 2))
    return slope, step, offset, misfit


def ramp_delay(outputs, centres, slopes, gain):
    """Where two ramps were sampled, from the stage outputs they gave, in seconds after their centre.

    Each input passes through its centre level at the same time, with its own slope. The stage's
    offset drops out of the difference, and its gain scales it back to the input.
    """
    (out_a, out_b), (centre_a, centre_b), (slope_a, slope_b) = outputs, centres, slopes
    if slope_a == slope_b:
        raise MeasurementError("the two ramps need different slopes")
    return ((out_a - out_b) / gain - (centre_a - centre_b)) / (slope_a - slope_b)


def settling_tau(windows, floor=2e-3, ceiling=0.2, smallest=20e-3):
    """Time constant of the exponential tails of several settling waveforms.

    Each window is (time, value) up to the instant the value is read, and counts only if its
    value moves by smallest (V) or more. On each, the tail starts at the largest distance from
    the last value after the last crossing of it, and keeps the points whose distance lies
    between floor (V) and ceiling times that largest move. The tails share one slope of log
    distance over time, and each keeps its own intercept.
    """
    centred_time, centred_log = [], []
    for time, value in windows:
        time, error = np.asarray(time), np.asarray(value) - value[-1]
        size = np.max(np.abs(error))
        if size < smallest:
            continue
        crossing = np.nonzero(np.diff(np.sign(error[:-1])))[0]
        after = crossing[-1] + 1 if len(crossing) else 0
        first = after + np.argmax(np.abs(error[after:-1]))
        keep = np.zeros(len(error), dtype=bool)
        keep[first:-1] = True
        keep &= (np.abs(error) > floor) & (np.abs(error) < ceiling * size)
        if np.count_nonzero(keep) < 2:
            continue
        t, y = time[keep], np.log(np.abs(error[keep]))
        centred_time.append(t - t.mean())
        centred_log.append(y - y.mean())
    if sum(len(t) for t in centred_time) < 3:
        raise MeasurementError("too few points on the settling tails to fit a time constant")
    t, y = np.concatenate(centred_time), np.concatenate(centred_log)
    slope = np.sum(t * y) / np.sum(t * t)
    if slope >= 0:
        raise MeasurementError("the settling tails do not decay")
    return -1 / slope


# thresholds

def trip_point(inputs, decisions):
    """Mean trip point of a comparator swept up and then down, and the hysteresis between them.

    decisions are booleans at each strobe, the first half on the rising sweep.
    """
    inputs, decisions = np.asarray(inputs, dtype=float), np.asarray(decisions, dtype=bool)
    if len(inputs) != len(decisions) or len(inputs) < 4 or len(inputs) % 2:
        raise MeasurementError("a sweep up and down of equal lengths is needed")
    half = len(inputs) // 2
    trips = []
    for sweep, rising in ((slice(0, half), True), (slice(half, None), False)):
        value, taken = inputs[sweep], decisions[sweep] == rising
        steps = np.nonzero(np.diff(taken.astype(int)))[0]
        if len(steps) != 1 or taken[0]:
            raise MeasurementError("the comparator does not trip once inside the sweep")
        trips.append((value[steps[0]] + value[steps[0] + 1]) / 2)
    return np.mean(trips), trips[0] - trips[1]
