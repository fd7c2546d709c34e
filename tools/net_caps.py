#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_caps.py    extracted capacitance of the RF nets
# ----------------------------------------------------------------------------
"""Usage: python3 tools/net_caps.py, from the project root (make net-caps).

Splits each RF net's extracted capacitance into the MIM overlap, the plates
of the top-level capacitors C_IN and C_OUT, what the net carries inside the
blocks, and the top-level wiring, and holds all of its metal, inside the
blocks and between them, to the wiring budget.
"""
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband import MeasurementError
from allband.records import ROOT, commit, header, list_table, number, paragraph, run, section, write

EXTRACTED = ROOT / "build" / "extracted"
DOC = ROOT / "doc" / "net_caps.rst"

CORE = ("signoff/allband_core.toml", "allband_core")
# The one-device MIM cells of layout/device_cells.py: cell, w = l (um)
MIM_CELLS = [("mim_w50", 50.0), ("mim_w212", 212.0)]
MIM_CONFIG = "tests/cases/layout/devices.toml"
# Blocks extracted alone, and the RF nets that are their ports
BLOCKS = {"allband_inv": "tests/cases/layout/blocks_a.toml",
          "allband_cg": "tests/cases/layout/blocks_b.toml",
          "allband_comb": "tests/cases/layout/blocks_b.toml"}

# net: (wiring budget in fF, the schematic's wire-load estimate in fF)
# OUT's estimate holds C_OUT's bottom plate, 592 fF at tt, beside 20 fF of wiring.
NETS = {"A": (40, 30), "X": (60, 15), "C": (60, 20), "B": (40, 15), "P": (40, 10), "OUT": (60, 612)}
# Top-level MIM capacitors: schematic instance in circuit/allband_core.spice, the
# RF net and the plate that faces it.
TOP_MIMS = {"xcin": ("A", "top"), "xcout": ("OUT", "bottom")}


def femtofarads(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(r"([-+\d.eE]+)([fpna]?)", text)
    if not match:
        raise MeasurementError(f"{where}: cannot read the capacitance {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0) * 1e15


def extract(config, cell):
    command = ["signoff", "extract", config, cell]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed")
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing after {' '.join(command)}")
    return command, netlist


def read(netlist):
    """Capacitors as (net, net, fF), and the pairs of nets that MIM devices join."""
    capacitors, plates = [], set()
    for line in netlist.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1].lower(), words[2].lower(), femtofarads(words[3], netlist)))
        elif "cap_mim_m3_1" in line:
            plates.add(frozenset(word.lower() for word in words[1:3]))
    if not capacitors:
        raise MeasurementError(f"{netlist} holds no capacitor")
    return capacitors, plates


def on_net(capacitors, net):
    """(other net, fF) of every capacitor on net."""
    return [(other, value) for a, b, value in capacitors for mine, other in ((a, b), (b, a)) if mine == net.lower()]


def plate_coefficients(netlists):
    """Area (fF/um2) and edge (fF/um) terms of each MIM plate to the substrate.

    Fitted exactly from the two one-device cells, whose top plate is TOP and
    bottom plate BOT, with the substrate as the other terminal.
    """
    rows, values = [], {"top": [], "bottom": []}
    for (cell, side), netlist in netlists.items():
        capacitors, _ = read(netlist)
        rows.append([side * side, 4 * side])
        for plate, port in (("top", "top"), ("bottom", "bot")):
            found = [value for other, value in on_net(capacitors, port) if "substrate" in other]
            if len(found) != 1:
                raise MeasurementError(f"{netlist}: expected one capacitor from {port.upper()} to the substrate")
            values[plate].append(found[0])
    matrix = np.array(rows, dtype=float)
    return {plate: np.linalg.solve(matrix, np.array(found)) for plate, found in values.items()}


