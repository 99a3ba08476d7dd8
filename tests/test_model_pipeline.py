import os
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import pipeline  # noqa: E402

UNIT = pipeline.cmim_capacitance(5.77e-6, 5.77e-6)
UG = {"b1a": 1, "b1b": 1, "b2": 2, "b3": 2}
FA = {"bf": 4, "bq": 1, "bz": 3}


def capacitors(stage, sides=None):
    if stage < 2:
        dac = ("b1a", "b1b") if stage == 0 else ("b1a",)
        return pipeline.Capacitors(UNIT, 0.0017, sides or (UG, UG), ("b1a", "b1b", "b2"), ("b2", "b3"), dac)
    return pipeline.Capacitors(UNIT / 4, 0.0035, sides or (FA, FA), ("bf", "bq", "bz"), ("bf",), ("bq",))


def ideal_converter(reference=0.5, tau=1e-12):
    stages = []
    for s, threshold in enumerate((0.125, 0.0625, 0.03125, 0.03125, 0.03125, 0.03125)):
        stages.append(pipeline.Stage(f"S{s + 1}", capacitors(s), np.inf, reference, 0.0, tau, 19e-9,
                                     threshold, -threshold))
    return pipeline.Converter(stages, pipeline.Flash((-0.0625, 0.0, 0.0625)))


def inputs(count=2000):
    v = np.random.default_rng(5).uniform(-0.499, 0.499, count)
    # keep clear of the code transitions, where the ideal code is a matter of rounding
    return v[np.abs((v + 0.5) * 256 - np.round((v + 0.5) * 256)) > 1e-6]


def test_ideal_pipeline_is_an_ideal_quantiser():
    v = inputs()
    assert list(ideal_converter().convert(v)) == list(np.floor((v + 0.5) * 256).astype(int))


def test_code_equation_at_the_ends_of_the_range():
    assert list(ideal_converter().convert(np.array([-0.6, 0.6]))) == [0, 255]


def test_reference_twice_as_large_breaks_the_codes():
    v = inputs()
    wrong = ideal_converter(reference=1.0).convert(v) != np.floor((v + 0.5) * 256)
    assert np.mean(wrong) > 0.5


def test_calibrated_stage_reproduces_its_measurement():
    for s, (slope, step) in enumerate([(0.9995, 0.2498), (1.0004, 0.1247), (1.98, 0.1237)]):
        stage = pipeline.calibrated_stage("S", capacitors(s), slope, step, 0.4e-3, 2.7e-9, 19e-9,
                                          (0.12, -0.12))
        vin = np.array([-0.2, 0.05, 0.2])
        d = np.array([-1, 0, 1])
        assert stage.final(vin, d) + stage.offset == pytest.approx(slope * vin - step * d + 0.4e-3, abs=1e-12)
        assert stage.gain() == pytest.approx(slope)


def test_slow_stage_remembers_the_sample_before():
    stage = ideal_converter(tau=19e-9 / np.log(10)).stages[2]
    out = stage.residue(np.array([0.05, 0.0]), np.array([1, 0]))
    # 10 % of the distance from the previous output (-0.025 V) to the new one (0 V) is left
    assert out[1] == pytest.approx(0.1 * -0.025, abs=1e-12)


def test_one_side_short_of_a_unit():
    short = dict(FA, bf=3)
    signal, dac = capacitors(2, (short, FA)).ratios()
    assert signal == pytest.approx((7 / 3 + 2) / 2)
    assert dac == pytest.approx((1 / 3 + 1 / 4) / 2)


def test_mismatch_is_fixed_by_its_seed_and_of_the_right_size():
    converter = ideal_converter()
    first = [stage.signal_ratio for stage in converter.with_mismatch(1, 2.5e-3).stages]
    again = [stage.signal_ratio for stage in converter.with_mismatch(1, 2.5e-3).stages]
    other = [stage.signal_ratio for stage in converter.with_mismatch(2, 2.5e-3).stages]
    assert first == again and first != other
    # Stage 1's ratio is 1 + (C1a + C1b - 2 C3) / 4 units, as C2 drops out: half a unit's
    # sigma on each side, and the mean of the two sides.
    errors = [converter.with_mismatch(seed, 0.0).stages[0].signal_ratio - 1 for seed in range(200)]
    assert np.std(errors) == pytest.approx(0.0017 / 2 / np.sqrt(2), rel=0.2)


def test_kit_figures():
    assert UNIT == pytest.approx(50.86e-15, rel=1e-3)
    assert pipeline.cmim_sigma(5.77e-6, 5.77e-6) == pytest.approx(0.00173, rel=0.01)
    assert pipeline.comparator_sigma(8e-6, 1.2e-6) == pytest.approx(2.52e-3, rel=0.01)
    assert pipeline.sampling_noise((200e-15, 200e-15), 27) == pytest.approx(203.6e-6, rel=0.01)


def test_input_noise_refers_every_stage_to_the_input():
    converter = ideal_converter()
    for stage in converter.stages:
        stage.sampling_noise = 100e-6
        stage.amplifier_noise = 0.0
    expected = 100e-6 * np.sqrt(1 + 1 + 1 + 1 / 4 + 1 / 16 + 1 / 64)
    assert converter.input_noise() == pytest.approx(expected)
