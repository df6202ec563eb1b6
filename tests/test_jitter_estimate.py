import math

import pytest

from jitter_estimate import charge_variance, period_jitter_pct
from waveform import WaveformError


def log_grid(low, high, per_decade=200):
    count = int(per_decade * math.log10(high / low))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def test_white_noise_charge_variance():
    # White density S through a window T gives S T / 2.
    frequency = log_grid(1e-2, 1e8)
    window = 125e-6
    density = [1e-27] * len(frequency)
    assert charge_variance(frequency, density, window) == pytest.approx(1e-27 * window / 2, rel=0.02)


def test_jitter_scales_with_noise_and_current():
    frequency = log_grid(1e-2, 1e8)
    noise = [1e-13] * len(frequency)
    base = period_jitter_pct(frequency, noise, 10e-9)
    expected = 100 * math.sqrt(1e-26 * 125e-6 / 2) / 10e-9 / 125e-6
    assert base == pytest.approx(expected, rel=0.02)
    assert period_jitter_pct(frequency, [2 * value for value in noise], 10e-9) == pytest.approx(2 * base, rel=1e-6)
    assert period_jitter_pct(frequency, noise, 20e-9) == pytest.approx(base / 2, rel=1e-6)


def test_extra_density_adds():
    frequency = log_grid(1e-2, 1e8)
    noise = [1e-13] * len(frequency)
    alone = period_jitter_pct(frequency, noise, 10e-9)
    both = period_jitter_pct(frequency, noise, 10e-9, extra_density=1e-26)
    assert both == pytest.approx(math.sqrt(2) * alone, rel=1e-3)


def test_bad_current_fails():
    with pytest.raises(WaveformError):
        period_jitter_pct([1, 10], [1e-13, 1e-13], 0.0)
