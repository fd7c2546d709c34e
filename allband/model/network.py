# ----------------------------------------------------------------------------
# network.py    node equations of the amplifier over frequency
# ----------------------------------------------------------------------------
"""The amplifier as one set of node equations, built from its blocks.

Kirchhoff's current law at every node n, with V the node voltages, each block b adding
its admittance at its ports and the Norton currents of its devices k:

    sum_b ( Y_b V_b + N_b i_b ) = J          so   V = Z (J - sum_k N_k i_k),   Z = Y^-1

The output is v(RFOUT) against the board ground, as in the noise testbench. The noise
factor at each frequency is

    F = 1 + sum_k S_k |H_k|^2 / (4 k T0 Rs |H_s|^2)

with H_s the output per volt of source EMF, H_k the output per ampere of device k and S_k
its current noise density.
"""
import numpy as np

from .. import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


class Network:
    def __init__(self, frequency, blocks):
        self.frequency = np.asarray(frequency, dtype=float)
        nodes = []
        for block in blocks:
            nodes += [node for node in block.ports if node not in nodes and node != "0"]
        self.nodes = nodes
        self.index = {node: position for position, node in enumerate(nodes)}
        self.blocks = {block.name: block for block in blocks}
        count = len(nodes)
        self.admittance = np.zeros((self.frequency.size, count, count), complex)
        for block in blocks:
            positions = [self.index.get(node) for node in block.ports]
            for row, first in enumerate(positions):
                if first is None:
                    continue
                for column, second in enumerate(positions):
                    if second is not None:
                        self.admittance[:, first, second] += block.admittance[:, row, column]
        self.impedance = np.linalg.inv(self.admittance)

    def _nodes(self, block, port_currents):
        current = np.zeros((port_currents.shape[0], len(self.nodes)), complex)
        for row, node in enumerate(block.ports):
            if node in self.index:
                current[:, self.index[node]] -= port_currents[:, row]
        return current

    def injection(self, block_name, source_index):
        """Node currents (F, N) injected by 1 A of a transconductor's source: -N_k."""
        block = self.blocks[block_name]
        return self._nodes(block, block.norton[source_index])

    def noise_injection(self, block, source_index):
        """Node currents (Fn, N) injected by 1 A of any device source, on the noise grid."""
        return self._nodes(block, block.noise_norton[:, :, source_index])

    def response(self, current):
        """Node voltages (F, N) for node currents (F, N)."""
        return np.einsum("fij,fj->fi", self.impedance, current)

    def voltage(self, current, node):
        return self.response(current)[:, self.index[node]]

    def port_voltages(self, voltages, block_name):
        """(F, P) voltages at a block's ports; the bench ground is 0 V."""
        block = self.blocks[block_name]
        columns = [voltages[:, self.index[node]] if node in self.index else np.zeros(self.frequency.size)
                   for node in block.ports]
        return np.stack(columns, axis=1)


def noise_factor(network, signal, output, noise_blocks, noise_rows, reference=None):
    """F at the noise grid rows of the network's frequencies, output read against reference
    (a node) or against ground.

    signal: node currents (F, N) per volt of source EMF. noise_blocks: the BlockModels whose
    sources are noisy, each with its noise density on the noise grid.
    """
    impedance = network.impedance[noise_rows][:, network.index[output], :]
    if reference is not None:
        impedance = impedance - network.impedance[noise_rows][:, network.index[reference], :]
    gain = np.einsum("fj,fj->f", impedance, signal[noise_rows])
    if np.any(np.abs(gain) == 0):
        raise MeasurementError("no signal at the output")
    added = np.zeros(noise_rows.size)
    for block in noise_blocks:
        if block.noise.shape != (noise_rows.size, len(block.sources)):
            raise MeasurementError(f"{block.name}: noise densities not on the noise grid")
        for source in range(len(block.sources)):
            transfer = np.einsum("fj,fj->f", impedance, network.noise_injection(block, source))
            added += block.noise[:, source] * np.abs(transfer) ** 2
    source_ohms = signal_source_ohms(network, signal)
    return 1 + added / (4 * BOLTZMANN * T0 * source_ohms * np.abs(gain) ** 2)


def signal_source_ohms(network, signal):
    """Rs from the Norton current of 1 V of EMF: the current is 1 / Rs into one node."""
    magnitude = np.abs(signal[0])
    values = magnitude[magnitude > 1e-9 * magnitude.max()]
    if values.size != 1:
        raise MeasurementError("the signal enters the network at more than one node")
    return 1.0 / values[0]
