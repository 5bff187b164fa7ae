"""Known answers for the model's long records."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mobsca, records  # noqa: E402
from model.params import Params  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def p():
    return Params.from_dict(json.loads((CASES / "model_params.json").read_text()))


def tone(cycles, amplitude=0.5, samples=records.SAMPLES):
    n = np.arange(samples)
    return amplitude * np.sin(2 * math.pi * cycles * n / samples)


def test_clean_tone_has_no_noise_to_speak_of():
    figures = records.spectrum_figures(tone(61), 61)
    assert figures["snr_db"] > 200


def test_snr_of_a_tone_in_known_noise():
    # 0.5 V peak is 0.354 V rms; 1 mV rms of noise gives 50.97 dB
    noise = np.random.default_rng(1).normal(0.0, 1e-3, records.SAMPLES)
    figures = records.spectrum_figures(tone(61) + noise, 61)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 1e-3), abs=0.3)


def test_third_harmonic_is_distortion_not_noise():
    signal = tone(61) + tone(3 * 61, amplitude=0.5e-3)
    figures = records.spectrum_figures(signal, 61)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["snr_db"] > 200
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_harmonic_above_nyquist_folds_back():
    assert records.folded(3 * 1637) == 815
    assert records.folded(2 * 1637) == 822
    assert records.folded(2 * 821) == 1642
    signal = tone(1637) + tone(records.folded(2 * 1637), amplitude=0.5e-2)
    assert records.spectrum_figures(signal, 1637)["thd_db"] == pytest.approx(-40.0, abs=0.01)


def test_steady_input_gives_the_static_output(p):
    vin = 0.05
    steady = records.hold_output(p, vin, p.vref + 0.5)
    again = records.hold_output(p, vin, steady)
    target = p.vref + 10 * vin
    assert again == pytest.approx(target + mobsca.finite_gain_shift(p, target) + mobsca.offset(p), abs=1e-4)


def test_previous_sample_pulls_the_output_its_own_way(p):
    from_below = records.hold_output(p, 0.05, p.vref)
    from_above = records.hold_output(p, 0.05, p.vref + 1.0)
    assert from_below < from_above


def test_records_repeat_with_the_same_seed(p):
    vin = records.sine_record(61)[:64]
    first = records.run_record(p, vin, 1e-3)
    second = records.run_record(p, vin, 1e-3)
    assert np.array_equal(first, second)


def test_model_snr_follows_its_noise(p):
    noise_v = 1e-3
    rows = records.snr_sweep(p, noise_v)
    expected = 20 * math.log10(10 * records.AMPLITUDE_V / math.sqrt(2) / noise_v)
    for row in rows:
        assert row["snr_db"] == pytest.approx(expected, abs=0.5)
    assert rows[-1]["f_in_khz"] < 250


def test_ramp_of_a_linear_model_lies_on_its_line(p):
    data = json.loads((CASES / "model_params.json").read_text())
    data["a0_values"] = [1e9] * len(data["a0_levels"])
    linear = Params.from_dict(data)
    _, _, inl = records.ramp_record(linear, samples=256)
    assert np.max(np.abs(inl)) < 1e-4
