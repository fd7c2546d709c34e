# ----------------------------------------------------------------------------
# touchstone.py    two-port Touchstone reading through scikit-rf
# ----------------------------------------------------------------------------
import pathlib
import warnings

import numpy as np

from . import MeasurementError


def read_two_port(path):
    """(frequency in Hz, S-matrices of shape (n, 2, 2), reference impedance) of a .s2p file."""
    import skrf

    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such Touchstone file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")
    if not np.all(np.isfinite(network.s)) or not np.all(np.diff(network.f) > 0):
        raise MeasurementError(f"{path}: non-finite values or frequencies not increasing")
    impedance = np.unique(network.z0)
    if impedance.size != 1:
        raise MeasurementError(f"{path}: more than one reference impedance")
    return network.f, network.s, float(impedance[0].real)
