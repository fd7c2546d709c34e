# ----------------------------------------------------------------------------
# rfin_shunt.py    largest extra RFIN shunt capacitance within S11
# ----------------------------------------------------------------------------
"""Usage: python3 -m allband.rfin_shunt, from the project root, with SIGNOFF_DIR set.

Reads the rfin_shunt bench's table of worst in-band S11 against extra shunt
capacitance at RFIN and prints the largest capacitance that keeps S11 within
the limit in both modes, as c_shunt_max_ff.
"""
import math
import os
import pathlib
import sys

import numpy as np

from . import MeasurementError
from .spicedata import read_table

S11_LIMIT_DB = -9.0
COLUMNS = ["c_shunt_ff", "s11_hg_db", "s11_lg_db"]
RECORD = "rfin_shunt.dat"


def read_sweep(path):
    """(capacitance in fF, {mode: worst S11 in dB}) from the bench's table."""
    path = pathlib.Path(path)
    table = read_table(path)
    if list(table) != COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(table)}, expected {' '.join(COLUMNS)}")
    capacitance = table["c_shunt_ff"]
    if capacitance.size < 2:
        raise MeasurementError(f"{path}: fewer than two capacitance steps")
    if capacitance[0] != 0:
        raise MeasurementError(f"{path}: the sweep starts at {capacitance[0]:g} fF, not at 0")
    if np.any(np.diff(capacitance) <= 0):
        raise MeasurementError(f"{path}: capacitance steps not increasing")
    return capacitance, {"hg": table["s11_hg_db"], "lg": table["s11_lg_db"]}


def first_crossing(capacitance, s11_db, limit_db=S11_LIMIT_DB):
    """Capacitance where S11 first rises above the limit, linear between steps.

    Every step below the result meets the limit, so a sweep that dips back under
    it further on does not raise the figure.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    s11_db = np.asarray(s11_db, dtype=float)
    if s11_db[0] > limit_db:
        raise MeasurementError(f"S11 is {s11_db[0]:.3f} dB with no extra capacitance, above {limit_db:g} dB")
    above = np.nonzero(s11_db > limit_db)[0]
    if above.size == 0:
        raise MeasurementError(f"S11 stays within {limit_db:g} dB up to {capacitance[-1]:g} fF; "
                               "the sweep must reach the crossing")
    index = int(above[0])
    low, high = s11_db[index - 1], s11_db[index]
    fraction = (limit_db - low) / (high - low)
    return float(capacitance[index - 1] + fraction * (capacitance[index] - capacitance[index - 1]))


def shunt_limits(path):
    """{"hg": fF, "lg": fF, "both": fF} from the bench's table."""
    capacitance, s11 = read_sweep(path)
    limits = {}
    for mode, values in s11.items():
        try:
            limits[mode] = first_crossing(capacitance, values)
        except MeasurementError as error:
            raise MeasurementError(f"{path}, {mode.upper()} mode: {error}") from None
    limits["both"] = min(limits["hg"], limits["lg"])
    return limits


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        limits = shunt_limits(pathlib.Path(folder) / RECORD)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in (("c_shunt_max_hg_ff", limits["hg"]), ("c_shunt_max_lg_ff", limits["lg"]),
                        ("c_shunt_max_ff", limits["both"])):
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
