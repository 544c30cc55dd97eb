"""Training bench tests"""

import numpy as np
import pytest

from benches.lane import characterise, training_bench
from model import afe, prbs, pulse

UI = characterise.UI
DAC_CODES = [0, 32, 64, 96, 127]


def triangle(peak, height=0.7, width=UI, step=5e-12, end=training_bench.PULSE_RECORD):
    """A triangle pulse of HEIGHT at PEAK, WIDTH either side, from -2 UI to END."""
    time = np.arange(-2 * UI, end + step / 2, step)
    return time, np.clip(height * (1 - np.abs(time - peak) / width), 0, None)


CORNER = characterise.Corner("tt", 1.8, None, None, None)


def test_the_short_model_samples_the_triangle_at_its_peak():
    print("the short model's ideal interpolator: code c samples c/128 of a period after the launch")
    time, volts_pulse = triangle(760e-12)
    peak, cursors = pulse.pulse_cursors(time, volts_pulse, after=training_bench.POST_CURSORS)
    assert peak == pytest.approx(760e-12, abs=5e-12)
    assert cursors[0] == pytest.approx(0.7, rel=1e-6)
    assert all(abs(cursors[k]) < 1e-9 for k in cursors if k != 0)
    volts = [(code - 64) * 7e-3 for code in DAC_CODES]
    params = training_bench.short_model(CORNER, cursors, time, volts_pulse, DAC_CODES, volts)
    assert afe.sampling_instant(params, 8) == pytest.approx(62.5e-12)
    assert afe.sampling_instant(params, 100) == pytest.approx(781.25e-12)

    # Code 97 samples 758 ps after the launch, 2 ps before the peak, and code 33 a UI earlier
    levels = np.array([0, 3, 1, 2] * 8)
    for code in (97, 33):
        model = afe.Afe(params, phase=code)
        assert model.cursors_in_force[0] == pytest.approx(0.7 * (1 - 2.1875e-12 / UI), rel=1e-3)
        assert np.allclose(model.slicer_input(levels), model.cursors_in_force[0] * prbs.LEVEL_VOLTS[levels],
                           atol=2e-3)

    # A code between the peaks samples the triangle's flank
    assert afe.Afe(params, phase=65).cursors_in_force[0] < 0.4
    assert params.level_map == training_bench.LINEAR_MAP


def test_a_falling_dac_still_builds_a_model():
    time, volts_pulse = triangle(760e-12)
    _, cursors = pulse.pulse_cursors(time, volts_pulse, after=training_bench.POST_CURSORS)
    falling = [(64 - code) * 7e-3 for code in DAC_CODES]
    params = training_bench.short_model(CORNER, cursors, time, volts_pulse, DAC_CODES, falling)
    assert params.dac_volts[0] > params.dac_volts[-1]


def test_every_code_finds_its_cursors_at_the_latest_peak():
    print("the short record holds h-2..h8 at every code of the ideal interpolator for a peak at 865 ps")
    time, volts_pulse = triangle(865e-12)
    _, cursors = pulse.pulse_cursors(time, volts_pulse, after=training_bench.POST_CURSORS)
    params = training_bench.short_model(CORNER, cursors, time, volts_pulse, DAC_CODES,
                                        [(code - 64) * 7e-3 for code in DAC_CODES])
    assert params.phase is not None


def test_the_record_holds_h8_after_the_latest_peak():
    latest_peak = 865e-12
    assert training_bench.PULSE_RECORD > latest_peak + training_bench.POST_CURSORS * UI
    assert training_bench.PULSE_SYMBOLS * UI >= training_bench.PULSE_RECORD


def test_a_record_that_ends_before_h8_fails():
    with pytest.raises(ValueError, match="outside the pulse record"):
        pulse.pulse_cursors(*triangle(760e-12, end=4e-9), after=training_bench.POST_CURSORS)
