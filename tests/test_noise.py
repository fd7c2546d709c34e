# ----------------------------------------------------------------------------
# test_noise.py    noise figure from ngspice spectra
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess

import numpy as np
import pytest

from allband import MeasurementError
from allband.noise import BOLTZMANN, average_noise_figure_db, noise_factor
from allband.spicedata import read_table
from conftest import CASES

BAND = (50e6, 1.2e9)


def pad_noise_figure(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / f"{name}.sp"
    shutil.copy(CASES / f"{name}.sp", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-1000:] + result.stderr[-1000:]
    table = read_table(tmp_path / f"{name}.dat", ["frequency", "inoise"])
    return average_noise_figure_db(table["frequency"], table["inoise"], 75.0, BAND)


def test_attenuator_reads_its_loss(tmp_path):
    assert abs(pad_noise_figure(tmp_path, "attenuator_6db") - 6.0) < 0.1


def test_hot_attenuator_is_referred_to_290_kelvin(tmp_path):
    loss = 10 ** (6.0 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * 358.15 / 290)
    assert expected == pytest.approx(6.70, abs=0.01)
    assert abs(pad_noise_figure(tmp_path, "attenuator_6db_85c") - expected) < 0.1


def test_source_noise_alone_doubles_the_factor():
    frequency = np.linspace(*BAND, 24)
    density = np.full(frequency.size, math.sqrt(4 * BOLTZMANN * 290 * 75))
    assert average_noise_figure_db(frequency, density, 75.0, BAND) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_average_is_linear_in_factor():
    frequency = np.linspace(*BAND, 3)
    reference = 4 * BOLTZMANN * 290 * 75
    density = np.sqrt(reference * np.array([1.0, 3.0, 8.0]))
    expected = 10 * math.log10(np.mean([2.0, 4.0, 9.0]))
    assert average_noise_figure_db(frequency, density, 75.0, BAND) == pytest.approx(expected, abs=1e-9)
    assert average_noise_figure_db(frequency, density[::-1], 75.0, BAND) == pytest.approx(expected, abs=1e-9)


def test_reference_temperature_enters_once():
    density = np.array([math.sqrt(4 * BOLTZMANN * 290 * 75)])
    assert noise_factor(density, 75.0)[0] == pytest.approx(2.0)
    assert noise_factor(density, 75.0, reference_kelvin=580.0)[0] == pytest.approx(1.5)


@pytest.mark.parametrize("frequency", [np.geomspace(*BAND, 24), np.linspace(60e6, 1.2e9, 24), np.linspace(50e6, 1.0e9, 24)])
def test_grid_must_be_linear_and_span_the_band(frequency):
    with pytest.raises(MeasurementError):
        average_noise_figure_db(frequency, np.full(frequency.size, 1e-9), 75.0, BAND)


def test_negative_noise_fails():
    frequency = np.linspace(*BAND, 5)
    with pytest.raises(MeasurementError):
        average_noise_figure_db(frequency, np.array([1e-9, -1e-9, 1e-9, 1e-9, 1e-9]), 75.0, BAND)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.dat", ["frequency", "inoise"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency inoise_spectrum\n 5.0e7 1.0e-9\n 6.0e7 nan-ish\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, ["frequency", "inoise"])
    short = tmp_path / "short.dat"
    short.write_text(" frequency inoise_spectrum\n 5.0e7 1.0e-9\n 6.0e7\n")
    with pytest.raises(MeasurementError):
        read_table(short, ["frequency", "inoise"])
