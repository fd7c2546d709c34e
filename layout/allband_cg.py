#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# allband_cg.py    common-gate input stage block layout
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/allband_cg.py

Writes build/gds/allband_cg.gds. Sizes are read from circuit/allband_cg.spice.
"""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "allband_cg.spice"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
RES_GAP     = 0.60    # poly to poly in the resistor row, RPM merges
RES_LEFT    = 1.00    # left poly edge of the row
POCKET_GAP  = 5.60    # pocket extents, deep n-well spacing 6.3 less both rings
CAP_LEFT    = 30.60   # left edge of C_G1's bottom plate
CAP_BOTTOM  = 72.80   # C_G1's capm bottom edge; S1 and its inverter sit below on the left
STRAP       = 2.00    # width of the A strap on the left edge
S1_ORIGIN   = (20.50, 55.00)   # S1 below M2's pocket, its drain bar under R1b's foot
INV_N_ORIGIN = (19.50, 3.00)   # S1's gate inverter at the foot of the block
INV_P_ORIGIN = (17.50, 3.00)   # its pfet on the left, so that MODE is taken from the left edge
S1G_RUN     = (26.80, 27.30)   # S1's gate lead on metal3, between S1 and R_G1
VDD_RUN     = (15.25, 16.25)   # VDD on metal3 down the free left side to the pfets
BOTH_ENDS   = ("top", "bottom")


def head_box(head, low, high, half=0.25):
    """Box on a resistor head, widened to hold a via1 column."""
    middle = dev.centre_x(head)
    return (middle - half, low, middle + half, high)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def draw(library, netlist=NETLIST, name="allband_cg"):
    """Adds the block's cell to ``library`` and returns its Block."""
    sizes = dev.parse(netlist)
    cell = library.new_cell(name)
    ports = {}

    # C_G1 at the top right; its bottom plate (C) forms the top edge
    cg1 = sizes["xcg1"]
    capm_left = CAP_LEFT + dev.CAPM_MET3_ENC
    cap_g1 = dev.cap_mim(cell, cg1["w"], cg1["l"], origin=(capm_left, CAP_BOTTOM))
    height = cap_g1.extent[3]

    # resistor row, all plus heads at the top
    row = [("dummy_left", sizes["xra"]["w"], sizes["xra"]["l"]),
           ("xra", sizes["xra"]["w"], sizes["xra"]["l"]),
           ("xrau", sizes["xrau"]["w"], sizes["xrau"]["l"]),
           ("xr1", sizes["xr1"]["w"], sizes["xr1"]["l"]),
           ("xr1b", sizes["xr1b"]["w"], sizes["xr1b"]["l"]),
           ("xrg1", sizes["xrg1"]["w"], sizes["xrg1"]["l"]),
           ("dummy_right", sizes["xrg1"]["w"], sizes["xrg1"]["l"])]
    body_top = height - (dev.RES_SLOT_LENGTH + dev.RES_SLOT_BORDER + dev.RES_RPM_ENC)
    resistors = {}
    x = RES_LEFT
    for key, w, l in row:
        resistors[key] = dev.res_high_po(cell, w, l, origin=(x, body_top - l))
        x += w + RES_GAP
    # RPM across each gap, because the narrow bodies leave gaps under rpm.2
    keys = list(resistors)
    for left, right in zip(keys, keys[1:]):
        a, b = resistors[left].extent, resistors[right].extent
        dev.rect(cell, "rpm", (a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3])))
    plus = {key: drawn.terminals["plus"][1] for key, drawn in resistors.items()}
    minus = {key: drawn.terminals["minus"][1] for key, drawn in resistors.items()}
    row_bottom = min(drawn.extent[1] for key, drawn in resistors.items() if key not in ("xrg1", "dummy_right"))

    # pockets for M1 and M2 below the short resistors
    m1, m2 = sizes["xm1"], sizes["xm2"]
    probe = gdstk.Cell("probe")
    size1 = dev.pocket(probe, m1["w"], m1["l"], int(m1["nf"]), body_to_source=True, gate_ends=BOTH_ENDS).extent
    size2 = dev.pocket(probe, m2["w"], m2["l"], int(m2["nf"]), body_to_source=True).extent
    pocket_top = row_bottom - 1.5
    origin1 = (STRAP + 0.5 - size1[0], pocket_top - size2[3])
    pocket1 = dev.pocket(cell, m1["w"], m1["l"], int(m1["nf"]), origin=origin1, body_to_source=True,
                         gate_ends=BOTH_ENDS)
    origin2 = (pocket1.extent[2] + POCKET_GAP - size2[0], origin1[1])
    pocket2 = dev.pocket(cell, m2["w"], m2["l"], int(m2["nf"]), origin=origin2, body_to_source=True)

    # VG1 replica under M1: M1R centred on M1's fingers, its cascode M2RA below
    m1r, m2ra = sizes["xm1r"], sizes["xm2ra"]
    shape_r = dev.pocket(probe, m1r["w"], m1r["l"], int(m1r["nf"]), body_to_source=True)
    shape_ra = dev.pocket(probe, m2ra["w"], m2ra["l"], int(m2ra["nf"]), body_to_source=True).extent
    origin_r = (dev.centre_x(pocket1.terminals["gate"][1]) - dev.centre_x(shape_r.terminals["gate"][1]),
                pocket1.extent[1] - POCKET_GAP - shape_r.extent[3])
    replica = dev.pocket(cell, m1r["w"], m1r["l"], int(m1r["nf"]), origin=origin_r, body_to_source=True)
    origin_ra = (pocket1.extent[0] - shape_ra[0], replica.extent[1] - POCKET_GAP - shape_ra[3])
    cascode = dev.pocket(cell, m2ra["w"], m2ra["l"], int(m2ra["nf"]), origin=origin_ra, body_to_source=True)

    # S1 below the pockets, under R1b's foot; its gate inverter at the foot
    # of the row, the pfet on the left so that MODE is reached from the left
    s1, s1n, s1p = sizes["xs1"], sizes["xs1n"], sizes["xs1p"]
    switch = dev.mos(cell, "p", s1["w"], s1["l"], int(s1["nf"]), origin=S1_ORIGIN, body_to_source=True)
    inv_n = dev.mos(cell, "n", s1n["w"], s1n["l"], int(s1n["nf"]), origin=INV_N_ORIGIN, body_to_source=True)
    inv_p = dev.mos(cell, "p", s1p["w"], s1p["l"], int(s1p["nf"]), origin=INV_P_ORIGIN, body_to_source=True)

    # A: both resistor feet and M1's source bar, on metal2 out to the left edge
    source1 = pocket1.terminals["source"][1]
    feet = minus["xrau"], minus["xra"]
    spine = dev.rect(cell, "met2", (0, source1[1], STRAP, feet[1][3]))
    dev.rect(cell, "met2", (0, source1[1], source1[0] + 1.2, source1[3]))
    for foot in feet:
        box = dev.stack(cell, head_box(foot, foot[1] + 0.1, foot[3] - 0.1), "met1", "met2")
        dev.rect(cell, "met2", (0, box[1], box[2], box[3]))
    ports["A"] = ("met2", spine)

    # d1: M1 drain to the M2 source
    drain1 = pocket1.terminals["drain"][1]
    source2 = pocket2.terminals["source"][1]
    lane = (pocket1.extent[2] + 1.0, pocket1.extent[2] + 1.6)
    dev.rect(cell, "met2", (drain1[0], drain1[1], lane[1], drain1[3]))
    ports["D1"] = ("met2", dev.rect(cell, "met2", (lane[0], source2[1], lane[1], drain1[3])))
    tap = dev.stack(cell, (source2[0], source2[1], source2[0] + 1.2, source2[3]), "met1", "met2")
    dev.rect(cell, "met2", (lane[0], source2[1], tap[2], source2[3]))

    # g1: R_G1 top head, the C_G1 top plate and the M1 gate, on metal4
    gate1 = pocket1.terminals["gate"][1]
    head = plus["xrg1"]
    g1_head = dev.stack(cell, head_box(head, head[1] + 0.05, head[1] + 1.15), "met1", "met4")
    top_plate = cap_g1.terminals["top"][1]
    dev.rect(cell, "met4", (g1_head[0], g1_head[1], top_plate[0] + 1.0, g1_head[3]))
    # land beside the row, because the drain strips rise on metal2 through the gate bar
    row_left = gate1[0] + dev.TIE_REACH
    g1_gate = dev.stack(cell, (row_left - 0.95, gate1[1], row_left + 0.05, gate1[3]), "met1", "met4")
    run = (g1_gate[0], g1_gate[0] + 1.0)
    ports["G1"] = ("met4", dev.rect(cell, "met4", (run[0], g1_gate[1], run[1], g1_head[3])))
    dev.rect(cell, "met4", (run[0], g1_head[1], g1_head[2], g1_head[3]))

    # VSS: dummy heads, R_A top, the inverter nfet's source and body
    spine_x = dev.centre_x(plus["dummy_right"])
    body = inv_n.terminals["body"][1]
    vss_spine = dev.rect(cell, "met1", (spine_x - 0.25, body[1], spine_x + 0.25, plus["dummy_right"][3]))
    vss_strap = dev.rect(cell, "met1", (body[0], body[1], vss_spine[2], body[3]))
    left = plus["dummy_left"]
    dev.rect(cell, "met1", (left[0], minus["dummy_left"][1], left[0] + 0.5, left[3]))
    rail = (height - 0.9, height - 0.35)
    dev.rect(cell, "met2", (left[0], rail[0], vss_spine[2], rail[1]))
    for key in ("dummy_left", "xra"):
        dev.stack(cell, (plus[key][0], rail[0], plus[key][0] + 1.0, rail[1]), "met1", "met2")
    dev.stack(cell, (vss_spine[0], rail[0], vss_spine[2], rail[1]), "met1", "met2")
    ports["VSS"] = ("met1", vss_strap)

    # VDD: R_AU top and both pocket rings, passing R1's foot on metal2
    head = plus["xrau"]
    vdd_head = dev.stack(cell, head_box(head, head[1] + 0.05, head[1] + 1.15), "met1", "met2")
    foot = minus["xr1"]
    vdd_foot = dev.rect(cell, "met2", (foot[0] + 0.2, foot[1] + 0.1, foot[0] + 2.2, foot[3] - 0.1))
    dev.rect(cell, "met2", (vdd_head[0], vdd_foot[1], vdd_head[2], vdd_head[3]))
    dev.rect(cell, "met2", (vdd_head[0], vdd_foot[1], vdd_foot[2], vdd_foot[3]))
    ring_top = pocket2.extent[3] - dev.NWELL_DIFF_ENC - dev.TAP / 2
    lane = (foot[0] + 0.1, foot[0] + 1.1)
    ring_box = (lane[0], ring_top - 0.25, lane[1], ring_top + 0.25)
    dev.stack(cell, ring_box, "met1", "met2")
    vdd = dev.rect(cell, "met2", (lane[0], ring_box[1], lane[1], vdd_foot[3]))
    ring1, ring2 = pocket1.terminals["ring"][1], pocket2.terminals["ring"][1]
    dev.rect(cell, "met1", (ring1[2] - 1.0, ring1[1], ring2[0] + 1.0, ring1[3]))
    ports["VDD"] = ("met2", vdd)

    # B: M2 drain, R1's foot, R1b top head, top edge
    drain2 = pocket2.terminals["drain"][1]
    head = plus["xr1b"]
    b_head = dev.stack(cell, (head[0] + 0.2, head[1] + 0.05, head[0] + 1.7, head[1] + 1.15), "met1", "met2")
    dev.rect(cell, "met2", (b_head[0], drain2[1], b_head[2], b_head[3]))
    dev.rect(cell, "met2", (drain2[0], drain2[1], b_head[2], drain2[3]))
    foot = minus["xr1"]
    b_foot = dev.stack(cell, (foot[2] - 2.2, foot[1] + 0.1, foot[2] - 0.2, foot[3] - 0.1), "met1", "met2")
    dev.rect(cell, "met2", (b_foot[0], b_foot[1], b_head[2], b_foot[3]))
    ports["B"] = ("met1", dev.rect(cell, "met1", (head[0], head[1], head[2], height)))

    # P: R1 top head to the top edge
    head = plus["xr1"]
    ports["P"] = ("met1", dev.rect(cell, "met1", (head[0], head[1], head[2], height)))

    # n1: R1b foot down on metal3 to S1's drain bar
    foot = minus["xr1b"]
    n1_foot = dev.stack(cell, (foot[2] - 2.2, foot[1] + 0.1, foot[2] - 0.2, foot[3] - 0.1), "met1", "met3")
    drain = switch.terminals["drain"][1]
    n1_run = (n1_foot[0], n1_foot[0] + 1.0)
    dev.stack(cell, (n1_run[0], drain[1], n1_run[1], drain[3]), "met2", "met3")
    ports["N1"] = ("met3", dev.rect(cell, "met3", (n1_run[0], drain[1], n1_run[1], n1_foot[3])))

    # S1G: both inverter drains, on metal2, then up on metal3 beside S1 to its
    # gate bar, which takes the via beyond the row's end
    s1g_x = S1G_RUN
    drain_n, drain_p = inv_n.terminals["drain"][1], inv_p.terminals["drain"][1]
    dev.rect(cell, "met2", (drain_p[0], drain_n[1], s1g_x[1], drain_n[3]))
    dev.stack(cell, (s1g_x[0], drain_n[1], s1g_x[1], drain_n[3]), "met2", "met3")
    gate_s1 = switch.terminals["gate"][1]
    dev.rect(cell, "met1", (gate_s1[2] - 0.5, gate_s1[1], s1g_x[1], gate_s1[3]))
    dev.stack(cell, (s1g_x[0], gate_s1[1], s1g_x[1], gate_s1[3]), "met1", "met3")
    dev.rect(cell, "met3", (s1g_x[0], drain_n[1], s1g_x[1], gate_s1[3]))

    # MODE: the two inverter gates joined on metal1
    gate_n, gate_p = inv_n.terminals["gate"][1], inv_p.terminals["gate"][1]
    dev.rect(cell, "met1", (gate_p[0], gate_p[1], gate_n[2], gate_p[3]))

    # VDD to the three pfets: metal3 from the M2 pocket ring's lower side down
    # the free left side, onto S1's source bar and the inverter pfet's
    vdd_run = VDD_RUN
    ring_low = pocket2.terminals["ring"][1]
    ring_mid = (ring_low[1] + ring_low[3]) / 2
    dev.stack(cell, (vdd_run[0], ring_mid - 0.25, vdd_run[1], ring_mid + 0.25), "met1", "met3")
    body_p = inv_p.terminals["body"][1]
    body_s1 = switch.terminals["body"][1]
    dev.rect(cell, "met3", (vdd_run[0], body_p[1], vdd_run[1], ring_mid + 0.25))
    dev.rect(cell, "met1", (vdd_run[0], body_s1[1], body_s1[0] + 0.5, body_s1[3]))
    dev.stack(cell, (vdd_run[0], body_s1[1], vdd_run[1], body_s1[3]), "met1", "met3")
    dev.rect(cell, "met3", (vdd_run[0], body_p[1], body_p[2] - 0.1, body_p[3]))
    dev.stack(cell, (body_p[0] + 0.1, body_p[1], body_p[2] - 0.1, body_p[3]), "met1", "met3")

    # VG1: R_G1 foot down to the bottom edge on metal2
    foot = minus["xrg1"]
    vg1_foot = dev.stack(cell, head_box(foot, foot[1] + 0.1, foot[3] - 0.1), "met1", "met2")
    ports["VG1"] = ("met2", dev.rect(cell, "met2", (vg1_foot[0], 0, vg1_foot[2], vg1_foot[3])))

    # VCAS: land beside M2's gate bar, leave the pocket on metal3 and pass below
    # M1's pocket to the left edge, clear of the A spine
    gate2 = pocket2.terminals["gate"][1]
    landing = dev.stack(cell, (gate2[0] - 0.95, gate2[1], gate2[0] + 0.05, gate2[3]), "met1", "met3")
    lane = (pocket1.extent[2] + 3.0, pocket1.extent[2] + 3.5)
    exit_y = (pocket1.extent[1] - 3.0, pocket1.extent[1] - 2.5)
    dev.rect(cell, "met3", (lane[0], landing[1], landing[2], landing[3]))
    dev.rect(cell, "met3", (lane[0], exit_y[0], lane[1], landing[3]))
    ports["VCAS"] = ("met3", dev.rect(cell, "met3", (0, exit_y[0], lane[1], exit_y[1])))

    # VCAS to M2RA's gate, up the replicas' left side into the exit run
    gate_ra = cascode.terminals["gate"][1]
    dev.rect(cell, "met1", (gate_ra[0] - 0.95, gate_ra[1], gate_ra[0] + 0.1, gate_ra[3]))
    landing = dev.stack(cell, (gate_ra[0] - 0.95, gate_ra[1], gate_ra[0] + 0.05, gate_ra[3]), "met1", "met3")
    dev.rect(cell, "met3", (landing[0], landing[1], landing[0] + 0.5, exit_y[1]))

    # VG1: from R_G1's foot along the bottom edge on metal4, then up the
    # replicas' left side on metal3, far from X's metal5 riser in the core
    lanes = pocket1.extent[0]
    vg1_lane = (lanes - 1.2, lanes - 0.4)
    d1ra_lane = (lanes - 2.2, lanes - 1.6)
    lead = ports["VG1"][1]
    start = dev.stack(cell, (lead[0], 0.5, lead[2], 1.5), "met2", "met4")
    dev.rect(cell, "met4", (vg1_lane[0], start[1], start[2], start[3]))
    dev.stack(cell, (vg1_lane[0], start[1], vg1_lane[1], start[3]), "met3", "met4")
    gate_r = replica.terminals["gate"][1]
    dev.rect(cell, "met3", (vg1_lane[0], start[1], vg1_lane[1], gate_r[3]))
    dev.stack(cell, (vg1_lane[0], gate_r[1], vg1_lane[1], gate_r[3]), "met3", "met4")
    g1r = dev.stack(cell, (gate_r[0] - 0.95, gate_r[1], gate_r[0] + 0.05, gate_r[3]), "met1", "met4")
    dev.rect(cell, "met4", (vg1_lane[0], gate_r[1], g1r[2], gate_r[3]))

    # M2RA's drain bar is taken 0.3 um high, clear of the VCAS landing below it
    drain_ra = cascode.terminals["drain"][1]
    tab = (drain_ra[1] + 0.3, drain_ra[3] + 0.3)
    dev.rect(cell, "met2", (vg1_lane[0], tab[0], drain_ra[2], tab[1]))
    dev.stack(cell, (vg1_lane[0], tab[0], vg1_lane[1], tab[1]), "met2", "met3")

    # D1RA on metal2: M2RA's source out to the left edge, up, and over the top
    # of M1R's pocket down onto its drain bar
    source_ra = cascode.terminals["source"][1]
    foot = dev.stack(cell, (source_ra[2] - 1.2, source_ra[1], source_ra[2] - 0.4, source_ra[3]), "met1", "met2")
    drain_r = replica.terminals["drain"][1]
    over = (replica.extent[3] + 0.6, replica.extent[3] + 1.2)
    dev.rect(cell, "met2", (d1ra_lane[0], foot[1], foot[2], foot[3]))
    ports["D1RA"] = ("met2", dev.rect(cell, "met2", (d1ra_lane[0], foot[1], d1ra_lane[1], over[1])))
    dev.rect(cell, "met2", (d1ra_lane[0], over[0], drain_r[0] + 0.5, over[1]))
    dev.rect(cell, "met2", (drain_r[0], drain_r[1], drain_r[0] + 0.5, over[1]))

    # S1R: M1R's source out to the left edge on metal4
    source_r = replica.terminals["source"][1]
    dev.stack(cell, source_r, "met1", "met4")
    ports["S1R"] = ("met4", dev.rect(cell, "met4", (0, source_r[3] - 1.0, source_r[2], source_r[3])))

    # VDD: the replica rings hang from M1's on metal1 links between the pockets
    link = (dev.centre_x(gate_r) - 0.3, dev.centre_x(gate_r) + 0.3)
    for lower, upper in ((cascode, replica), (replica, pocket1)):
        top_side = lower.extent[3] - dev.NWELL_DIFF_ENC - 0.3
        dev.rect(cell, "met1", (link[0], top_side, link[1], upper.terminals["ring"][1][3]))

    # remaining ports
    ports["C"] = ("met3", cap_g1.terminals["bottom"][1])
    ports["MODE"] = ("met1", gate_p)
    for port, (layer, box) in ports.items():
        if port in ("B", "P", "C"):
            box = (box[0], box[3] - 1.0, box[2], box[3])
        dev.label(cell, port, layer, box)
    return dev.Block(cell, ports, gates={"xm1": [pocket1.gates["gate"]]})


def main():
    dev.write_cell(draw, "allband_cg")


if __name__ == "__main__":
    main()
