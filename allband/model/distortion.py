# ----------------------------------------------------------------------------
# distortion.py    Volterra products of the amplifier's transconductors
# ----------------------------------------------------------------------------
"""Weak distortion of the amplifier from each transconductor's Taylor terms.

Device n carries, beside its small-signal current (already in the node equations), the
current K2 v^2 + K3 v^3 of its own gate-source voltage v, across its channel. A real
signal is written as lines c e^{jwt} at positive and negative frequencies (c = X / 2 for
a tone of amplitude X). With v_n(a) the first-order gate voltage per unit line a,
P_nm(f) the gate voltage of n per ampere of device m at f and R_m(f) the output per
ampere of device m, the second-order gate voltage of lines a and b is 2 c_a c_b w_n(a, b),

    w_n(a, b) = sum_m P_nm(f_a + f_b) K2_m v_m(a) v_m(b),

and three different lines a, b, c give the output line c_a c_b c_c sum_n R_n(f_a+f_b+f_c) i_n,

    i_n = 6 K3_n v_n(a) v_n(b) v_n(c) + 4 K2_n [v_n(a) w_n(b, c) + v_n(b) w_n(a, c) + v_n(c) w_n(a, b)].

Two equal lines halve i_n. The drain-voltage terms of the devices are left out.
"""
import math

import numpy as np

from .. import MeasurementError


class Distortion:
    """First-order gate voltages and transfers of the nonlinear devices on a frequency grid.

    grid_hz must be the integer multiples of step_hz from step_hz upwards, so that every
    sum and difference of grid frequencies is found by index. gate[n] is (G,) per volt of
    EMF, transfer[n][m] is P_nm (G,), output[m] is R_m (G,), signal is the output per volt
    of EMF (G,), k2 and k3 are per device.
    """

    def __init__(self, grid_hz, step_hz, gate, transfer, output, signal, k2, k3):
        self.grid = np.asarray(grid_hz, dtype=float)
        self.step = float(step_hz)
        if not np.allclose(self.grid, self.step * np.arange(1, self.grid.size + 1)):
            raise MeasurementError("the distortion grid must be 1, 2, 3, ... steps")
        self.devices = list(gate)
        self.gate = np.array([gate[name] for name in self.devices])
        self.transfer = np.array([[transfer[name][other] for other in self.devices] for name in self.devices])
        self.output = np.array([output[name] for name in self.devices])
        self.signal = np.asarray(signal)
        self.k2 = np.array([k2[name] for name in self.devices])
        self.k3 = np.array([k3[name] for name in self.devices])

    def _index(self, frequency):
        index = np.rint(np.asarray(frequency) / self.step).astype(int) - 1
        if np.any(index < 0) or np.any(index >= self.grid.size):
            raise MeasurementError("a product falls outside the model's grid")
        return index

    def _gate(self, frequency):
        """(devices, ...) first-order gate voltage at signed frequencies."""
        frequency = np.asarray(frequency, dtype=float)
        value = self.gate[:, self._index(np.abs(frequency))]
        return np.where(frequency < 0, np.conj(value), value)

    def _pair(self, first, second):
        """w_n for lines at signed frequencies first and second (1-D arrays of one length)."""
        total = first + second
        if np.any(total == 0):
            raise MeasurementError("a second-order product at DC is not modelled")
        transfer = self.transfer[:, :, self._index(np.abs(total))]
        transfer = np.where(total < 0, np.conj(transfer), transfer)
        drive = self.k2[:, None] * self._gate(first) * self._gate(second)
        return np.einsum("nm...,m...->n...", transfer, drive)

    def _output(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        value = self.output[:, self._index(np.abs(frequency))]
        return np.where(frequency < 0, np.conj(value), value)

    def third(self, first, second, third):
        """Output line per unit c_a c_b c_c for three different lines at signed frequencies."""
        first, second, third = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (first, second, third))
        v_a, v_b, v_c = self._gate(first), self._gate(second), self._gate(third)
        current = 6 * self.k3[:, None] * v_a * v_b * v_c
        current = current + 4 * self.k2[:, None] * (v_a * self._pair(second, third) + v_b * self._pair(first, third)
                                                    + v_c * self._pair(first, second))
        return np.sum(self._output(first + second + third) * current, axis=0)

    def second(self, first, second):
        """Output line per unit c_a c_b for two different lines at signed frequencies."""
        first, second = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (first, second))
        current = 2 * self.k2[:, None] * self._gate(first) * self._gate(second)
        return np.sum(self._output(first + second) * current, axis=0)

    def signal_at(self, frequency):
        return self.signal[self._index(np.asarray(frequency, dtype=float))]


