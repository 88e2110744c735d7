import numpy as np
import pytest

from rx315.fourier import fit, fit_window
from rx315.waves import WaveError


def grid(stop, dt, start=0.0):
    return start + dt * np.arange(int(round((stop - start) / dt)))


def test_known_tone():
    time = grid(400e-9, 10e-12, start=200e-9)
    values = 0.25 + 1.5 * np.cos(2 * np.pi * 320e6 * time + 0.7)
    tone = fit(time, values, 320e6)
    assert tone.amplitude == pytest.approx(1.5, rel=1e-3)
    assert tone.phase == pytest.approx(0.7, abs=1e-3)
    assert tone.dc == pytest.approx(0.25, abs=1e-6)


def test_sine_has_minus_quarter_turn():
    time = grid(200e-9, 1e-9)
    tone = fit(time, 2e-3 * np.sin(2 * np.pi * 5e6 * time), 5e6)
    assert tone.amplitude == pytest.approx(2e-3, rel=1e-3)
    assert tone.phase == pytest.approx(-np.pi / 2, abs=1e-3)


def test_other_tone_is_rejected():
    time = grid(400e-9, 10e-12, start=200e-9)
    values = np.cos(2 * np.pi * 5e6 * time) + 0.01 * np.cos(2 * np.pi * 320e6 * time)
    assert fit(time, values, 320e6).amplitude == pytest.approx(0.01, rel=1e-3)


def test_window_of_part_cycles_is_refused():
    time = grid(250e-9, 1e-9)
    with pytest.raises(WaveError, match="cycles"):
        fit(time, np.cos(2 * np.pi * 5e6 * time), 5e6)


def test_undersampled_tone_is_refused():
    time = grid(200e-9, 1e-9)
    with pytest.raises(WaveError, match="samples a cycle"):
        fit(time, np.cos(2 * np.pi * 320e6 * time), 320e6)


def test_too_few_samples_are_refused():
    time = grid(4e-9, 1e-9)
    with pytest.raises(WaveError):
        fit(time, np.zeros_like(time), 250e6)


def test_non_finite_value_is_refused():
    time = grid(200e-9, 1e-9)
    values = np.cos(2 * np.pi * 5e6 * time)
    values[50] = np.nan
    with pytest.raises(WaveError, match="finite"):
        fit(time, values, 5e6)


def test_window_outside_record_is_refused():
    time = grid(300e-9, 1e-9)
    waves = {"time": time, "x": np.cos(2 * np.pi * 5e6 * time)}
    assert fit_window(waves, "x", 5e6, 100e-9, 300e-9).amplitude == pytest.approx(1, rel=1e-6)
    with pytest.raises(WaveError, match="cover"):
        fit_window(waves, "x", 5e6, 200e-9, 400e-9)
    with pytest.raises(WaveError, match="no column"):
        fit_window(waves, "y", 5e6, 100e-9, 300e-9)
