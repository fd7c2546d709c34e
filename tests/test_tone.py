# ----------------------------------------------------------------------------
# test_tone.py    tone amplitude and settling from transient records
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from allband import MeasurementError
from allband.post import _settling
from allband.tone import tone_amplitude


def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_amplitude_with_uneven_steps_and_a_harmonic():
    time = uneven_time(30e-9, 40000)
    value = 0.8 + 0.1 * np.sin(2 * np.pi * 500e6 * time + 0.3) + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    assert tone_amplitude(time, value, 500e6, 10e-9, 10) == pytest.approx(0.1, rel=2e-3)


def test_amplitude_step_between_windows():
    time = uneven_time(60e-9, 60000)
    value = np.where(time < 30e-9, 0.01, 0.1) * np.sin(2 * np.pi * 500e6 * time)
    small = tone_amplitude(time, value, 500e6, 10e-9, 10)
    large = tone_amplitude(time, value, 500e6, 40e-9, 10)
    assert large / small == pytest.approx(10.0, rel=5e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.zeros_like(time), 500e6, 15e-9, 10)


def write_record(path, time, current):
    lines = [" time i(vsupply)"] + [f" {t:.9e} {i:.9e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


def test_settling_time_and_power(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    current = -9e-3 * (1 - np.exp(-time / 0.5e-6))
    path = tmp_path / "startup.dat"
    write_record(path, time, current)
    settle, power = _settling(path, 1.8)
    assert settle == pytest.approx(0.5e-6 * np.log(100), rel=2e-3)
    assert power == pytest.approx(9e-3 * 1.8, rel=1e-6)


def test_late_glitch_sets_settling(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    current = np.full_like(time, 5e-3)
    current[(time > 6e-6) & (time < 6.2e-6)] = 6e-3
    path = tmp_path / "glitch.dat"
    write_record(path, time, current)
    assert _settling(path, 1.8)[0] == pytest.approx(6.2e-6, abs=1e-8)


def test_never_settling_fails(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    path = tmp_path / "ringing.dat"
    write_record(path, time, 5e-3 * (1 + 0.5 * np.sin(2 * np.pi * 3e6 * time)))
    with pytest.raises(MeasurementError):
        _settling(path, 1.8)
