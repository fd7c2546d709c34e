# ----------------------------------------------------------------------------
# test_model.py    model equations on circuits with known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from allband import MeasurementError
from allband.model.blocks import BlockModel
from allband.model.distortion import Distortion, cable_products, iip3_dbm
from allband.model.netlist import read_cells, read_elements
from allband.model.network import BOLTZMANN, T0, Network, noise_factor
from allband.model.spice import read_raw

GRID = np.arange(1, 201) * 1e6


def two_terminal(name, first, second, ohms, noisy=True):
    """A resistor as a block: its admittance, and its thermal noise from first to second."""
    count = GRID.size
    conductance = 1 / ohms
    admittance = np.zeros((count, 2, 2), complex)
    admittance[:, 0, 0] = admittance[:, 1, 1] = conductance
    admittance[:, 0, 1] = admittance[:, 1, 0] = -conductance
    norton = np.zeros((count, 2, 1), complex)
    norton[:, 0, 0], norton[:, 1, 0] = 1, -1
    noise = np.full((count, 1), 4 * BOLTZMANN * T0 * conductance if noisy else 0.0)
    return BlockModel(name, [first, second], [name], admittance, norton, noise, {}, {}, {}, {}, {})


def attenuator_factor(loss_db, source_ohms=75.0):
    """F of a matched resistive pi attenuator between a noiseless source and load."""
    ratio = 10 ** (loss_db / 20)
    shunt = source_ohms * (ratio + 1) / (ratio - 1)
    series = source_ohms * (ratio ** 2 - 1) / (2 * ratio)
    blocks = [two_terminal("source", "in", "0", source_ohms, noisy=False),
              two_terminal("shunt_in", "in", "0", shunt),
              two_terminal("series", "in", "out", series),
              two_terminal("shunt_out", "out", "0", shunt),
              two_terminal("load", "out", "0", source_ohms, noisy=False)]
    network = Network(GRID, blocks)
    signal = np.zeros((GRID.size, len(network.nodes)), complex)
    signal[:, network.index["in"]] = 1 / source_ohms
    rows = np.arange(GRID.size)
    return noise_factor(network, signal, "out", blocks, rows)


def test_attenuator_reads_its_loss():
    factor = attenuator_factor(6.0)
    assert 10 * math.log10(factor.mean()) == pytest.approx(6.0, abs=0.01)


def test_attenuator_of_other_loss_differs():
    assert 10 * math.log10(attenuator_factor(3.0).mean()) == pytest.approx(3.0, abs=0.01)


# ----------------------------------------------------------------------------
# Volterra products
# ----------------------------------------------------------------------------

def flat(value):
    return np.full(GRID.size, value, complex)


def single_stage(k1, k2, k3, load_ohms):
    """One transconductor driven by the EMF itself, into a load."""
    return Distortion(GRID, 1e6, {"m": flat(1)}, {"m": {"m": flat(0)}}, {"m": flat(-load_ohms)},
                      flat(-load_ohms * k1), {"m": k2}, {"m": k3})


def expected_iip3_dbm(linear, cubic, source_ohms=75.0):
    emf_squared = 4 / 3 * abs(linear / cubic)
    return 10 * math.log10(emf_squared / (8 * source_ohms) / 1e-3)


@pytest.mark.parametrize("k3", [0.02, -0.02, 0.005])
def test_single_stage_intercept(k3):
    distortion = single_stage(0.05, 0.0, k3, 100.0)
    assert iip3_dbm(distortion, 50e6, 1e6, 75.0) == pytest.approx(expected_iip3_dbm(0.05, k3), abs=0.01)


def test_square_law_alone_has_no_third_order():
    distortion = single_stage(0.05, 0.01, 0.0, 100.0)
    with pytest.raises(MeasurementError):
        iip3_dbm(distortion, 50e6, 1e6, 75.0)


