# ----------------------------------------------------------------------------
# gate_resistance.py    noise with drawn gate resistances inserted
# ----------------------------------------------------------------------------
"""Usage: python3 -m allband.gate_resistance, from the project root, run by signoff at one corner.

The kit's transistor cards carry no gate resistance (rgatemod = 0) and Magic's extraction is
capacitance only, so the noise rows see none. This bench reads the extracted core
($SIGNOFF_NETLIST), puts each signal device's gate resistance, computed from its drawing, in
series with the gates of that device's fingers in a copy, and runs the noise bench's high-gain
analysis on both netlists. It prints both noise figures and each resistance that it inserted.
"""
import os
import pathlib
import re
import sys

import numpy as np

from . import MeasurementError
from .model.bench import amplifier_circuit
from .model.netlist import MOS_MODELS, read_cells
from .model.spice import read_raw, run
from .noise import average_noise_figure_db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE_OHMS = 75.0
BAND = (50e6, 1.2e9)
NOISE_LINE = "noise v(rfout,vss_pin) vsig lin 116 50e6 1.2e9"
BLOCK_FILES = ["allband_inv", "allband_cg", "allband_comb"]


# ----------------------------------------------------------------------------
# Devices and their fingers
# ----------------------------------------------------------------------------

def drawn_resistances():
    """{core instance path: ohms} of the signal devices, from the layout code."""
    sys.path.insert(0, str(ROOT / "layout"))
    try:
        from gate_resistance import gate_resistance
    except ImportError as error:
        raise MeasurementError(f"the layout code gives no gate resistances: {error}") from None
    table = gate_resistance()
    if not table:
        raise MeasurementError("the layout code gives an empty gate-resistance table")
    return {path.lower(): float(ohms) for path, ohms in table.items()}


def device_nets(path):
    """(model, gate, {drain, source}, fingers) of a core device such as xinv.xm3, with nets
    named as in the flat extracted core: ports by the core's net, the rest as xcg_s1g."""
    core = read_cells((ROOT / "circuit/allband_core.spice").read_text())["allband_core"]
    cells = {}
    for name in BLOCK_FILES:
        cells.update(read_cells((ROOT / f"circuit/{name}.spice").read_text()))
    instance_name, device_name = path.split(".")
    instance = next((element for element in core.elements if element.name == instance_name), None)
    if instance is None or instance.model not in cells:
        raise MeasurementError(f"{path}: no block {instance_name} in allband_core")
    cell = cells[instance.model]
    device = next((element for element in cell.elements if element.name == device_name), None)
    if device is None or device.model not in MOS_MODELS:
        raise MeasurementError(f"{path}: no transistor {device_name} in {cell.name}")
    mapping = dict(zip(cell.ports, instance.nodes))

    def net(name):
        return mapping.get(name, f"{instance_name}_{name}")
    drain, gate, source, _ = (net(node) for node in device.nodes)
    match = re.search(r"\bnf=(\d+)", device.parameters)
    fingers = int(match.group(1)) if match else 1
    return device.model, gate, {drain, source}, fingers


def insert(text, resistances):
    """The extracted core with each device's gate resistance in series with its fingers' gates."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt allband_core")), None)
    if start is None:
        raise MeasurementError("the netlist has no allband_core")
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    added = []
    for path, ohms in sorted(resistances.items()):
        model, gate, channel, fingers = device_nets(path)
        inner = f"{gate}_rg_{path.replace('.', '_')}"
        found = 0
        for index in range(start + 1, end):
            tokens = lines[index].split()
            if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5] != model:
                continue
            drain, node, source = (token.lower() for token in tokens[1:4])
            if node == gate.lower() and {drain, source} == {net.lower() for net in channel}:
                tokens[2] = inner
                lines[index] = " ".join(tokens)
                found += 1
        if found != fingers:
            raise MeasurementError(f"{path}: {found} extracted fingers on {gate}, {fingers} in the schematic")
        added.append(f"rg_{path.replace('.', '_')} {gate} {inner} {ohms:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# ----------------------------------------------------------------------------
# Noise runs
# ----------------------------------------------------------------------------

def noise_figure(folder, header, netlist, name):
    deck = "\n".join(["* allband high-gain noise", f".include {header}", f".include {netlist}",
                      amplifier_circuit(), "vsig sig 0 dc 0 ac 1", "rsrc sig rfin 75 noisy=0", ".control",
                      "set filetype=binary", NOISE_LINE, "setplot noise1",
                      f"write {name}.raw inoise_spectrum", ".endc", ".end"]) + "\n"
    run(folder, name, deck)
    plot = read_raw(folder / f"{name}.raw")[0][1]
    return average_noise_figure_db(np.real(plot["frequency"]), np.abs(plot["inoise_spectrum"]), SOURCE_OHMS, BAND)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        resistances = drawn_resistances()
        copy = folder / "gate_resistance.spice"
        copy.write_text(insert(netlist.read_text(), resistances))
        plain = noise_figure(folder, header, netlist, "noise_plain")
        with_gates = noise_figure(folder, header, copy, "noise_gates")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, ohms in sorted(resistances.items()):
        print(f"rg_{path.split('.')[1]}_ohm = {ohms:.4g}")
    print(f"nf_hg_db = {plain:.5g}")
    print(f"nf_hg_gates_db = {with_gates:.5g}")
    print(f"nf_gates_added_db = {with_gates - plain:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
