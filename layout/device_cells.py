#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# device_cells.py    writes one test cell per drawn device
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/device_cells.py [CELL ...]

Writes build/gds/CELL.gds for the cells of tests/cases/layout/devices.toml.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def ports(cell, drawn, names):
    for terminal, port in names.items():
        layer, box = drawn.terminals[terminal]
        dev.label(cell, port, layer, box)


def substrate_tap(cell, x, y, length, port="VSS"):
    """Substrate tap bar whose metal1 carries the ground label."""
    sketch = dev.Sketch()
    metal = dev.tap_bar(sketch, (0, 0, length, dev.TAP), "p")
    sketch.place(cell, (x, y))
    dev.label(cell, port, "met1", (metal[0] + x, metal[1] + y, metal[2] + x, metal[3] + y))


def tie_drain_to_source(cell, drawn):
    """Drain bar (metal2) down the left side to the source bar (metal1)."""
    drain, source = drawn.terminals["drain"][1], drawn.terminals["source"][1]
    x0 = drawn.extent[0] - 1.0
    dev.rect(cell, "met2", (x0, drain[1], drain[0] + 0.5, drain[3]))
    dev.rect(cell, "met2", (x0, source[1], x0 + 0.5, drain[3]))
    dev.rect(cell, "met1", (x0, source[1], source[0] + 0.5, source[3]))
    dev.via_stack(cell, (x0, source[1], x0 + 0.5, source[3]), "met1", "met2")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def nfet_w8_l018(cell):
    drawn = dev.mos(cell, "n", 8, 0.18, 2)
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "S", "body": "B"})


def nfet_w160_l015(cell):
    drawn = dev.mos(cell, "n", 160, 0.15, 40, body_to_source=True)
    ports(cell, drawn, {"drain": "X", "gate": "G", "source": "VSS"})


def nfet_w2_l015(cell):
    drawn = dev.mos(cell, "n", 2, 0.15, 1)
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "S", "body": "B"})


def nfet_dummies(cell):
    drawn = dev.mos(cell, "n", 16, 0.15, 4, dummies=2, body_to_source=True)
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "VSS"})


def pfet_w120_l015(cell):
    drawn = dev.mos(cell, "p", 120, 0.15, 30, body_to_source=True)
    ports(cell, drawn, {"drain": "X", "gate": "G", "source": "VDD"})


def pfet_w30_l05(cell):
    drawn = dev.mos(cell, "p", 30, 0.5, 6, gate_ends=("top", "bottom"))
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "S", "body": "B"})


def nfet_both_ends(cell):
    drawn = dev.mos(cell, "n", 16, 0.15, 4, dummies=2, gate_ends=("top", "bottom"), body_to_source=True)
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "VSS"})


def nfet_pocket_both_ends(cell):
    drawn = dev.pocket(cell, 8, 0.15, 2, body_to_source=True, gate_ends=("top", "bottom"))
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "S", "ring": "VDD"})
    x0, y0, x1, y1 = drawn.extent
    substrate_tap(cell, x0, y0 - 3.0, x1 - x0)


def nfet_pocket(cell):
    drawn = dev.pocket(cell, 8, 0.15, 1, body_to_source=True)
    ports(cell, drawn, {"drain": "D", "gate": "G", "source": "S", "ring": "VDD"})
    x0, y0, x1, y1 = drawn.extent
    substrate_tap(cell, x0, y0 - 3.0, x1 - x0)


def nfet_moscap(cell):
    drawn = dev.mos(cell, "n", 100, 6, 20, body_to_source=True)
    tie_drain_to_source(cell, drawn)
    ports(cell, drawn, {"gate": "G", "source": "VSS"})


def resistor(w, l):
    def draw(cell):
        drawn = dev.res_high_po(cell, w, l)
        ports(cell, drawn, {"plus": "P", "minus": "M"})
        x0, y0, x1, y1 = drawn.extent
        substrate_tap(cell, x1 + 1.5, y0, 2.0)
    return draw


def capacitor(w, l):
    def draw(cell):
        drawn = dev.cap_mim(cell, w, l)
        ports(cell, drawn, {"top": "TOP"})
        plate = drawn.terminals["bottom"][1]
        tab = (plate[0], plate[1] - 2.0, plate[0] + 2.0, plate[1])
        dev.rect(cell, "met3", tab)
        dev.label(cell, "BOT", "met3", tab)
    return draw


def diode(w, l):
    def draw(cell):
        drawn = dev.diode(cell, w, l)
        ports(cell, drawn, {"cathode": "K"})
        x0, y0, x1, y1 = drawn.extent
        substrate_tap(cell, x1 + 1.5, y0, 2.0)
    return draw


CELLS = {
    "nfet_w8_l018":    nfet_w8_l018,
    "nfet_w160_l015":  nfet_w160_l015,
    "nfet_w2_l015":    nfet_w2_l015,
    "nfet_dummies":    nfet_dummies,
    "pfet_w120_l015":  pfet_w120_l015,
    "pfet_w30_l05":    pfet_w30_l05,
    "nfet_both_ends":  nfet_both_ends,
    "nfet_pocket":     nfet_pocket,
    "nfet_pocket_both_ends": nfet_pocket_both_ends,
    "nfet_moscap":     nfet_moscap,
    "res_w035_l50":    resistor(0.35, 50),
    "res_w573_l93":    resistor(5.73, 9.3),
    "res_w573_l081":   resistor(5.73, 0.81),
    "mim_w50":         capacitor(50, 50),
    "mim_w212":        capacitor(212, 212),
    "diode_w069":      diode(0.69, 0.69),
}


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        library = dev.new_library()
        cell = library.new_cell(name)
        CELLS[name](cell)
        dev.write(library, OUT / f"{name}.gds")
        print(f"{OUT / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
