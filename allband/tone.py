# ----------------------------------------------------------------------------
# tone.py    amplitudes of tones in a transient record
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasurementError

POINTS_PER_CYCLE = 64


def _checked(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value of different lengths, or too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    return time, value


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the tone at frequency over whole cycles from start.

    The record is resampled on a uniform grid of 64 points a cycle, because ngspice
    steps are not uniform, and the DFT bin of the tone is taken.
    """
    stop = start + cycles / frequency
    time, value = _checked(time, value, start, stop)
    points = POINTS_PER_CYCLE * cycles
    grid = start + np.arange(points) / (POINTS_PER_CYCLE * frequency)
    samples = np.interp(grid, time, value)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(abs(phasor))


def tone_amplitudes(time, value, frequencies, start, period):
    """Peak amplitudes of several tones over one common period from start.

    Every tone must fit a whole number of cycles in the period, so that the DFT bins
    are orthogonal and the strong tones leave nothing in the weak ones' bins. The grid
    holds 64 points a cycle of the highest tone.

    The record is resampled through a cubic spline, because the error of a straight
    line between uneven steps, up to (2 pi f h)^2 / 8 of a tone, spreads into the bins
    of products 70 dB below the tones.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies or period <= 0 or min(frequencies) <= 0:
        raise MeasurementError("no tones, or a tone or period that is not positive")
    for frequency in frequencies:
        cycles = frequency * period
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{period:g} s holds {cycles:.6g} cycles of {frequency:g} Hz, not a whole number")
    time, value = _checked(time, value, start, start + period)
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the record holds values that are not finite")

    points = math.ceil(POINTS_PER_CYCLE * max(frequencies) * period)
    offset = np.arange(points) * (period / points)
    first, last = np.searchsorted(time, [start, start + period])
    near = slice(max(first - 4, 0), min(last + 4, time.size))
    samples = CubicSpline(time[near], value[near])(start + offset)
    return [float(abs(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * offset))))
            for frequency in frequencies]


def two_tone_figures(time, load, source, tones, start, period, ohms):
    """Levels, IM3 and input IP3 of a two-tone record over one common period from start.

    load is the voltage across the load of ohms, source the EMF behind a source of the
    same ohms. The input is the available power of one tone and the output fundamental
    the mean power of the two. IM3 is the worse of the products at 2 f1 - f2 and
    2 f2 - f1, relative to the fundamental, and IIP3 follows from the 3:1 slope.
    """
    low, high = sorted(float(tone) for tone in tones)
    frequencies = [low, high, 2 * low - high, 2 * high - low]
    output = np.array(tone_amplitudes(time, load, frequencies, start, period))
    drive = np.array(tone_amplitudes(time, source, frequencies[:2], start, period))
    if min(drive) <= 0 or abs(20 * math.log10(drive[0] / drive[1])) > 0.1:
        raise MeasurementError(f"source tones of {drive[0]:.4g} and {drive[1]:.4g} V, not of equal level")
    if min(output) <= 0:
        raise MeasurementError("a tone or product is missing from the output")

    def dbm(power):
        return 10 * math.log10(power / 1e-3)

    pin = dbm(np.mean(drive**2) / (8 * ohms))
    fundamental = dbm(np.mean(output[:2] ** 2) / (2 * ohms))
    lower, upper = (dbm(amplitude**2 / (2 * ohms)) for amplitude in output[2:])
    im3 = max(lower, upper) - fundamental
    return {"pin_dbm": pin, "fund_dbm": fundamental, "lower_dbm": lower, "upper_dbm": upper,
            "im3_dbc": im3, "iip3_dbm": pin - im3 / 2, "gain_db": fundamental - pin}
