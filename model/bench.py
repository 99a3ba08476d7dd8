#!/usr/bin/env python3
"""Command bench 'model': block runs at the corner, then the behavioural model's figures."""

import glob
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocks  # noqa: E402
import measure  # noqa: E402
import pipeline  # noqa: E402
import plots  # noqa: E402
from measure import MeasurementError  # noqa: E402
from waveforms import TableError, crossings, midlevel, read_table  # noqa: E402
from sndr import RECORD, SIGNAL_BIN, SKIPPED_SAMPLES  # noqa: E402

# Whole-core staircase. The first samples stand at mid-scale while the CMFB settles from the
# presets. Five DC levels then give every stage each of its decisions at least twice (on the
# ideal converter), and two ramps through S1's sampling edge give the sampling instant.
# Four clocks of lead-in are enough at tt, where every transfer fits within 0.2 mV. At ss the
# stage outputs' common mode is still 40 mV high on the first counted sample, and the
# flip-around fits miss by up to 6 mV there.
LEAD_IN = 4
RAMP_UP = ("ramp", 0.04, 20e6)
RAMP_DOWN = ("ramp", -0.04, -20e6)
SAMPLES = [("level", 0.0)] * LEAD_IN + [
    ("level", -0.43), ("level", 0.33), RAMP_UP, ("level", -0.08), RAMP_DOWN, ("level", 0.37),
    ("level", -0.23)]
STEP_DELAY = 5e-9       # each level steps this long after its CLK fall, as in the residue bench
RAMP_CENTRE = 0.9e-9    # ramp centre after the CLK fall, near the sampling instant
RAMP_HALF = 3.5e-9
PIPELINE_FALLS = 3      # S6's residue of the sample at CLK fall k is sampled at fall k + 3
EDGE_MID = 0.1e-9       # CLK's 200 ps edges

STAGES = 6
MISMATCH_SEED = 1
NOISE_SEED = 2
LONG_RECORD = 2 ** 14
HISTOGRAM_RECORD = 2 ** 17
HISTOGRAM_OVERDRIVE = 1.05
ENOB_FREQUENCY = 9.84e6

# bottom-plate nets without their side letter, and the groups that sample, feed back and
# switch to the reference; stage 2 switches C1a alone
UG_NETS = ("b1a", "b1b", "b2", "b3")
UG_ROLES = [(("b1a", "b1b", "b2"), ("b2", "b3"), ("b1a", "b1b")),
            (("b1a", "b1b", "b2"), ("b2", "b3"), ("b1a",))]
FA_NETS = ("bf", "bq", "bz")
FA_ROLES = [(("bf", "bq", "bz"), ("bf",), ("bq",))]


class BenchError(Exception):
    pass


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ngspice

