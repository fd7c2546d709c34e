#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# allband_inv.py    current-reuse inverter block layout
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/allband_inv.py

Writes build/gds/allband_inv.gds. Sizes come from circuit/allband_inv.spice.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "allband_inv.spice"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Two dummies at each row end, because a lone dummy's poly contact pad is
# wider than its gate and comes within poly.2 of the next gate at l=0.15.
DUMMIES        = 2
BOTH_ENDS      = ("top", "bottom")
REPLICA_GAP    = 2.20    # diffusion gap left in M3's row for the VBN replica
CAP_GAP        = 4.00    # between the two coupling capacitors
CAP_SPACE      = 2.00    # between CL and the coupling capacitors
STRAP_LENGTH   = 1.00    # X straps between the drain bars
ROW_CLEARANCE  = 1.30    # coupling capacitor plates to M3's tap
STACK          = 0.60    # via stack on a gate bar end
RISER          = 3.00    # X riser on metal3
GATE_STRAP     = 1.50    # g3 and g4 straps on metal3
SIDE_GAP       = 3.00    # C_A4 to the xl strap on metal4
XL_WIDTH       = 4.00    # xl strap on metal4
RES_CLEARANCE  = 1.50    # resistors to M3's row and to each other
HEAD_CLEARANCE = 0.50    # capm edge to the gate heads of RBN and RB
RL_LIFT        = 1.50    # RL above the coupling capacitor plates
RBN_X          = 10.00   # RBN under C_A3


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def draw(library, netlist=NETLIST, name="allband_inv"):
    """Adds the inverter cell to ``library`` and returns its Block.

    Its one slot, replica, is the diffusion box left free in the middle of
    M3's row for the VBN replica.
    """
    devices = dev.parse(netlist)
    cell = library.new_cell(name)
    m3, m4 = devices["xm3"], devices["xm4"]
    ca3, ca4, cl = devices["xca3"], devices["xca4"], devices["xcl"]
    rbn, rb, rl = devices["xrbn"], devices["xrb"], devices["xrl"]

    # load capacitor at the bottom
    cl_cap = dev.cap_mim(cell, cl["w"], cl["l"], origin=(0, 0))
    cl_top = cl["l"]

    # coupling capacitors side by side above it
    cap_y = cl_top + CAP_SPACE
    ca3_cap = dev.cap_mim(cell, ca3["w"], ca3["l"], origin=(0, cap_y))
    ca4_x = ca3["w"] + CAP_GAP
    ca4_cap = dev.cap_mim(cell, ca4["w"], ca4["l"], origin=(ca4_x, cap_y))
    plate_top = max(ca3_cap.terminals["bottom"][1][3], ca4_cap.terminals["bottom"][1][3])
    gap_x = ca3["w"] + CAP_GAP / 2

    # amplifying pair, M3 split around the replica slot; the gate bars of
    # each half are tied at its outer end only, clear of the replica
    half_left = 2 * (int(m3["nf"]) // 4)
    half_right = int(m3["nf"]) - half_left
    finger = m3["w"] / m3["nf"]
    probe, _, _ = dev.mos_sketch("n", finger * half_left, m3["l"], half_left, DUMMIES, BOTH_ENDS, True, True,
                                 ties=("left",))
    row_y = dev.snap(plate_top + ROW_CLEARANCE - probe.extent()[1])
    left_x = dev.snap(gap_x - REPLICA_GAP / 2 - _diff_length(half_left, m3["l"], DUMMIES))
    right_x = dev.snap(gap_x + REPLICA_GAP / 2)
    m3_left = dev.mos(cell, "n", finger * half_left, m3["l"], half_left, origin=(left_x, row_y),
                      dummies=DUMMIES, gate_ends=BOTH_ENDS, body_to_source=True, ties=("left",))
    m3_right = dev.mos(cell, "n", finger * half_right, m3["l"], half_right, origin=(right_x, row_y),
                       dummies=DUMMIES, gate_ends=BOTH_ENDS, body_to_source=True, ties=("right",))

    # implants carried across the slot, so that the replica's own merge with them
    for layer in ("nsdm", "psdm"):
        box = next(box for name, box in probe.shapes if name == layer)
        dev.rect(cell, layer, (left_x + box[2], row_y + box[1], right_x + box[0], row_y + box[3]))

    drain_top = m3_left.terminals["drain"][1][3]
    _, m4_local, _ = dev.mos_sketch("p", m4["w"], m4["l"], int(m4["nf"]), DUMMIES, BOTH_ENDS, True, True)
    m4_y = dev.snap(drain_top + STRAP_LENGTH + m4_local["drain"][1][3])
    m4_x = dev.snap(gap_x - _diff_length(int(m4["nf"]), m4["l"], DUMMIES) / 2)
    m4_row = dev.mos(cell, "p", m4["w"], m4["l"], int(m4["nf"]), origin=(m4_x, m4_y), mirror=True,
                     dummies=DUMMIES, gate_ends=BOTH_ENDS, body_to_source=True)

    # X straps between the facing drain bars
    m4_drain = m4_row.terminals["drain"][1]
    for strip in m4_row.strips["drain"]:
        for half in (m3_left, m3_right):
            bar = half.terminals["drain"][1]
            if strip[0] >= bar[0] and strip[2] <= bar[2]:
                dev.rect(cell, "met2", (strip[0], bar[3], strip[2], m4_drain[1]))

    # X riser to the top edge, over M3's left half
    top = m4_row.extent[3]
    left_bar = m3_left.terminals["drain"][1]
    riser_x = dev.snap(left_bar[2] - 2.0 - RISER)
    pad = dev.rect(cell, "met2", (riser_x, left_bar[1], riser_x + RISER, m4_drain[3]))
    riser = dev.rect(cell, "met3", (riser_x, left_bar[3] + 0.2, riser_x + RISER, top))
    dev.cuts(cell, "via2", dev.grow((riser[0], riser[1], pad[2], pad[3]), -dev.VIA2_ENC), dev.VIA2, dev.VIA2_SPACE)

    # g3 across the replica slot on metal3, down to C_A3
    gate_left, gate_right = m3_left.terminals["gate"][1], m3_right.terminals["gate"][1]
    inner_left = (gate_left[2] - STACK, gate_left[1], gate_left[2], gate_left[3])
    inner_right = (gate_right[0], gate_right[1], gate_right[0] + STACK, gate_right[3])
    for box in (inner_left, inner_right):
        dev.via_stack(cell, box, "met1", "met3")
    g3_strap = dev.rect(cell, "met3", (inner_left[0], inner_left[1], inner_right[2], inner_left[3]))
    outer = (gate_left[0] - 1.2, gate_left[1], gate_left[0], gate_left[3])
    dev.rect(cell, "met1", (outer[0], outer[1], gate_left[0], outer[3]))
    outer = (outer[0], outer[1], outer[0] + STACK, outer[3])
    dev.via_stack(cell, outer, "met1", "met3")
    dev.rect(cell, "met3", (outer[2] - GATE_STRAP, plate_top - 1.0, outer[2], outer[3]))

    # g4 from M4's gate bar down to C_A4
    gate4 = m4_row.terminals["gate"][1]
    dev.rect(cell, "met1", (gate4[2], gate4[1], gate4[2] + 1.5, gate4[3]))
    stack4 = (gate4[2] + 0.7, gate4[1], gate4[2] + 0.7 + STACK, gate4[3])
    dev.via_stack(cell, stack4, "met1", "met3")
    g4_strap = dev.rect(cell, "met3", (stack4[0], plate_top - 1.0, stack4[0] + GATE_STRAP, stack4[3]))

    # VSS: source bars joined under the slot, then down to CL's bottom plate
    body_left, body_right = m3_left.terminals["body"][1], m3_right.terminals["body"][1]
    dev.rect(cell, "met1", (body_left[2], body_left[1], body_right[0], body_left[3]))
    vss_stack = (gap_x - 0.6, body_left[1], gap_x + 0.6, body_left[1] + dev.BAR)
    dev.via_stack(cell, vss_stack, "met1", "met3")
    dev.rect(cell, "met3", (vss_stack[0], cl_top, vss_stack[2], vss_stack[3]))

    # A: join the top plates and reach the left edge
    a3, a4 = ca3_cap.terminals["top"][1], ca4_cap.terminals["top"][1]
    band = (a3[1] + a3[3]) / 2
    dev.rect(cell, "met4", (a3[2] - 1.0, band - 10, a4[0] + 1.0, band + 10))
    left_edge = cl_cap.terminals["bottom"][1][0]
    a_port = dev.rect(cell, "met4", (left_edge, band - 10, a3[0] + 1.0, band + 10))

    # RB under C_A4, its X head just past M3's row
    res_top = dev.snap(cap_y + max(ca3["l"], ca4["l"]) + HEAD_CLEARANCE)
    row_end = m3_right.extent[2]
    rb_x = dev.snap(row_end + RES_CLEARANCE)
    rb_res = dev.res_high_po(cell, rb["w"], rb["l"], origin=(rb_x, res_top - rb["l"]))

    # RL across, beside the drain bar
    head = dev.RES_SLOT_LENGTH + dev.RES_SLOT_BORDER
    rl_x = dev.snap(rb_x + rb["w"] + RES_CLEARANCE + rl["l"] + head + dev.RES_RPM_ENC)
    rl_y = dev.snap(plate_top + ROW_CLEARANCE + RL_LIFT)
    rl_res = dev.res_high_po(cell, rl["w"], rl["l"], origin=(rl_x, rl_y), rotation=90)

    # X along to both resistors on metal2
    x_bar = m3_right.terminals["drain"][1]
    plus = rl_res.terminals["plus"][1]
    x_run = dev.rect(cell, "met2", (x_bar[2] - 0.5, x_bar[1], plus[2], x_bar[3] + 0.84))
    dev.via_stack(cell, plus, "met1", "met2")
    dev.rect(cell, "met2", (plus[0], plus[1], plus[2], x_run[3]))
    plus = rb_res.terminals["plus"][1]
    stack = (plus[0] - 0.1, plus[1], plus[2] + 0.1, plus[3])
    dev.via_stack(cell, stack, "met1", "met2")
    dev.rect(cell, "met2", (stack[0], stack[1], stack[2], x_run[3]))

    # RB's far head into C_A4's plate below its capm, where via2 may sit
    minus = rb_res.terminals["minus"][1]
    plate4 = ca4_cap.terminals["bottom"][1]
    stack = (minus[0] - 0.2, cl_top + dev.CAPM_MET3_SPACE + 0.06, minus[2] + 0.2,
             cl_top + dev.CAPM_MET3_SPACE + 0.46)
    dev.via_stack(cell, stack, "met1", "met3")
    dev.rect(cell, "met1", (minus[0], min(minus[1], stack[1]), minus[2], max(minus[3], stack[3])))
    dev.rect(cell, "met3", (stack[0], stack[1], stack[2], plate4[1] + 0.5))

    # xl from RL's far head round C_A4 and down to CL's top plate
    minus = rl_res.terminals["minus"][1]
    dev.via_stack(cell, minus, "met1", "met4")
    xl_x = dev.snap(plate4[2] + SIDE_GAP)
    dev.rect(cell, "met4", (minus[0], minus[1], xl_x + XL_WIDTH, minus[3]))
    dev.rect(cell, "met4", (xl_x, cl_cap.terminals["top"][1][3] - 2.0, xl_x + XL_WIDTH, minus[3]))

    # RBN under C_A3, VBN at the bottom head
    rbn_res = dev.res_high_po(cell, rbn["w"], rbn["l"], origin=(RBN_X, res_top - rbn["l"]))
    head = rbn_res.terminals["plus"][1]
    stack = (head[0] - 0.3, head[1], head[2] + 0.3, head[3])
    dev.via_stack(cell, stack, "met1", "met3")
    dev.rect(cell, "met3", (stack[0], plate_top - 1.0, stack[2], stack[3]))
    head = rbn_res.terminals["minus"][1]
    vbn_port = dev.rect(cell, "met1", (left_edge, head[1], head[2], head[3]))

    # ports
    ports = {
        "A":   ("met4", a_port),
        "X":   ("met3", (riser[0], top - 2.0, riser[2], top)),
        "VBN": ("met1", vbn_port),
        "G3":  ("met3", g3_strap),
        "G4":  ("met3", g4_strap),
        "VDD": m4_row.terminals["source_tap"],
        "VSS": m3_left.terminals["source_tap"],
    }
    for port, (layer, box) in ports.items():
        dev.label(cell, port, layer, box)
    slot = (dev.snap(gap_x - REPLICA_GAP / 2), row_y, dev.snap(gap_x + REPLICA_GAP / 2), dev.snap(row_y + finger))
    gates = {"xm3": [m3_left.gates["gate"], m3_right.gates["gate"]], "xm4": [m4_row.gates["gate"]]}
    return dev.Block(cell, ports, {"replica": slot}, gates)


def _diff_length(nf, l, dummies):
    gates = nf + 2 * dummies
    return dev.snap(2 * dev.SD_END + gates * l + (gates - 1) * dev.SD_STRIP)


def main():
    block = dev.write_cell(draw, "allband_inv")
    for name, (layer, box) in block.ports.items():
        print(f"  {name:4s} {layer}  {box}")
    print(f"  replica slot  {block.slots['replica']}")


if __name__ == "__main__":
    main()
