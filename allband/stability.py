# ----------------------------------------------------------------------------
# stability.py    Edwards-Sinsky stability factors of a two-port
# ----------------------------------------------------------------------------
import numpy as np

from . import MeasurementError


def _checked(s_matrix):
    s_matrix = np.asarray(s_matrix, dtype=complex)
    if s_matrix.ndim == 2:
        s_matrix = s_matrix[np.newaxis]
    if s_matrix.ndim != 3 or s_matrix.shape[1:] != (2, 2) or s_matrix.shape[0] == 0:
        raise MeasurementError(f"expected a list of 2 x 2 S-matrices, got shape {s_matrix.shape}")
    if not np.all(np.isfinite(s_matrix)):
        raise MeasurementError("S-matrix with non-finite entries")
    return s_matrix


def mu(s_matrix):
    """Edwards-Sinsky mu, seen from port 1: (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|)."""
    s = _checked(s_matrix)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def mu_prime(s_matrix):
    """The same factor seen from port 2 (mu of the two-port with its ports swapped)."""
    s = _checked(s_matrix)
    return mu(s[:, ::-1, ::-1])


def _lowest(frequency, values, band):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != values.shape:
        raise MeasurementError("frequency and S-matrices of different lengths")
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any() or frequency[inside][0] > low * (1 + 1e-6) or frequency[inside][-1] < high * (1 - 1e-6):
        raise MeasurementError(f"the S-parameter grid does not span {low:g} to {high:g} Hz")
    index = int(np.argmin(values[inside]))
    return float(values[inside][index]), float(frequency[inside][index])


def worst_mu(frequency, s_matrix, band):
    """(lowest mu over the band, its frequency)."""
    return _lowest(frequency, mu(s_matrix), band)


def worst_mu_prime(frequency, s_matrix, band):
    """(lowest mu' over the band, its frequency)."""
    return _lowest(frequency, mu_prime(s_matrix), band)
