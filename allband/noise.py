# ----------------------------------------------------------------------------
# noise.py    noise factor and figure from .noise spectra
# ----------------------------------------------------------------------------
import numpy as np

from . import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_factor(added_input_noise, source_ohms, reference_kelvin=REFERENCE_KELVIN):
    """F = 1 + Sn / (4 k T0 Rs) for each point.

    added_input_noise is ngspice's inoise_spectrum (V/sqrt(Hz), referred to the source EMF)
    with a noiseless source resistor, so it holds only the noise that the network adds.
    """
    density = np.asarray(added_input_noise, dtype=float)
    if density.size == 0:
        raise MeasurementError("empty noise spectrum")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise spectrum with negative or non-finite values")
    if source_ohms <= 0 or reference_kelvin <= 0:
        raise MeasurementError("source resistance and reference temperature must be positive")
    return 1.0 + density**2 / (4.0 * BOLTZMANN * reference_kelvin * source_ohms)


def _band(frequency, band):
    """Mask of the points of a linear, increasing grid that spans the band."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise MeasurementError("fewer than three noise points")
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    points = frequency[inside]
    if points.size < 3 or points[0] > low * (1 + 1e-6) or points[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"the noise grid does not span {low:g} to {high:g} Hz")
    steps = np.diff(points)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasurementError("the noise grid is not linear and increasing")
    return inside


def average_noise_figure_db(frequency, added_input_noise, source_ohms, band,
                            reference_kelvin=REFERENCE_KELVIN):
    """10 log10 of the linear mean of F over a linear grid that spans the band."""
    if np.shape(frequency) != np.shape(added_input_noise):
        raise MeasurementError("frequency and noise of different lengths")
    inside = _band(frequency, band)
    factor = noise_factor(np.asarray(added_input_noise)[inside], source_ohms, reference_kelvin)
    return float(10.0 * np.log10(factor.mean()))


def band_shares(frequency, output_noise, added_input_noise, contributions, source_ohms, band,
                reference_kelvin=REFERENCE_KELVIN):
    """Each contribution's share of F - 1, averaged over the band as F is.

    output_noise and added_input_noise are onoise_spectrum and inoise_spectrum, whose
    ratio is the gain from the source EMF to the output. A contribution is one device's
    output noise density; its share at a point is its power over the output power of a
    290 K source alone, so the shares of all devices add up to the mean of F, less 1.
    """
    inside = _band(frequency, band)
    output = np.asarray(output_noise, dtype=float)
    added = np.asarray(added_input_noise, dtype=float)
    if output.shape != np.shape(frequency) or added.shape != np.shape(frequency):
        raise MeasurementError("frequency and noise of different lengths")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(added))):
        raise MeasurementError("noise spectrum with non-finite values")
    if np.any(output[inside] <= 0) or np.any(added[inside] <= 0):
        raise MeasurementError("noise spectrum with zero or negative values")
    if source_ohms <= 0 or reference_kelvin <= 0:
        raise MeasurementError("source resistance and reference temperature must be positive")
    source = 4.0 * BOLTZMANN * reference_kelvin * source_ohms * (output[inside] / added[inside]) ** 2
    shares = {}
    for name, density in contributions.items():
        density = np.asarray(density, dtype=float)
        if density.shape != output.shape:
            raise MeasurementError(f"{name}: noise of a different length")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasurementError(f"{name}: negative or non-finite noise")
        shares[name] = float(np.mean(density[inside] ** 2 / source))
    return shares
