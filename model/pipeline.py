"""Behavioural model of Cocado: six 1.5-bit stages, the 2-bit flash and the code equation."""

from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23

# kit figures: cap_cmim density and matching, sg13_lv NMOS threshold matching
CMIM_AREA_F = 1.5e-3          # F/m2
CMIM_PERIMETER_F = 40e-12     # F/m
CMIM_MATCHING = 0.01e-6       # relative sigma times sqrt(area), 1 % at 1 um2
NMOS_VT_MATCHING = 3.9e-9     # V m, sigma of delvto times sqrt(W L)


def cmim_capacitance(width, length):
    return CMIM_AREA_F * width * length + CMIM_PERIMETER_F * 2 * (width + length)


def cmim_sigma(width, length):
    """Relative sigma of one cap_cmim unit."""
    return CMIM_MATCHING / np.sqrt(width * length)


@dataclass
class Capacitors:
    """Unit counts of both sides of a stage, by the role that each group plays."""

    unit: float                  # F
    sigma: float                 # relative, one unit
    sides: tuple                 # P and N: group name -> number of units
    sample: tuple                # groups that hold the input charge
    feedback: tuple              # groups across the OTA while it amplifies
    dac: tuple                   # groups switched to the reference

    def ratios(self, draw=None):
        """Signal and DAC gains, the mean of the two sides' own, with unit errors from draw if given.

        The mean of the sides is the differential transfer for small differences between them.
        """
        gains = []
        for groups in self.sides:
            values = {}
            for name, count in groups.items():
                units = np.ones(count) if draw is None else 1 + draw.normal(0, self.sigma, count)
                values[name] = self.unit * np.sum(units)
            feedback = sum(values[name] for name in self.feedback)
            gains.append((sum(values[name] for name in self.sample) / feedback,
                          sum(values[name] for name in self.dac) / feedback))
        return tuple(np.mean(gains, axis=0))

    def sampling_capacitance(self):
        """Sampling capacitance of each side (F)."""
        return tuple(self.unit * sum(groups[name] for name in self.sample) for groups in self.sides)


@dataclass
class Stage:
    """One 1.5-bit stage: comparator pair, capacitor DAC and an OTA that settles for a while.

    The residue at the end of amplification is

        final = (signal_ratio * vin - dac_ratio * D * reference) / (1 + 1 / loop_gain)
        vout  = final + (previous - final) * exp(-amplification / tau) + offset

    where previous is the stage's own output from the sample before, on which the OTA starts.
    """

    name: str
    capacitors: Capacitors
    loop_gain: float
    reference: float            # V, differential
    offset: float               # V, at the output
    tau: float                  # s
    amplification: float        # s, from the DAC phase to the next stage's sampling instant
    threshold_high: float       # V, DH trips above it
    threshold_low: float        # V, DL trips above it
    sampling_noise: float = 0.0       # V rms at the input, estimate
    amplifier_noise: float = 0.0      # V rms at the output, estimate
    signal_ratio: float = field(init=False)
    dac_ratio: float = field(init=False)

    def __post_init__(self):
        self.signal_ratio, self.dac_ratio = self.capacitors.ratios()

    def decide(self, vin):
        return (vin > self.threshold_high).astype(int) + (vin > self.threshold_low).astype(int) - 1

    def final(self, vin, d):
        return (self.signal_ratio * vin - self.dac_ratio * d * self.reference) / (1 + 1 / self.loop_gain)

    def residue(self, vin, d):
        final = self.final(vin, d)
        memory = np.exp(-self.amplification / self.tau)

        # The output from the sample before stands in for the one that the OTA really starts
        # from, which differs from it by this same small factor again.
        previous = np.concatenate([[0.0], final[:-1]])
        return final + (previous - final) * memory + self.offset

    def gain(self):
        """Slope of the transfer for a steady input."""
        return self.signal_ratio / (1 + 1 / self.loop_gain)


def calibrated_stage(name, capacitors, slope, step, offset, tau, amplification, thresholds):
    """Stage whose loop gain and reference reproduce a measured slope and DAC step.

    slope, step and offset belong to the settled transfer, with the memory of the sample before
    taken out. The loop gain that reproduces them includes the summing-node parasitics, and is
    negative where those raise the gain above the capacitor ratio.
    """
    signal, dac = capacitors.ratios()
    static = slope / signal
    loop_gain = np.inf if static == 1 else 1 / (1 / static - 1)
    reference = step / (dac * static)
    high, low = thresholds
    return Stage(name, capacitors, loop_gain, reference, offset, tau, amplification, high, low)


@dataclass
class Flash:
    thresholds: tuple           # V, F0 F1 F2

    def decide(self, vin):
        return sum((vin > threshold).astype(int) for threshold in self.thresholds)


@dataclass
class Converter:
    stages: list
    flash: Flash
    weights: tuple = (64, 32, 16, 8, 4, 2)

    def convert(self, vin, noise=None):
        """Codes for the held inputs vin (V differential); noise is a numpy Generator or None."""
        signal = np.asarray(vin, dtype=float)
        code = np.full(signal.shape, 126)
        for stage, weight in zip(self.stages, self.weights):
            if noise is not None:
                signal = signal + noise.normal(0, stage.sampling_noise, signal.shape)
            d = stage.decide(signal)
            code += weight * d
            signal = stage.residue(signal, d)
            if noise is not None:
                signal = signal + noise.normal(0, stage.amplifier_noise, signal.shape)
        return code + self.flash.decide(signal)

    def with_mismatch(self, seed, comparator_sigma):
        """A copy with one fixed draw of unit capacitor and comparator offset errors."""
        draw = np.random.default_rng(seed)
        stages = []
        for stage in self.stages:
            high = stage.threshold_high + draw.normal(0, comparator_sigma)
            low = stage.threshold_low + draw.normal(0, comparator_sigma)
            copy = replace(stage, threshold_high=high, threshold_low=low)
            copy.signal_ratio, copy.dac_ratio = stage.capacitors.ratios(draw)
            stages.append(copy)
        flash = Flash(tuple(threshold + draw.normal(0, comparator_sigma)
                            for threshold in self.flash.thresholds))
        return Converter(stages, flash, self.weights)

    def input_noise(self):
        """Total noise estimate referred to the converter input (V rms)."""
        variance = 0.0
        gain = 1.0
        for stage in self.stages:
            variance += (stage.sampling_noise / gain) ** 2
            gain *= stage.gain()
            variance += (stage.amplifier_noise / gain) ** 2
        return np.sqrt(variance)


def comparator_sigma(width, length):
    """Input offset sigma of the dual-pair comparator from its input and threshold pairs.

    The latch adds to this, which the model leaves out.
    """
    device = NMOS_VT_MATCHING / np.sqrt(width * length)
    pair = np.sqrt(2) * device
    return np.sqrt(2) * pair


def sampling_noise(capacitances, temperature):
    """kT/C of a differential sampling pair, one capacitance for each side (V rms)."""
    kelvin = temperature + 273.15
    return np.sqrt(sum(BOLTZMANN * kelvin / capacitance for capacitance in capacitances))