def write_spiceinit(folder):
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    osdi = sorted(glob.glob(os.path.join(models, "*.osdi")))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def render(template, tokens):
    with open(os.path.join(HERE, template)) as stream:
        text = stream.read()
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, text, outputs=()):
    """Run one deck in batch mode; the CPU seconds it took and its log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(text)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    before = children_cpu()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    cpu = children_cpu() - before
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line
              or "timestep too small" in line or "op failed" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name} failed (exit {result.returncode}): {' / '.join(errors[:3])}; "
                         f"see {name}.log")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{name} wrote no {output}; see {name}.log")
    return cpu, log


def spice_time(seconds):
    return f"{seconds * 1e9:.4f}n"


def pwl(points, sign, common=0.6):
    return " ".join(f"{spice_time(t)} {common + sign * v / 2:.6f}" for t, v in points)


# whole-core run

def nominal_fall(k, period):
    return (k + 1) * period + EDGE_MID


def input_points(period):
    points = []
    for k, sample in enumerate(SAMPLES):
        start = 0.0 if k == 0 else nominal_fall(k - 1, period) + STEP_DELAY + 1e-9
        end = nominal_fall(k, period) + STEP_DELAY
        if sample[0] == "level":
            points += [(start, sample[1]), (end, sample[1])]
        else:
            _, centre, slope = sample
            middle = nominal_fall(k, period) + RAMP_CENTRE
            low, high = centre - slope * RAMP_HALF, centre + slope * RAMP_HALF
            points += [(start, low), (middle - RAMP_HALF, low), (middle + RAMP_HALF, high), (end, high)]
    return points


def core_run(folder, tokens, period):
    points = input_points(period)
    last = len(SAMPLES) - 1 + PIPELINE_FALLS
    stop = nominal_fall(last, period) + 15e-9
    text = render("core.sp", {**tokens, "INP": pwl(points, 1), "INN": pwl(points, -1),
                              "STOP": spice_time(stop)})
    cpu, _ = simulate(folder, "core", text, ["core_pins.txt"])
    return cpu, read_table(os.path.join(folder, "core_pins.txt"), ["clk", "inp", "inn"])


def settled(sample, tau):
    """Stage outputs with the memory of the sample before taken out, as the stage model has it."""
    memory = np.exp(-(sample["end"] - sample["start"]) / tau)
    previous = np.concatenate([[sample["vout"][0]], sample["vout"][:-1]])
    return (sample["vout"] - memory * previous) / (1 - memory)


def core_parameters(table, period):
    falls = blocks.clock_falls(table)
    if len(falls) < len(SAMPLES) + PIPELINE_FALLS:
        raise TableError(f"the core run holds {len(falls)} CLK falls, the staircase needs "
                         f"{len(SAMPLES) + PIPELINE_FALLS}")
    samples, flash = blocks.stage_samples(table, falls[:len(SAMPLES)], STAGES)
    counted = np.arange(LEAD_IN, len(SAMPLES))
    ramps = [k for k in counted if SAMPLES[k][0] == "ramp"]
    levels = [k for k in counted if SAMPLES[k][0] == "level"]

    # settling of each stage, from the tails of its counted amplifications
    time = table["time"]
    taus = []
    for s, sample in enumerate(samples, start=1):
        output = table[f"xcore.o{s}p"] - table[f"xcore.o{s}n"]
        windows = []
        for k in counted:
            inside = (time >= sample["start"][k]) & (time <= sample["end"][k])
            windows.append((np.append(time[inside], sample["end"][k]),
                            np.append(output[inside], sample["vout"][k])))
        taus.append(blocks.settling_tau(windows))
    for sample, tau in zip(samples, taus):
        sample["settled"] = settled(sample, tau)

    # S1 from the DC levels and the mean of the two ramps, which lies at the mean of their centres
    first = samples[0]
    if any(first["d"][k] != 0 for k in ramps):
        raise MeasurementError("S1 did not decide D = 0 on a ramp sample")
    vin = list(first["vin"][levels]) + [np.mean([SAMPLES[k][1] for k in ramps])]
    vout = list(first["settled"][levels]) + [np.mean(first["settled"][ramps])]
    transfers = [blocks.fit_transfer(vin, vout, list(first["d"][levels]) + [0])]
    for sample in samples[1:]:
        transfers.append(blocks.fit_transfer(sample["vin"][counted], sample["settled"][counted],
                                             sample["d"][counted]))

    centre_delay = blocks.ramp_delay([first["settled"][k] for k in ramps], [SAMPLES[k][1] for k in ramps],
                                     [SAMPLES[k][2] for k in ramps], transfers[0][0])

    # the delay is counted from the mid-level crossing of the CLK pin
    sample_delay = np.mean([nominal_fall(k, period) + RAMP_CENTRE - falls[k] for k in ramps]) + centre_delay

    amplification = [np.mean(sample["end"][counted] - sample["start"][counted]) for sample in samples]
    codes = 126 + sum(w * sample["d"] for w, sample in zip((64, 32, 16, 8, 4, 2), samples)) + flash["f"]
    commons = ([np.mean(sample["common"][counted]) for sample in samples[:3]]
               + [np.mean(flash["common"][counted])])
    return {"commons": commons, "falls": falls, "samples": samples, "transfers": transfers, "taus": taus,
            "amplification": amplification, "sample_delay": sample_delay, "codes": codes,
            "counted": counted, "levels": levels}


# comparator thresholds

COMPARATORS = [  # nominal threshold (V), strobe
    (0.125, "so"), (-0.125, "so"), (0.0625, "se"), (-0.0625, "se"), (0.03125, "so"), (-0.03125, "so"),
    (-0.0625, "so"), (0.0, "so"), (0.0625, "so")]
SWEEP_HALF = 16e-3
SWEEP_STROBES = 13
WARM_STROBES = 1


def strobe_start(strobe, period):
    return period / 2 + 1e-9 if strobe == "so" else 1e-9


def threshold_run(folder, tokens, period, commons):
    """Trip points of the comparators of S1, S2, S3 and the flash, each at its input common mode."""
    ramps, loads = [], []
    for index, (nominal, strobe) in enumerate(COMPARATORS, start=1):
        common = commons[min((index - 1) // 2, 3)]
        first = strobe_start(strobe, period) + EDGE_MID + WARM_STROBES * period
        top = first + (SWEEP_STROBES - 1) * period
        bottom = first + (2 * SWEEP_STROBES - 1) * period
        points = [(0, nominal - SWEEP_HALF), (first, nominal - SWEEP_HALF), (top, nominal + SWEEP_HALF),
                  (bottom, nominal - SWEEP_HALF)]
        ramps.append(f"Vin{index}p in{index}p_src 0 pwl({pwl(points, 1, common)})")
        ramps.append(f"Vin{index}n in{index}n_src 0 pwl({pwl(points, -1, common)})")
        ramps.append(f"Rin{index}p in{index}p_src in{index}p 100")
        ramps.append(f"Rin{index}n in{index}n_src in{index}n 100")
        loads.append(f"XCq{index} q{index} 0 cap_cmim w=2.5u l=2.5u")
        loads.append(f"XCqb{index} q{index}b 0 cap_cmim w=2.5u l=2.5u")
    strobes = WARM_STROBES + 2 * SWEEP_STROBES
    text = render("thresholds.sp", {
        **tokens, "RAMPS": "\n".join(ramps), "LOADS": "\n".join(loads),
        "ODD": spice_time(strobe_start("so", period)), "EVEN": spice_time(strobe_start("se", period)),
        "WIDTH": spice_time(period / 2 - 2e-9), "PERIOD": spice_time(period),
        "STOP": spice_time(strobes * period + period / 2 + 10e-9)})
    cpu, _ = simulate(folder, "thresholds", text, ["threshold_pins.txt"])
    columns = ["so", "se"] + [f"q{index}" for index in range(1, len(COMPARATORS) + 1)]
    table = read_table(os.path.join(folder, "threshold_pins.txt"), columns)

    thresholds = []
    time = table["time"]
    level = midlevel(table["so"])
    for index, (nominal, strobe) in enumerate(COMPARATORS, start=1):
        rises = crossings(time, table[strobe], level, rising=True)
        rises = rises[WARM_STROBES:WARM_STROBES + 2 * SWEEP_STROBES]
        if len(rises) < 2 * SWEEP_STROBES:
            raise TableError(f"the threshold run holds {len(rises)} {strobe.upper()} strobes after the "
                             "warm-up")
        sweep = np.concatenate([np.linspace(-1, 1, SWEEP_STROBES), np.linspace(1, -1, SWEEP_STROBES + 1)[1:]])
        inputs = nominal + SWEEP_HALF * sweep
        decisions = np.interp(rises + 10e-9, time, table[f"q{index}"]) > level
        trip, _ = blocks.trip_point(inputs, decisions)
        thresholds.append(trip)
    return cpu, thresholds


# noise estimates

def noise_run(folder, tokens, name):
    cpu, log = simulate(folder, name, render(f"{name}.sp", tokens))
    common = blocks.echoed(log, "common_mode_error_mv")
    rail = blocks.echoed(log, "booster_rail_mv")
    if abs(common) > 1 or rail < 100:
        raise MeasurementError(f"{name}: not the working operating point (output common mode {common:.2f} mV "
                               f"from VCM, booster output {rail:.0f} mV from a rail)")
    return cpu, blocks.echoed(log, "onoise_total_v")


# the model

def capacitors(netlist, cell, nets, roles):
    """Capacitors of a stage cell as the netlist holds them, one set for each role given."""
    found = blocks.capacitor_groups(netlist, cell)
    sides, sizes = [], set()
    for side in ("p", "n"):
        groups = {}
        for name in nets:
            net = name + side
            if net not in found:
                raise MeasurementError(f"{cell}: no capacitor on {net}")
            count, *size = found[net]
            groups[name] = count
            sizes.add(tuple(size))
        sides.append(groups)
    if len(sizes) != 1:
        raise MeasurementError(f"{cell}: the units on the summing nodes differ in size")
    width, length = sizes.pop()
    unit = pipeline.cmim_capacitance(width, length)
    sigma = pipeline.cmim_sigma(width, length)
    return [pipeline.Capacitors(unit, sigma, tuple(sides), *role) for role in roles]


def converter(core, thresholds, ug_units, fa_units, noise, temperature):
    """The model at the corner; stages 3 to 6 share the trip points measured on S3's pair."""
    stages = []
    for s in range(STAGES):
        slope, step, offset, _ = core["transfers"][s]
        units = ug_units[s] if s < 2 else fa_units
        pair = 2 * min(s, 2)
        stage = pipeline.calibrated_stage(f"S{s + 1}", units, slope, step, offset, core["taus"][s],
                                          core["amplification"][s], tuple(thresholds[pair:pair + 2]))
        stage.sampling_noise = pipeline.sampling_noise(units.sampling_capacitance(), temperature)
        stage.amplifier_noise = noise["ug"] if s < 2 else noise["fa"]
        stages.append(stage)
    return pipeline.Converter(stages, pipeline.Flash(tuple(thresholds[6:9])))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(f"signoff's environment is incomplete: {error}")
    root = os.getcwd()

    try:
        write_spiceinit(folder)
        with open(os.path.join(root, "benches", "sndr_stimulus.inc")) as stream:
            stimulus = blocks.spice_params(stream.read())
        missing = [name for name in ("period", "fin", "amplitude") if name not in stimulus]
        if missing:
            raise MeasurementError(f"benches/sndr_stimulus.inc sets no {', '.join(missing)}")
        period, fin, amplitude = (stimulus[name] for name in ("period", "fin", "amplitude"))
        with open(netlist_path) as stream:
            netlist = stream.read()
        ug_units = capacitors(netlist, "mdac_ug", UG_NETS, UG_ROLES)
        fa_units, = capacitors(netlist, "mdac_fa", FA_NETS, FA_ROLES)
        sigma = pipeline.comparator_sigma(*blocks.device_size(netlist, "comparator", "XMinp"))
        tokens = {"HEADER": os.path.abspath(header), "NETLIST": os.path.abspath(netlist_path), "ROOT": root}
        cpu = {}

        # block runs, one at a time
        cpu["core"], table = core_run(folder, tokens, period)
        core = core_parameters(table, period)
        cpu["thresholds"], thresholds = threshold_run(folder, tokens, period, core["commons"])
        cpu["noise_ug"], ug_output_noise = noise_run(folder, tokens, "noise_ug")
        cpu["noise_fa"], fa_output_noise = noise_run(folder, tokens, "noise_fa")

        # the model
        model = converter(core, thresholds, ug_units, fa_units,
                          {"ug": ug_output_noise, "fa": fa_output_noise}, temperature)

        # The sndr record, from the same stimulus and sampling instants, without noise or random
        # mismatch. Every sample from the first clock is converted, so that the first of the
        # record has the one before it to settle from.
        instants = core["falls"][0] + np.arange(SKIPPED_SAMPLES + RECORD) * period + core["sample_delay"]
        record = model.convert(2 * amplitude * np.sin(2 * np.pi * fin * instants))[SKIPPED_SAMPLES:]
        sndr, sfdr = measure.figures(record, SIGNAL_BIN)

        # Long records with the noise estimate and one fixed draw of mismatch. ENOB comes from a
        # -1 dBFS sine at the odd bin nearest 9.84 MHz of a 2^14-sample coherent record.
        chip = model.with_mismatch(MISMATCH_SEED, sigma)
        noise = np.random.default_rng(NOISE_SEED)
        rate = 1 / period
        long_bin = measure.coherent_bin(LONG_RECORD, ENOB_FREQUENCY, rate)
        phase = 2 * np.pi * long_bin * np.arange(LONG_RECORD) / LONG_RECORD
        long_codes = chip.convert(2 * amplitude * np.sin(phase), noise)
        sinad, long_sfdr, enob = measure.sinad_enob(long_codes, long_bin)

        histogram_bin = measure.coherent_bin(HISTOGRAM_RECORD, ENOB_FREQUENCY, rate)
        phase = 2 * np.pi * histogram_bin * np.arange(HISTOGRAM_RECORD) / HISTOGRAM_RECORD
        overdriven = HISTOGRAM_OVERDRIVE * 0.5 * np.sin(phase)
        dnl, inl = measure.sine_histogram_linearity(measure.code_counts(chip.convert(overdriven, noise)))

        # plots for the datasheet
        source = f"python3 model/bench.py at {corner}"
        frequency = long_bin * rate / LONG_RECORD / 1e6
        plots.spectrum(long_codes, long_bin, rate,
                       f"model, {frequency:.2f} MHz at -1 dBFS, {LONG_RECORD} samples, noise estimate, "
                       f"mismatch seed {MISMATCH_SEED}\nSINAD {sinad:.2f} dB, ENOB {enob:.2f} bits",
                       os.path.join(folder, "model_spectrum.png"), source)
        plots.linearity(dnl, inl, f"model, sine histogram of {HISTOGRAM_RECORD} samples, noise estimate, "
                        f"mismatch seed {MISMATCH_SEED}", os.path.join(folder, "model_dnl_inl.png"), source)
        first_stage = core["samples"][0]
        sweep = np.linspace(-0.5, 0.5, 2001)
        stage = model.stages[0]
        line = stage.final(sweep, stage.decide(sweep)) + stage.offset
        plots.residue(first_stage["vin"][core["levels"]], first_stage["vout"][core["levels"]], sweep, line,
                      f"stage 1 at {corner}: DC levels of the core run and the model",
                      os.path.join(folder, "stage1_residue.png"), source)
    except (BenchError, MeasurementError, TableError, OSError) as error:
        fail(str(error))

    # figures
    figures = {"sndr_db": sndr, "sfdr_db": sfdr, "enob_bits": enob, "sinad_noise_estimate_db": sinad,
               "dnl_lsb": np.max(np.abs(dnl)), "inl_lsb": np.max(np.abs(inl)),
               "sample_delay_ns": core["sample_delay"] * 1e9}
    for s, stage in enumerate(model.stages, start=1):
        slope, step, offset, misfit = core["transfers"][s - 1]
        figures[f"s{s}_gain"] = slope
        figures[f"s{s}_step_mv"] = step * 1e3
        figures[f"s{s}_offset_mv"] = offset * 1e3
        figures[f"s{s}_misfit_mv"] = misfit * 1e3
        figures[f"s{s}_tau_ns"] = stage.tau * 1e9
        figures[f"s{s}_settling_error_ppm"] = np.exp(-stage.amplification / stage.tau) * 1e6
    nominal = [comparator[0] for comparator in COMPARATORS]
    errors = np.array(thresholds) - np.array(nominal)
    figures["stage_threshold_error_mv"] = measure.worst(errors[:6]) * 1e3
    figures["flash_threshold_error_mv"] = measure.worst(errors[6:]) * 1e3
    figures["comparator_sigma_estimate_mv"] = sigma * 1e3
    figures["ug_output_noise_estimate_uv"] = ug_output_noise * 1e6
    figures["fa_output_noise_estimate_uv"] = fa_output_noise * 1e6
    figures["noise_estimate_uv"] = model.input_noise() * 1e6
    for name, seconds in cpu.items():
        figures[f"{name}_cpu_s"] = seconds
    figures["bench_cpu_s"] = children_cpu() + sum(os.times()[:2])
    print("enob_bits, dnl_lsb and inl_lsb include the noise estimate and mismatch seed "
          f"{MISMATCH_SEED}; sndr_db has neither")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    levels = core["levels"]
    print("DC levels of the core run (mV), their codes and the model's:", file=sys.stderr)
    for vin, code, own in zip(core["samples"][0]["vin"][levels], core["codes"][levels],
                              model.convert(core["samples"][0]["vin"][levels])):
        print(f"  {vin * 1e3:8.2f} {code:4d} {own:4d}", file=sys.stderr)

if __name__ == "__main__":
    main()