# ----------------------------------------------------------------------------
# Two-tone intercept
# ----------------------------------------------------------------------------

def iip3_dbm(distortion, frequency, spacing, source_ohms):
    """Input IP3 (dBm available from the source) of tones at frequency and frequency + spacing.

    Both products, 2 f1 - f2 and 2 f2 - f1, are found, and the larger one sets the figure.
    With the tones' EMF amplitude E, a product line is (E/2)^3 times half the three-line
    output (two equal lines), and its amplitude twice that.
    """
    lower, upper = frequency, frequency + spacing
    products = (distortion.third(lower, lower, -upper)[0] / 2, distortion.third(upper, upper, -lower)[0] / 2)
    worst = max(abs(value) for value in products)
    if worst == 0:
        raise MeasurementError("no third-order product")
    fundamental = abs(distortion.signal_at(lower))
    # |IM3| = E^3 / 4 * worst equals |fundamental| E at the intercept
    emf_squared = 4 * fundamental / worst
    return 10 * math.log10(emf_squared / (8 * source_ohms) / 1e-3)


# ----------------------------------------------------------------------------
# Loaded cable test
# ----------------------------------------------------------------------------

def cable_products(distortion, carriers_hz, channel_low_hz, channel_width_hz, emf_amplitude):
    """Composite second- and third-order products against the carrier, in dBc, for each channel.

    Every carrier is an unmodulated tone of EMF amplitude emf_amplitude with random phase,
    so the beats that fall in a channel add in power. Channel c spans channel_low_hz +
    c * channel_width_hz upwards by one width. Beats that meet a carrier with its own
    conjugate (cross-modulation) are left out.
    """
    carriers = np.asarray(carriers_hz, dtype=float)
    count = carriers.size
    line = emf_amplitude / 2
    second_power = np.zeros(count)
    third_power = np.zeros(count)

    def channel_of(frequency):
        return np.floor((np.abs(frequency) - channel_low_hz) / channel_width_hz).astype(int)

    def add(power, lines, order, share=1.0):
        """Power of the beats of these lines (a list of equal-length arrays) that land in a channel.

        share is 1/2 where two of the lines are one carrier, and 1/6 where all three are.
        """
        total = sum(lines)
        channel = channel_of(total)
        inside = (channel >= 0) & (channel < count)
        if not np.any(inside):
            return
        lines = [values[inside] for values in lines]
        if order == 2:
            amplitude = 2 * line ** 2 * distortion.second(*lines)
        else:
            amplitude = 2 * line ** 3 * distortion.third(*lines)
        np.add.at(power, channel[inside], np.abs(share * amplitude) ** 2)

    first, second = np.triu_indices(count, 1)
    for sign in (1, -1):
        add(second_power, [carriers[first], sign * carriers[second]], 2)
    add(second_power, [carriers, carriers], 2, 1 / 2)

    for third in range(count):
        # three carriers: f_i + f_j + f_k once (i < j < k), and f_i + f_j - f_k for every k
        for sign in (1, -1):
            keep = (first != third) & (second != third)
            if sign == 1:
                keep &= second < third
            a, b = carriers[first[keep]], carriers[second[keep]]
            if a.size:
                add(third_power, [a, b, np.full(a.shape, sign * carriers[third])], 3)
        others = np.delete(np.arange(count), third)
        doubled = np.full(others.size, carriers[third])
        for sign in (1, -1):
            add(third_power, [doubled, doubled, sign * carriers[others]], 3, 1 / 2)
        triple = np.array([carriers[third]])
        add(third_power, [triple, triple, triple], 3, 1 / 6)

    carrier_power = (np.abs(distortion.signal_at(carriers)) * emf_amplitude) ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(second_power / carrier_power), 10 * np.log10(third_power / carrier_power)
