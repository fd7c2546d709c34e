# ----------------------------------------------------------------------------
# tone.py    amplitude of one tone in a transient record
# ----------------------------------------------------------------------------
import numpy as np

from . import MeasurementError


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the tone at frequency over whole cycles from start.

    The record is resampled on a uniform grid of 64 points a cycle, because ngspice
    steps are not uniform, and the DFT bin of the tone is taken.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value of different lengths, or too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    points = 64 * cycles
    grid = start + np.arange(points) / (64 * frequency)
    samples = np.interp(grid, time, value)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(abs(phasor))
