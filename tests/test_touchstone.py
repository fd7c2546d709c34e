# ----------------------------------------------------------------------------
# test_touchstone.py    Touchstone reading
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from allband import MeasurementError
from allband.stability import mu
from allband.touchstone import read_two_port
from conftest import CASES


def test_pad_reads_and_gives_its_mu():
    frequency, s_matrix, impedance = read_two_port(CASES / "attenuator_6db.s2p")
    assert impedance == 75.0
    assert frequency[0] == 1e7 and frequency[-1] == 1e10
    assert np.allclose(abs(s_matrix[:, 1, 0]), 10 ** (-6 / 20), rtol=1e-5)
    assert np.allclose(mu(s_matrix), 1 / 10 ** (-12 / 20), rtol=1e-5)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="garbled.s2p"):
        read_two_port(CASES / "garbled.s2p")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such Touchstone file"):
        read_two_port(tmp_path / "absent.s2p")


def test_one_port_file_fails(tmp_path):
    path = tmp_path / "load.s1p"
    path.write_text("# Hz S RI R 75\n1e7 0.1 0\n1e8 0.1 0\n")
    with pytest.raises(MeasurementError, match="1 ports"):
        read_two_port(path)