def schematic_size(instance):
    text = (ROOT / "circuit" / "allband_core.spice").read_text()
    match = re.search(rf"^{instance}\s.*cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M)
    if not match:
        raise MeasurementError(f"circuit/allband_core.spice: no MIM instance {instance}")
    return float(match[1]), float(match[2])


def main():
    revision = commit()
    commands = []
    command, core = extract(*CORE)
    commands.append(command)
    capacitors, plates = read(core)

    mim_netlists = {}
    for cell, side in MIM_CELLS:
        command, netlist = extract(MIM_CONFIG, cell)
        commands.append(command)
        mim_netlists[(cell, side)] = netlist
    coefficients = plate_coefficients(mim_netlists)
    top_plates = {net: 0.0 for net in NETS}
    for instance, (net, plate) in TOP_MIMS.items():
        w, l = schematic_size(instance)
        area, edge = coefficients[plate]
        top_plates[net] += area * w * l + edge * 2 * (w + l)

    inside = {net: 0.0 for net in NETS}
    for cell, config in BLOCKS.items():
        command, netlist = extract(config, cell)
        commands.append(command)
        block_capacitors, block_plates = read(netlist)
        for net in NETS:
            inside[net] += sum(value for other, value in on_net(block_capacitors, net)
                               if frozenset((net.lower(), other)) not in block_plates)

    rows, over = [], []
    for net, (budget, estimate) in NETS.items():
        found = on_net(capacitors, net)
        if not found:
            raise MeasurementError(f"{core}: no capacitor on {net}")
        overlap = sum(value for other, value in found if frozenset((net.lower(), other)) in plates)
        other = sum(value for other, value in found if frozenset((net.lower(), other)) not in plates)
        metal = other - top_plates[net]
        wiring = metal - inside[net]
        if metal > budget:
            over.append(net)
        largest = sorted(((value, name) for name, value in found if frozenset((net.lower(), name)) not in plates),
                         reverse=True)[:3]
        rows.append([net, number(overlap, 0), number(other, 1), number(top_plates[net], 1), number(inside[net], 1),
                     number(wiring, 1), number(metal, 1), str(estimate), str(budget),
                     "**over**" if metal > budget else "within",
                     ", ".join(f"{name} {value:.1f}" for value, name in largest)])

    lines = header("net_caps.rst", "extracted capacitance of the RF nets", "allband RF net capacitance",
                   "tools/net_caps.py (make net-caps)")
    lines += section(1, "Run")
    lines += paragraph(
        f"The record was made by ``make net-caps`` on commit {revision}. It runs the following commands, "
        "which write Magic's capacitance-only extraction of each cell drawn by ``make gds`` to "
        "``build/extracted/``, and reads their capacitors. The devices' own capacitance is in their "
        "models and is not counted here.")
    lines += ["::", ""] + [f"   {' '.join(command)}" for command in commands] + [""]
    lines += section(2, "Method")
    lines += paragraph(
        "Each RF net's capacitance in the core is split into four parts. The MIM overlap is Magic's "
        "metal-4 capacitance between the two plates of a MIM capacitor on the net, which lies in "
        "parallel with the capacitor. Of the rest, the top-level plates are the substrate capacitance "
        "of C_IN's top plate on A and of C_OUT's bottom plate on OUT, from the schematic's sizes and "
        "the area and edge terms that the two one-device cells mim_w50 and mim_w212 give exactly "
        "(two cells, two terms). Inside the blocks is what the net carries in allband_inv, allband_cg "
        "and allband_comb, each extracted alone: the devices' strips, their leads and the block MIM "
        "capacitors' plates, less the MIM overlaps. The top-level wiring is the remainder. The "
        "wiring budget counts all metal on the net, inside the blocks as well as between them, so "
        "it holds the sum of those two parts.")
    lines += paragraph(
        "The split is an estimate: a block extracted alone sees no top-level metal above it, so "
        "part of what it gives to VSS lies, in the core, between the net and the straps over it. "
        "The schematic's wire-load estimate covers the top-level wiring and C_OUT's bottom plate; "
        "it holds nothing for the metal inside the blocks or for C_IN's top plate.")
    lines += paragraph(
        f"The fitted plate terms are {coefficients['top'][0] * 1e3:.2f} aF/um2 and "
        f"{coefficients['top'][1] * 1e3:.1f} aF/um for the top plate, and "
        f"{coefficients['bottom'][0] * 1e3:.2f} aF/um2 and {coefficients['bottom'][1] * 1e3:.1f} aF/um "
        "for the bottom plate.")
    lines += section(3, "Capacitance by net")
    lines += paragraph("The following table gives the parts of each RF net's capacitance (fF), against the "
                       "schematic's wire-load estimate and the wiring budget. All metal is the part inside "
                       "the blocks and the top-level wiring together, which the budget holds. The largest "
                       "terms of the core outside the MIM overlap are named.")
    lines += list_table(["Net", "MIM overlap", "Rest", "Top-level plates", "Inside the blocks",
                         "Top-level wiring", "All metal", "Estimate", "Budget", "Metal against budget",
                         "Largest terms"], rows)
    if over:
        lines += paragraph(f"All metal on {', '.join(over)} is over its budget. The rows of the "
                           "specification run on the extracted core, which carries this capacitance, so "
                           "every extracted figure counts the overrun.")
    else:
        lines += paragraph("All metal on every RF net is within its budget.")
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
