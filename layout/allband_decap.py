#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# allband_decap.py    damped supply decoupling bank layout
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/allband_decap.py

Writes build/gds/allband_decap.gds. Sizes and the branch count come from
circuit/allband_decap.spice.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "allband_decap.spice"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
RES_TO_ROW   = 1.50    # resistor column to the capacitor rows
RES_TO_TAP   = 0.20    # resistor poly to the shared tap's centre line
SPINE        = 4.00    # width of the VSS spine on metal2
SPINE_GAP    = 0.60    # capacitor row end to the VSS spine


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def draw(library, netlist=NETLIST, name="allband_decap"):
    """Adds the decoupling cell to ``library`` and returns its Block.

    Branches are stacked in rows that alternate in mirror, so neighbours
    share a tap or a drain bar.
    """
    devices = dev.parse(netlist)
    resistors = sorted(key for key in devices if key.startswith("xrdamp"))
    capacitors = sorted(key for key in devices if key.startswith("xmdcap"))
    assert len(resistors) == len(capacitors) > 0
    res = devices[resistors[0]]
    cap = devices[capacitors[0]]
    cell = library.new_cell(name)

    # row geometry in a branch's own frame
    sketch, local, _ = dev.mos_sketch("n", cap["w"], cap["l"], int(cap["nf"]), 0, ("top",), True, True)
    tap = next(box for layer, box in sketch.shapes if layer == "tap")
    drain, gate, body = local["drain"][1], local["gate"][1], local["body"][1]
    tap_line = (tap[1] + tap[3]) / 2
    head = dev.RES_SLOT_LENGTH + dev.RES_SLOT_BORDER
    res_y = dev.snap(tap_line + RES_TO_TAP + head)
    res_x = 0.0
    row_x = dev.snap(res["w"] + dev.RES_RPM_ENC + RES_TO_ROW)
    row_end = row_x + gate[2]
    spine = (dev.snap(row_end + SPINE_GAP), dev.snap(row_end + SPINE_GAP + SPINE))

    origin = 0.0
    lowest, highest = None, None
    vdd_heads = []
    for index in range(len(capacitors)):
        mirror = index % 2 == 1
        if index:
            origin += (drain[1] + drain[3]) if mirror else -(tap[1] + tap[3])

        def place(box, y=origin, flip=mirror):
            if flip:
                return (box[0], y - box[3], box[2], y - box[1])
            return (box[0], y + box[1], box[2], y + box[3])

        dev.mos(cell, "n", cap["w"], cap["l"], int(cap["nf"]), origin=(row_x, origin), mirror=mirror,
                body_to_source=True)
        res_origin = (res_x, origin - res_y if mirror else origin + res_y)
        resistor = dev.res_high_po(cell, res["w"], res["l"], origin=res_origin, mirror=mirror)

        # resistor implants merged across the shared tap
        poly_low = res_y - head
        for layer, enclosure in (("rpm", dev.RES_RPM_ENC), ("psdm", dev.RES_PSDM_ENC), ("npc", dev.RES_NPC_ENC)):
            dev.rect(cell, layer, place((res_x - enclosure, tap_line, res_x + res["w"] + enclosure,
                                     poly_low - enclosure + 0.05)))

        # dcap head up to the gate bar
        plus = resistor.terminals["plus"][1]
        dev.rect(cell, "met1", place((plus[0], res_y + res["l"], plus[2], gate[3])))
        dev.rect(cell, "met1", place((plus[0], gate[1], row_x, gate[3])))

        # VSS: drain bar and source bar out to the spine
        dev.rect(cell, "met2", place((row_x + drain[2], drain[1], spine[1], drain[3])))
        dev.rect(cell, "met1", place((row_x + body[2], body[1], spine[1], body[3])))
        dev.via_stack(cell, place((spine[0], body[1], spine[1], body[3])), "met1", "met2")

        # VDD head onto the spine
        minus = resistor.terminals["minus"][1]
        dev.via_stack(cell, minus, "met1", "met2")
        vdd_heads.append(minus)

        extent = place((0, tap[1] - dev.IMPLANT_ENC, 0, drain[3]))
        lowest = extent[1] if lowest is None else min(lowest, extent[1])
        highest = extent[3] if highest is None else max(highest, extent[3])

    # spines
    vdd = dev.rect(cell, "met2", (vdd_heads[0][0], lowest, vdd_heads[0][2], highest))
    vss = dev.rect(cell, "met2", (spine[0], lowest, spine[1], highest))
    ports = {"VDD": ("met2", vdd), "VSS": ("met2", vss)}
    for port, (layer, box) in ports.items():
        dev.label(cell, port, layer, box)
    return dev.Block(cell, ports)


def main():
    dev.write_cell(draw, "allband_decap")


if __name__ == "__main__":
    main()
