# ----------------------------------------------------------------------------
# spice.py    ngspice runs and ASCII raw files
# ----------------------------------------------------------------------------
import pathlib
import subprocess

import numpy as np

from .. import MeasurementError

# The kit's models need HSPICE compatibility; one thread a run, as in sign-off.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

RUN_SECONDS = 900


def run(folder, name, deck):
    """Write deck as NAME.sp in folder, run ngspice in batch mode, return the log text."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {RUN_SECONDS} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # Warnings on the way to an operating point are normal; an error line is not.
    failed = result.returncode != 0 or any(line.lower().lstrip().startswith("error") for line in log.splitlines())
    if failed:
        raise MeasurementError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def read_raw(path):
    """Plots of an ngspice raw file, ASCII or binary, in order: [(plot name, {vector: array})]."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, position = [], 0
    while True:
        start = data.find(b"Title:", position)
        if start < 0:
            break
        header, names, position = _raw_header(path, data, start)
        count, points = len(names), int(header["No. Points"])
        complex_values = "complex" in header.get("Flags", "")
        if header["section"] == "Binary":
            width = 16 if complex_values else 8
            size = points * count * width
            if position + size > len(data):
                raise MeasurementError(f"{path}: binary values cut short")
            values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
            position += size
            if complex_values:
                values = values[0::2] + 1j * values[1::2]
            table = values.reshape(points, count)
        else:
            end = data.find(b"Title:", position)
            end = len(data) if end < 0 else end
            tokens = data[position:end].split()
            position = end
            if len(tokens) != points * (count + 1):
                raise MeasurementError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
            fields = np.array(tokens).reshape(points, count + 1)[:, 1:]
            try:
                if complex_values:
                    pairs = np.array(b" ".join(fields.ravel()).replace(b",", b" ").split(), dtype=float)
                    table = (pairs[0::2] + 1j * pairs[1::2]).reshape(points, count)
                else:
                    table = fields.astype(float)
            except ValueError:
                raise MeasurementError(f"{path}: unparsed value in plot {header.get('Plotname', '')}") from None
        if not np.all(np.isfinite(table)):
            raise MeasurementError(f"{path}: value that is not finite")
        plots.append((header.get("Plotname", ""), {name: table[:, column] for column, name in enumerate(names)}))
    if not plots:
        raise MeasurementError(f"{path}: no plot")
    return plots


def _raw_header(path, data, start):
    """Header fields and vector names of the plot at start, and where its values begin."""
    header, names, position = {}, [], start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: raw header cut short")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: raw header without its sizes") from None
    for _ in range(count):
        end = data.find(b"\n", position)
        fields = data[position:end].decode("ascii", "replace").split()
        position = end + 1
        if len(fields) < 3:
            raise MeasurementError(f"{path}: unparsed variable line {fields}")
        names.append(fields[1].lower())
    end = data.find(b"\n", position)
    section = data[position:end].decode("ascii", "replace").strip()
    if section not in ("Binary:", "Values:"):
        raise MeasurementError(f"{path}: no Values or Binary section")
    header["section"] = section[:-1]
    return header, names, end + 1
