#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# antenna_cells.py    known cases for the antenna check
# ----------------------------------------------------------------------------
"""Run from the project root: python3 tools/antenna_cells.py

Writes build/gds/antenna_wire.gds, a 1 um nfet whose gate carries 200 um of
metal1, and build/gds/antenna_diode.gds, the same with an antenna diode on
the gate. make antenna expects one violation in the first and none in the
second before it checks the core.
"""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import devices as dev  # noqa: E402

WIRE_LENGTH = 200.0
DIODE_SIZE  = 0.69
DIODE_AT    = (5.0, 3.0)


def draw(cell, with_diode):
    drawn = dev.mos(cell, "n", 1, 0.15, 1)
    gate = drawn.terminals["gate"][1]
    wire = (gate[2], gate[1], gate[2] + WIRE_LENGTH, gate[3])
    cell.add(gdstk.rectangle(wire[:2], wire[2:], *dev.LAYERS["met1"]))

    # diode above the wire, its cathode strapped down to it
    if with_diode:
        cathode = dev.diode(cell, DIODE_SIZE, DIODE_SIZE, DIODE_AT).terminals["cathode"][1]
        cell.add(gdstk.rectangle((cathode[0], wire[3]), (cathode[2], cathode[3]), *dev.LAYERS["met1"]))

    for terminal, port in (("drain", "D"), ("gate", "G"), ("source", "S"), ("body", "VSS")):
        layer, box = drawn.terminals[terminal]
        dev.label(cell, port, layer, box)


def main():
    dev.GDS.mkdir(parents=True, exist_ok=True)
    for name, with_diode in (("antenna_wire", False), ("antenna_diode", True)):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        draw(library.new_cell(name), with_diode)
        library.write_gds(dev.GDS / f"{name}.gds")
        print(dev.GDS / f"{name}.gds")


if __name__ == "__main__":
    main()
