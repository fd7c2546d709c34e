# ----------------------------------------------------------------------------
# test_stability.py    Edwards-Sinsky mu on known S-matrices
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from allband import MeasurementError
from allband.stability import mu, mu_prime, worst_mu, worst_mu_prime

# S11 0.5, S12 0.1, S21 2.0, S22 0.3: D = -0.05,
# mu = 0.75 / (0.325 + 0.2) and mu' = 0.91 / (0.515 + 0.2), worked by hand.
KNOWN = np.array([[0.5, 0.1], [2.0, 0.3]], dtype=complex)
MU = 0.75 / 0.525
MU_PRIME = 0.91 / 0.715


def swapped(s_matrix):
    return np.asarray(s_matrix)[..., ::-1, ::-1]


def test_known_matrix():
    assert mu(KNOWN)[0] == pytest.approx(MU, rel=1e-12)
    assert mu_prime(KNOWN)[0] == pytest.approx(MU_PRIME, rel=1e-12)


def test_ports_in_both_orders():
    assert mu(swapped(KNOWN))[0] == pytest.approx(MU_PRIME, rel=1e-12)
    assert mu_prime(swapped(KNOWN))[0] == pytest.approx(MU, rel=1e-12)


def test_complex_entries_and_conjugate():
    s_matrix = np.array([[0.3 + 0.4j, 0.05j], [1.5 - 0.5j, -0.2 + 0.1j]])
    s11, s12, s21, s22 = s_matrix[0, 0], s_matrix[0, 1], s_matrix[1, 0], s_matrix[1, 1]
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    assert mu(s_matrix)[0] == pytest.approx(expected, rel=1e-12)
    wrong_sign = (1 - abs(s11) ** 2) / (abs(s22 - s11 * np.conj(delta)) + abs(s12 * s21))
    assert abs(mu(s_matrix)[0] - wrong_sign) > 1e-3


def test_matched_pad_and_unstable_device():
    pad = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    assert mu(pad)[0] == pytest.approx(4.0)
    reflecting = np.array([[1.2, 0.1], [2.0, 0.3]], dtype=complex)
    assert mu(reflecting)[0] < 0


def test_worst_picks_the_lowest_in_either_order():
    frequency = np.array([10e6, 1e9, 10e9])
    stable = np.array([[0.0, 0.1], [1.0, 0.0]], dtype=complex)
    marginal = np.array([[0.5, 0.1], [2.0, 0.3]], dtype=complex)
    rising = np.stack([marginal, stable, stable])
    falling = rising[::-1]
    assert worst_mu(frequency, rising, (10e6, 10e9)) == pytest.approx((MU, 10e6))
    assert worst_mu(frequency, falling, (10e6, 10e9)) == pytest.approx((MU, 10e9))


def test_worst_mu_prime_differs_from_worst_mu():
    frequency = np.array([10e6, 10e9])
    forward = np.stack([KNOWN, swapped(KNOWN)])
    backward = forward[::-1]
    assert worst_mu(frequency, forward, (10e6, 10e9)) == pytest.approx((MU_PRIME, 10e9))
    assert worst_mu_prime(frequency, forward, (10e6, 10e9)) == pytest.approx((MU_PRIME, 10e6))
    assert worst_mu(frequency, backward, (10e6, 10e9)) == pytest.approx((MU_PRIME, 10e6))
    assert worst_mu_prime(frequency, backward, (10e6, 10e9)) == pytest.approx((MU_PRIME, 10e9))
    assert worst_mu_prime(frequency, np.stack([KNOWN, KNOWN]), (10e6, 10e9))[0] == pytest.approx(MU_PRIME)
    assert worst_mu(frequency, np.stack([KNOWN, KNOWN]), (10e6, 10e9))[0] == pytest.approx(MU)


def test_band_not_covered_and_bad_shapes_fail():
    frequency = np.array([1e9, 10e9])
    with pytest.raises(MeasurementError):
        worst_mu(frequency, np.stack([KNOWN, KNOWN]), (10e6, 10e9))
    with pytest.raises(MeasurementError):
        worst_mu_prime(frequency, np.stack([KNOWN, KNOWN]), (10e6, 10e9))
    with pytest.raises(MeasurementError):
        worst_mu_prime(np.array([10e6, 1e9, 10e9]), np.stack([KNOWN, KNOWN]), (10e6, 10e9))
    with pytest.raises(MeasurementError):
        mu(np.zeros((3, 3)))
    with pytest.raises(MeasurementError):
        mu(np.array([[np.nan, 0], [0, 0]]))