def test_cascade_of_square_laws():
    """Stage a (k1a, k2a) into r1 drives stage b (k1b, k2b) into r2: a cubic term from k2 twice."""
    k1a, k2a, k1b, k2b, r1, r2 = 0.04, 0.03, 0.02, -0.05, 200.0, 75.0
    gate = {"a": flat(1), "b": flat(-r1 * k1a)}
    transfer = {"a": {"a": flat(0), "b": flat(0)}, "b": {"a": flat(-r1), "b": flat(0)}}
    output = {"a": flat(r1 * k1b * r2), "b": flat(-r2)}
    distortion = Distortion(GRID, 1e6, gate, transfer, output, flat(r1 * r2 * k1a * k1b),
                            {"a": k2a, "b": k2b}, {"a": 0.0, "b": 0.0})
    linear = r1 * r2 * k1a * k1b
    cubic = -2 * r1 ** 2 * r2 * k1a * k2a * k2b
    assert iip3_dbm(distortion, 50e6, 1e6, 75.0) == pytest.approx(expected_iip3_dbm(linear, cubic), abs=0.01)


def test_second_order_line():
    distortion = single_stage(0.05, 0.01, 0.0, 100.0)
    assert abs(distortion.second(20e6, -5e6)[0]) == pytest.approx(2 * 0.01 * 100.0)


def test_triple_beat_is_twice_a_two_tone_product():
    """Carriers at 57, 63 and 69 MHz: 57 + 69 - 63 lands on 63, 2 x 63 - 69 on 57 and 2 x 63 - 57 on 69."""
    k1, k3, emf = 0.05, 0.02, 0.1
    distortion = single_stage(k1, 0.0, k3, 100.0)
    _, third = cable_products(distortion, [57e6, 63e6, 69e6], 54e6, 6e6, emf)
    assert third[1] == pytest.approx(20 * math.log10(1.5 * k3 * emf ** 2 / k1), abs=0.01)
    assert third[0] == pytest.approx(20 * math.log10(0.75 * k3 * emf ** 2 / k1), abs=0.01)
    assert third[2] == pytest.approx(third[0], abs=0.01)


def test_product_outside_the_grid_fails():
    distortion = single_stage(0.05, 0.0, 0.02, 100.0)
    with pytest.raises(MeasurementError):
        iip3_dbm(distortion, 150e6, 1e6, 75.0)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_cells_are_read(tmp_path):
    cells = read_cells(".subckt cell A B\nX0 A g B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                       "Cw0 A B 1.5e-15\n.ends cell\n")
    element = cells["cell"].elements[0]
    assert cells["cell"].ports == ["a", "b"] and element.kind == "mos" and element.nodes == ["a", "g", "b", "b"]
    assert cells["cell"].elements[1].value == pytest.approx(1.5e-15)


@pytest.mark.parametrize("text", [".subckt cell A\nX0 A B sky130_fd_pr__nfet_01v8\n",
                                  ".subckt cell A\nCw0 A B one\n.ends\n",
                                  ".subckt cell A\nQ1 A B C npn\n.ends\n"])
def test_garbled_cells_fail(text):
    with pytest.raises(MeasurementError):
        read_cells(text)


def test_top_level_elements_skip_subcircuits():
    elements = read_elements("vsig sig 0 dc 0\n.subckt inner A\nr1 A 0 1k\n.ends\nrsrc sig rfin 75\n")
    assert [element.name for element in elements] == ["vsig", "rsrc"]


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: t\nDate: d\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nValues:\n"
                    " 0\t1e6,0\n\t0.5,-0.25\n 1\t2e6,0\n\t1,2\n")
    plot = read_raw(path)[0][1]
    assert plot["v(out)"][1] == pytest.approx(1 + 2j) and plot["frequency"][0].real == pytest.approx(1e6)


def test_missing_or_short_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nValues:\n 0\t1e6,0\n\t0.5,-0.25\n")
    with pytest.raises(MeasurementError):
        read_raw(path)
