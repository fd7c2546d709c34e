.. ---------------------------------------------------------------------------
.. layout_devices.rst    drawn devices as Magic extracts them
.. ---------------------------------------------------------------------------

=====================================
allband drawn devices (SKY130)
=====================================

1. Design
=========

The core is drawn by ``layout/devices.py``, which places every device flat
into a gdstk cell. Layer numbers come from the ``calma`` lines of the Magic
technology file of the PDK (sky130A), and rule values from its drc section
and from the PDK's KLayout deck. The module draws the following devices:

.. list-table::
   :header-rows: 1

   * - Function
     - Device
     - Terminals (layer)
   * - ``mos``
     - nfet_01v8 or pfet_01v8, one row of nf fingers, optional dummies and
       body tap
     - gate (metal1), source (metal1, or metal2 with gate straps at both
       ends), drain (metal2), body (metal1)
   * - ``pocket``
     - nfet_01v8 in a p-well isolated by deep n-well and an n-well ring
     - as ``mos``, and ring (metal1)
   * - ``res_high_po``
     - res_high_po of one of the PDK's widths, one straight body
     - plus, minus (metal1)
   * - ``cap_mim``
     - cap_mim_m3_1, capm over metal3
     - top (metal4), bottom (metal3)
   * - ``via_stack``, ``stack``
     - li to metal5 over a rectangle
     - each metal
   * - ``substrate_ring``
     - closed tap ring
     - tap (metal1)

A MOS row has its gates on a poly strap contacted to li and a metal1 gate
bar above the diffusion. Source strips join on a metal1 bar below the row
and drain strips rise on metal2, through via1, to a metal2 bar above the gate
bar. The body tap runs below the source bar, and ``body_to_source`` joins
it to the source bar. Dummy gates (nf even) are strapped below the row and
tied to the source bar.

With ``gate_ends=("top", "bottom")`` the gates are contacted at both ends: a
second strap and metal1 gate bar lie below the diffusion, and metal1 ties
join the two gate bars beyond the row ends that ``ties`` names. The sources
then join on a metal2 bar below the lower gate bar, over the body tap, which
keeps its place, so a pocket's isolated well is the same as with one
contacted end. The metal2 of the drains and of the sources covers only
0.75 um of each strip at its own end, so the two terminals' metal2 never
runs side by side. Dummies are tied on li to the source strip between them,
under the lower gate bar. Terminal source_tap is the metal2 that joins the
source bar to the tap. Each row also returns its drawn gate (finger width,
length, finger count, poly runs and contact cuts at each end), from which
``gate_ohms`` gives its gate resistance (``doc/layout.rst``, section 7).

The same module holds what every layout script shares: ``parse``, the one
reader of a block's netlist, ``rect``, ``cuts``, ``stack`` and ``label``
for shapes drawn straight into a cell, the ``Block`` record that each
block's ``draw`` returns (the cell, its ports, its slots for the level
above and its drawn gates), and ``write``, which writes a library with
every cell it references. A cut array of 16 cuts or more is one array
reference to a cell of a single cut, because GDSII has no repetition of a
polygon and gdstk writes one out as that many polygons. signoff flattens
the layout before Magic reads it, so Magic finds every cut in the cell that
holds its metals.

2. Checks
=========

Every device was drawn alone in a test cell by ``layout/device_cells.py``,
which writes ``build/gds/CELL.gds``. The cells and their schematics are listed
in ``tests/cases/layout/devices.toml``, a configuration of kind analog that
CI does not run. The figures below come from these commands, run from the
project root:

.. code-block:: sh

   build/venv/bin/python layout/device_cells.py
   signoff extract tests/cases/layout/devices.toml CELL
   signoff run tests/cases/layout/devices.toml --only drc,lvs -j 2

``signoff extract`` writes ``build/extracted/CELL.spice``. The drc check runs
the PDK's KLayout deck (feol, beol and offgrid, one thread) and Magic's
drc(full) style. The lvs check runs Magic's extraction and netgen, with
sizes compared within 1 %.

The following table gives the result of each test cell. The two cells with
gates contacted at both ends and pfet_w30_l05, redrawn with them, come from
those commands on commit 9989669 (``make device-cells`` run on two cores),
the others from the same commands when the cells were first drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic
     - Magic extraction
     - DRC
     - LVS
   * - nfet_w8_l018
     - nfet_01v8 w=8 l=0.18 nf=2
     - 2 devices w=4 l=0.18
     - clean
     - match
   * - nfet_w160_l015
     - nfet_01v8 w=160 l=0.15 nf=40, body on VSS
     - 40 devices w=4 l=0.15
     - clean
     - match
   * - nfet_w2_l015
     - nfet_01v8 w=2 l=0.15 nf=1
     - 1 device w=2 l=0.15
     - clean
     - match
   * - nfet_dummies
     - nfet_01v8 w=16 l=0.15 nf=4
     - 4 devices w=4 and 4 dummies with all terminals on VSS
     - clean
     - match
   * - nfet_both_ends
     - nfet_01v8 w=16 l=0.15 nf=4, two dummies at each end, gates contacted
       at both ends, body on VSS
     - 4 devices w=4 and 4 dummies with all terminals on VSS
     - clean
     - match
   * - pfet_w120_l015
     - pfet_01v8 w=120 l=0.15 nf=30, body on VDD
     - 30 devices w=4 l=0.15
     - clean
     - match
   * - pfet_w30_l05
     - pfet_01v8 w=30 l=0.5 nf=6, gates strapped at both ends
     - 6 devices w=5 l=0.5
     - clean
     - match
   * - nfet_pocket
     - nfet_01v8 w=8 l=0.15 nf=1, body on source, ring on VDD
     - 1 device w=8 l=0.15, body S
     - clean
     - match
   * - nfet_pocket_both_ends
     - nfet_01v8 w=8 l=0.15 nf=2 in a pocket, gates contacted at both ends,
       body on source, ring on VDD
     - 2 devices w=4 l=0.15, body S
     - clean
     - match
   * - nfet_moscap
     - nfet_01v8 w=100 l=6 nf=20, drain, source and body on VSS
     - 20 devices w=5 l=6
     - clean
     - match
   * - res_w035_l50
     - res_high_po w=0.35 l=50
     - res_high_po_0p35 l=50
     - clean
     - match
   * - res_w573_l93
     - res_high_po w=5.73 l=9.3
     - res_high_po_5p73 l=9.3
     - clean
     - match
   * - res_w573_l081
     - res_high_po w=5.73 l=0.81
     - res_high_po_5p73 l=0.81
     - clean
     - match
   * - mim_w50
     - cap_mim_m3_1 w=50 l=50
     - cap_mim_m3_1 w=50 l=50, TOP then BOT
     - clean
     - match
   * - mim_w212
     - cap_mim_m3_1 w=212 l=212
     - cap_mim_m3_1 w=212 l=212, TOP then BOT
     - clean
     - match

Magic extracts every finger as its own device, and netgen merges them. LVS
was also run with the schematic of res_w573_l93 set to l=9.46 and with the
plates of mim_w50 exchanged, and both failed as they should.

3. MOS junctions
================

``junctions(w, nf, dummies)`` gives ad, as, pd and ps in um2 and um, the
units that the PDK's ngspice models take. A strip's area is its drawn
diffusion, and its perimeter is its whole outline, gate edges included.
Inner strips are 0.28 um long (licon, and 0.055 um to each gate), and the
two end strips 0.285 um (0.06 um of diffusion beyond the licon). Magic
splits a shared strip between its two fingers, and the sum over the fingers
of each net equals ``junctions()`` exactly for all six transistors above.

The following table compares the drawn figures of the two inverter devices
with those in ``circuit/allband_inv.spice``, which take 0.29 um for every
strip.

.. list-table::
   :header-rows: 1

   * - Device
     - Source of figures
     - ad
     - as
     - pd
     - ps
   * - M3, w=160 nf=40
     - drawn (extracted)
     - 22.4
     - 23.56
     - 171.2
     - 179.78
   * - M3, w=160 nf=40
     - circuit netlist
     - 23.2
     - 24.36
     - 171.6
     - 180.18
   * - M4, w=120 nf=30
     - drawn (extracted)
     - 16.8
     - 17.96
     - 128.4
     - 136.98
   * - M4, w=120 nf=30
     - circuit netlist
     - 17.4
     - 18.56
     - 128.7
     - 137.28

With dummies the end source strips are shared with the dummies, and the
active fingers get half of each. Where drain and source are on one net (the
MOS capacitor) Magic lumps the whole node on one device and also gives every
finger its drain share, so its sum (44.2 um2) counts the drains twice. The
junctions are then shorted, so the figure does not matter.

4. Resistor length and name
===========================

The body of a res_high_po is drawn as the poly-resistor marker (66/13),
ending exactly at the edges of the contact slots. Magic reads the body as
that marker less 0.08 um at each end, which the contact head claims, and
reports l as its body plus 0.16 um. The extracted l is therefore the drawn
marker length, and the rule for LVS is:

.. code-block:: text

   drawn marker length (66/13) = schematic l

Magic writes the width-specific model (``sky130_fd_pr__res_high_po_5p73``,
``sky130_fd_pr__res_high_po_0p35``) with l only, and signoff's lvs takes w
from that name, so a schematic instance written with the generic name, such
as ``xr1 VDD P VSS sky130_fd_pr__res_high_po w=5.73 l=9.3``, matches. The
heads are 2.08 um of poly beyond the marker, holding licon slots of
0.19 x 2.0 um (one slot at 0.35 um, eight at 5.73 um).

5. MIM capacitor terminals
==========================

Magic's device record for cap_mim_m3_1 names the capm (top plate, reached
by via3 from metal4) first and the metal3 bottom plate second. Signoff's lvs
checks the order: with the plates exchanged in the schematic, it reports that
TOP lacks a bottom plate. In ``xcin A RFIN sky130_fd_pr__cap_mim_m3_1 w=212
l=212`` A is therefore the top plate (metal4) and RFIN the metal3 bottom
plate. Note that the PDK's model places its series resistance (rm3 and the
via3 term) at the second pin.

Unrelated metal3 must keep 1.34 um from the capm edge (Magic's capm.11,
which is 1.2 um from the bottom plate in the KLayout deck). Via3 on the top
plate is drawn at its minimum pitch of 0.4 um. Magic then merges the cuts
into one contact, and the 212 um capacitor extracts in 3 s, against 140 s
with cuts at a 1 um pitch. The array is one reference to a one-cut cell in
the GDS (section 1), and signoff flattens it before Magic reads it, so the
merge is the same.

6. Isolated p-well
==================

The pocket's n-well ring overlaps the deep n-well edge by 0.4 um outside and
1.03 um inside, and its hole keeps 0.34 um from n-diffusion. The nfet's own
tap contacts the isolated p-well. Magic extracts the nfet with its body on
the p-well's net (the source here) and a capacitance of 2.7 fF from that net
to the ring (VDD). As the extraction notes say, no sidewall junction of the
p-well is extracted.

7. Blocks
=========

The common-gate stage and the combiner are drawn as sub-cells by
``layout/allband_cg.py`` and ``layout/allband_comb.py``. Each has a ``draw``
function that adds its cell to a gdstk library and returns its ``Block``,
and a main that writes ``build/gds/CELL.gds``. Every w, l and nf is
read from the block's schematic in ``circuit/``, so a change of size is
redrawn on the next run. Both cells are checked with:

.. code-block:: sh

   build/venv/bin/python layout/allband_cg.py
   build/venv/bin/python layout/allband_comb.py
   signoff run tests/cases/layout/blocks_b.toml --only drc,lvs -j 2

The following table gives the size and the result of each block, from
``make block-cells`` (run on six cores) on commit 0906713.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - DRC (KLayout, Magic)
     - LVS
   * - allband_cg
     - 69.48 x 111.54 (in a 101.44 um column of the core)
     - clean
     - 13 devices and 14 ports match
   * - allband_comb
     - 55.83 x 55.78
     - clean
     - 14 devices and 10 ports match

7.1 Common-gate stage
---------------------

C_G1 sits at the top right, so that its bottom plate (C) forms the top
edge; the band below it is empty, and the core keeps the block's 101.44 um
column. The resistors stand in one row at the top left, all with the same
orientation and their plus heads on top, between two dummies whose heads are
tied to VSS. R_G1 runs down beside C_G1, and the right dummy carries the VSS
strap from the top row to the foot of the block. M1 and M2 sit below the
short resistors in pockets of their own, 6.3 um apart at the deep n-well
(dnwell.3). M1's gates are contacted at both ends, and its source leaves on
the metal2 source bar below the lower gate bar. The narrow resistors leave gaps in RPM under 0.84 um (rpm.2), so
RPM is drawn across every gap of the row.

The LG switch S1, a 60 um pfet, lies below the pockets under R1b's foot,
which reaches its drain bar on metal3. Its gate inverter stands at the foot
of the block, the pfet left of the nfet, so that MODE is taken from the
left, and the inverter's output climbs on metal3 beside S1 to S1's gate bar,
which takes its via beyond the row's end because the drain strips rise
through it. VDD comes down the free left side on metal3 from the lower side
of M2's pocket ring to both pfets.

M1's VG1 replica M1R stands in its own pocket directly below M1's, centred
on M1's fingers and in the same orientation, so the two fingers are 11.4 um
apart. Its cascode M2RA stands in a third pocket below it. The pockets keep
the same 6.3 um deep n-well spacing, and both replica rings hang from M1's
ring on metal1 links. Their wiring runs on the left side of the column,
away from the core's X riser: VG1 comes from the R_G1 foot along the bottom
edge on metal4 and up on metal3, D1RA loops on metal2 from M2RA's source over
the top of M1R's pocket to its drain, and VCAS drops on metal3 from the exit
run to M2RA's gate. M2RA's drain bar is taken 0.3 um above its own level,
clear of the VCAS landing below it.

7.2 Combiner
------------

C_G5B and C_G5A are stacked at the left, with R5B and R5A beside them. M5a
and M5b alternate finger by finger in one row, nine fingers on each side of
a diffusion slot of 1.26 um that is kept for the VB5 replica finger. Every
finger is contacted at both ends on a poly head of its own (a licon in
0.05 um of poly across the finger), because no strap can join one device's
fingers between the other's. The heads stand in two levels on each side,
0.20 um and 0.67 um from the diffusion: M5a's inner above the row and outer
below it, M5b's the other way round, so both devices see the same runs. A
metal1 bar over each level joins one device's heads; M5a's two bars are
tied beyond the row's left end and M5b's beyond its right end, where the
landings to C_G5A and C_G5B sit. The outer heads keep 0.136 um of height
from the inner heads a finger away, so that poly.2 holds on the diagonal.
Drains join on a metal2 bar at the top and sources on a metal2 bar at the
bottom over a substrate tap, each on 0.75 um of its strips. The strips on
both sides of the slot are drains (OUT). The gate bars, both metal2 bars
and the tap cross the slot, so the replica must take its gate and drain out
on metal3 or above. ``draw`` returns the slot and the two metal2 bars as the
block's slots. M6 is in a pocket on the right edge, with its gates contacted
at both ends, and the mode switches, the inverter and the pull-down fill
the band below the pair.

7.3 Ports
---------

Ports are labelled on the metal listed below, in the cell's own
coordinates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Place
   * - allband_cg
     - A
     - metal2, 2 um wide
     - left edge, y 84.5 to 102.7
   * - allband_cg
     - B, P
     - metal1
     - top edge, x 21.5 to 26.8 and 15.2 to 20.5
   * - allband_cg
     - C
     - metal3 (C_G1 bottom plate)
     - top edge, x 30.6 to 69.5
   * - allband_cg
     - VG1
     - metal2
     - bottom edge, x 27.5 to 28.0, from the R_G1 foot
   * - allband_cg
     - VCAS
     - metal3
     - left edge, y 79.7 to 80.2, from M2's gate bar
   * - allband_cg
     - S1R
     - metal4, 1 um wide
     - left edge, y 73.0 to 74.0, from M1R's source
   * - allband_cg
     - MODE
     - metal1
     - gate bar of S1's inverter pfet, x 17.5 to 18.7
   * - allband_cg
     - VDD, VSS
     - metal2, metal1
     - M2 ring strap; the metal1 strap from the inverter nfet's body to
       the VSS spine, whose spine end the core's row-gap lead meets
   * - allband_cg
     - D1
     - metal2
     - lane from M1's drain to M2's source, x 9.9 to 10.5, y 84.9 to 88.1
   * - allband_cg
     - G1
     - metal4
     - run from M1's gate landing to R_G1's head, x 3.3 to 4.3, y 86.9 to
       110.4
   * - allband_cg
     - D1RA
     - metal2
     - lane left of the replicas, x 0.3 to 0.9, y 59.1 to 78.3
   * - allband_cg
     - N1
     - metal3
     - run from R1b's foot to S1's drain bar, x 24.6 to 25.6, y 60.9 to 99.9
   * - allband_comb
     - OUT
     - metal2
     - right edge, y 32.6 to 33.5
   * - allband_comb
     - B
     - metal3
     - top edge, x 44.2 to 45.2
   * - allband_comb
     - C
     - metal4 (C_G5A top plate)
     - top edge, x 4.6 to 8.6
   * - allband_comb
     - VB5
     - metal2
     - left edge
   * - allband_comb
     - MODE, VDD, VSS
     - metal1, metal2, metal1
     - switch gates, M6 ring strap, pull-down body
   * - allband_comb
     - G5, G5B
     - metal3
     - via stacks on R5A's head (x 2.1 to 2.6, y 50.3 to 51.3) and R5B's
       foot (x 1.1 to 1.6, y 5.0 to 5.8)
   * - allband_comb
     - N
     - metal3
     - run from S2's source stack to S4's drain, x 32.1 to 49.9, y 14.1 to
       14.7

8. Inverter and decoupling blocks
=================================

``layout/allband_inv.py`` and ``layout/allband_decap.py`` draw the blocks
``allband_inv`` and ``allband_decap`` from these devices. Each ``draw``
function adds its cell to a gdstk library and returns its ``Block`` (the
inverter's with the replica slot and the drawn gates of M3 and M4), and
each file's main writes ``build/gds/CELL.gds``. Every size (w, l, nf, the
MIM plates and the decap branch count) is parsed from the block's schematic
in ``circuit/``, so a change of the netlist redraws the block.

In ``allband_inv`` CL lies at the bottom, with C_A3 and C_A4 side by side
above it and the amplifying pair on top. M4's row is mirrored above M3's, so
the two drain bars face each other and X is a comb of 1 um metal2 straps
between them, with a metal3 riser to the top edge. M3 is drawn as two half
rows around a 2.2 um diffusion gap for the VBN replica, which is placed
later with the bias block. M3 and M4 have their gates contacted at both
ends, M4 in 64 fingers of 3.125 um; M3's halves are tied between their gate
bars at their outer ends only, clear of the replica in the gap. Its halves are joined by a metal3 bridge on the
gate bars and by a metal1 bar under the gap, and a metal3 strap from that bar
down between the coupling capacitors ties CL's bottom plate to VSS. The n
and p implants are carried across the gap. A replica drawn by ``mos`` (nf=2,
w=8, no dummies, body on source) and centred in the slot that ``draw``
returns passes both DRC decks, with its source bar on the VSS bar. Its
gate and drain can leave on metal3 over the gap, above the g3 bridge, and
cross M4's row to the top edge. RBN lies
under C_A3 and RB under C_A4, both with their gate heads just above the capm,
and RL lies across beside M3's drain bar, so X stays within a few
micrometres of the pair. The xl strap runs on metal4 round C_A4 to CL's top
plate.

Every row end carries two dummies. A single dummy at l=0.15 fails poly.2,
because ``poly_contacts`` widens its strap to a full contact pad that reaches
within 0.19 um of the next gate.

``allband_decap`` stacks its branches in rows that alternate in mirror, so
neighbouring rows share a tap or a drain bar. Each row's resistor lies in a
column at its left, with its dcap head tied to the row's gate bar on metal1,
and the resistor implants (RPM, PSDM, NPC) of two rows that share a tap are
drawn merged across it. The VDD spine on metal2 runs over the resistor column
and the VSS spine on metal2 at the rows' right ends joins every drain bar and
tap.

The following table gives the ports (coordinates in um, in the cell's own
frame).

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Position
   * - allband_inv
     - A
     - metal4
     - left edge, x = -0.14, y = 147 to 167
   * - allband_inv
     - X
     - metal3
     - top edge, x = 44.6 to 47.6, y = 197.17
   * - allband_inv
     - VBN
     - metal1
     - left edge, x = -0.14, y = 130.4 to 132.5
   * - allband_inv
     - G3
     - metal3
     - strap across the replica slot, x = 50.3 to 53.7, y = 189.1 to 189.6
   * - allband_inv
     - G4
     - metal3
     - strap from M4's gate bar, x = 65.96 to 67.46, y = 181.1 to 192.4
   * - allband_inv
     - VDD
     - metal2
     - M4's source bar over its tap, x = 37.25 to 66.75, y = 196.42 to 196.93
   * - allband_inv
     - VSS
     - metal2
     - M3's source bar over its tap, x = 36.0 to 50.9, y = 183.6 to 184.1
   * - allband_decap
     - VDD
     - metal2
     - spine at the left, x = 0.2 to 5.53, full height
   * - allband_decap
     - VSS
     - metal2
     - spine at the right, x = 133.9 to 137.9, full height

The blocks are checked by ``tests/cases/layout/blocks_a.toml``, a
configuration of kind analog, with these commands:

.. code-block:: sh

   build/venv/bin/python layout/allband_inv.py
   build/venv/bin/python layout/allband_decap.py
   signoff run tests/cases/layout/blocks_a.toml --only drc,lvs -j 2

The following table gives the result, from ``make block-cells`` (run on
six cores) on commit 0906713.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC (KLayout, Magic)
     - LVS
   * - allband_inv
     - 130.3 x 198.2
     - 25,819
     - clean
     - 8 devices and 7 ports match
   * - allband_decap
     - 135.3 x 230.9
     - 31,245
     - clean
     - 64 devices and 2 ports match

The inverter was also drawn from a copy of its netlist with M3 at nf=66, RB
and RBN at l=40, RL at l=2.2 and CL at 120 x 110 um, and passed both checks.
LVS failed, as it should, with C_A3's plates exchanged in the schematic and
with RL at l=1.6.
The decoupling block was also drawn from a netlist of five branches
(res_high_po 2.85 x 1.2, nfet 60 x 4 in 12 fingers) and passed both checks.

Magic adds the metal4 over each MIM's plate as metal4-to-metal3 overlap
(84 aF/um2) beside the device itself, which already holds that capacitance.
The bare test cell mim_w50 shows it as 212 fF from TOP to BOT, and
``allband_inv`` extracts 213 fF from A to g3 and to g4 and 1.45 pF from xl to
VSS. The remaining wiring of the inverter is small. X carries 112 fF to
other nets, of which about 103 fF is the rows' own strips (the same per
finger as in nfet_w160_l015 and pfet_w120_l015) and about 9 fF the straps,
the run to the resistors and RL. A carries 16 fF to nets other than the
gates, mostly to VSS and xl. Those figures are of the rows with one
contacted end. With both ends contacted (``signoff extract
tests/cases/layout/blocks_a.toml allband_inv`` on commit 9989669) X carries
110.6 fF, because the drains' metal2 keeps to the top 0.75 um of each strip,
A 16 fF as before, and the lower straps and bars add 14.1 fF from g3 to
VSS and 15.3 fF from g4 to VDD.

9. Bias generator block
=======================

``layout/allband_bias.py`` draws the block ``allband_bias``. Its ``draw``
function adds the cell to a gdstk library and returns its ``Block``, and its
main writes ``build/gds/allband_bias.gds``. Every w, l, nf and MIM
plate size is parsed from ``circuit/allband_bias.spice``. The VBN replica
xm3r is not part of the cell, because it is drawn in the slot of the
inverter's M3 row beside the fingers it copies, and the VB5 replica and its
cascode belong to ``allband_core``. The cell is therefore compared with
``tests/cases/layout/allband_bias_slots.spice``, the same subcircuit without
xm3r. The LG sink, MN2 and its switch SL, stands above the nfet mirror's left
end, below the VBN track: SL's drain rises to the track on metal2, MN2's gate
reaches the IREF drop on metal3, its source the VSS spine on metal1, and
MODE enters on metal1 at the left edge onto SL's gate.

9.1 Floorplan
-------------

The block is a wide strip for the bottom edge of the core, in three bands.
The resistors lie along x at the bottom in three lines: R_C1 lowest, R_CU
above it, and the six copies of R_AU followed by R_C2 on top. The AR heads
of all three lines are joined at the right end, and the VDD heads of R_CU
and the first R_AU copy at the left. One RPM, PSDM and NPC shape covers the
whole band.

The device band holds, from left to right, the nfet mirror, the pfet mirror,
the pocket of M2R, and a column of the six R_A copies, which
stand side by side and are linked alternately at their top and bottom heads.
MN0 and MN1 share one row with a dummy at each end, MN0 on the left. The pfet
mirror is one row of 81 fingers (MP1, MP3, MP0, MP4, MP2) with one dummy at
each end. All fingers of a row share one gate bar, every device has its own
metal2 drain bar, and the diode devices (MN0, MP0) are tied by via1 where
their drain strips cross the gate bar.

The four decoupling capacitors form the top band (VBN, VG1, VCAS and VB5
from the left, so that each line leaves toward its block). Their bottom
plates are merged into one metal3 plate on VSS, and each top plate is carried
on metal4 to the top edge. Between the device band and the capacitors a
channel holds one metal2 track per bias line, and metal3 risers join the
drain bars and pocket terminals to the tracks and the tracks to via3 under
each capacitor.

9.2 Traps and workarounds
-------------------------

A device of odd nf ends on its drain, so it can only stand at a row end.
The row order puts at most two such devices at the ends, and the dummy beside
that drain takes the drain net on all its terminals, which LVS drops as
shorted. In the present netlist this is MP2 (35 fingers), whose dummy sits on
VB5. Magic then lumps the whole VB5 drain junction on that dummy in the
extracted netlist, which leaves the node total unchanged.

A single dummy at l = 0.5 has its contact pad 0.10 um from the strips on
either side, which both decks report as a metal1 notch. The pad is therefore
filled across to both neighbouring strips.

The heads of the 0.35 and 0.69 um resistors are too narrow for a via1 and
its enclosure, so their metal1 is carried into the routing space above the
band before it changes layer. The RPM of a narrow resistor lying along x is
widened to 1.27 um and would leave notches in the band's RPM under rpm.2,
so the band's RPM is drawn as the union of all resistor extents.

The KLayout deck (capm.10) flags any diffusion, poly, li or metal1 under a
capm, so nothing but the plates is placed under the capacitors. Each
capacitor riser is placed clear of every other metal3 riser that crosses the
channel.

``devices.py`` has no row of several devices with separate drains, so the
block file draws its mirror rows itself (``mirror_row``) from the same
rules as ``mos``.

9.3 Ports
---------

Ports are labelled on the metal listed below, in the cell's own coordinates.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Position
   * - IREF
     - metal3
     - bottom edge, x = 0 to 0.8, up to the nfet gate bar
   * - VBN
     - metal4 (C_BN top plate)
     - top edge, x = 13.89 to 17.89
   * - VG1
     - metal4 (C_G1 top plate)
     - top edge, x = 47.39 to 51.39
   * - VCAS
     - metal4 (C_CAS top plate)
     - top edge, x = 80.89 to 84.89
   * - VB5
     - metal4 (C_B5 top plate)
     - top edge, x = 114.39 to 118.39
   * - VDD
     - metal1
     - pfet row tap, x = 14.1 to 78.9, y = 12.4 to 12.7
   * - VSS
     - metal1
     - nfet mirror tap, x = 1.7 to 9.5, y = 12.4 to 12.6
   * - S1R
     - metal3, 1.8 um high
     - over the S1R and D1R tracks, x = 1.2 to 118.5, y = 9.47 to 11.27
   * - MODE
     - metal1
     - SL's gate bar out to the left edge, x = 0 to 2.72, y = 23.22 to 23.72
   * - D1R
     - metal2
     - track from M2R's source to R_C2's head, x = 85.05 to 126.69, y =
       10.67 to 11.27

The merged bottom plate (metal3, x = 0 to 132.3, y = 31.1 to 62.9) is also
VSS and is the larger target for the core's ground.

9.4 Checks
----------

The block is checked by ``tests/cases/layout/blocks_c.toml`` with these
commands:

.. code-block:: sh

   build/venv/bin/python layout/allband_bias.py
   signoff run tests/cases/layout/blocks_c.toml --only drc,lvs -j 1
   signoff extract tests/cases/layout/blocks_c.toml allband_bias

The following table gives the result, from ``make block-cells`` on commit
38e10d3.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC (KLayout, Magic)
     - LVS
   * - allband_bias
     - 146.86 x 63.73
     - 9,359
     - clean
     - 29 devices and 10 ports match

In the extracted netlist M2R has its body on its source (d1r), and every
resistor has its schematic length (six at 14 um, six at 6.6 um, and 17.8,
60 and 140.9 um). In that of allband_cg, M1R and M2RA have theirs on s1r
and d1ra.

The block was also drawn from a copy of its netlist with MP2 at nf=36, MP4
at nf=7, M2RA at nf=4, MN0 and MN1 at w=12, R_C1 at l=120.5, R_CU at l=110,
R_A at l=7.5, R_AU at l=12 and C_CAS at 28 x 30 um, and passed both checks.
LVS failed, as it should, with C_G1's plates exchanged and with one R_A copy
at l=7.5. Note that LVS merges the six copies into one string, so an error
of under 1 % of the string in a single copy passes, and the copies' lengths
are read from the extracted netlist instead.

10. Core placement
==================

``layout/allband_core.py`` draws the cell ``allband_core`` from the five
blocks, C_IN, C_OUT, RD, the two bias replicas and the VB5 replica's
cascode, and writes
``build/gds/allband_core.gds`` (``make gds`` runs it). The blocks are placed
as sub-cells, and only straps, via stacks, the supply rings and the
substrate tie rings are drawn at the top level. Every placement is taken
from the ``Block`` that each block's ``draw`` returns, and the core's own
``draw`` returns a ``Block`` whose gates are the blocks' drawn gates keyed
by their instance paths in ``circuit/allband_core.spice``. The core
measures 605.9 x 390.4 um (0.237 mm2).

10.1 Floorplan
--------------

C_IN fills the upper left, with the decoupling block turned by 270 degrees
below it, so that its VSS spine runs along the bottom edge and its VDD spine
under C_IN. The CG stage sits right of C_IN at the top, with the inverter
below it, and both A ports face C_IN's top plate across a 9 um channel. The
combiner sits right of the CG stage at the top, with C_OUT below it and the
bias generator below C_OUT along the bottom edge. A band of 9 um above the
CG stage holds RD and the leads of X, C, B and P.

The following table gives the nets that are strapped at the top level.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawing
   * - A
     - metal4 from C_IN's top plate to the inverter's A band, and through a
       metal2 to metal4 stack in the channel to M1's source spine
   * - X
     - metal4 from the inverter's X port to a metal5 riser over the CG
       stage's left side, metal4 across the band to the top edge and to RD's
       plus head
   * - C
     - metal3 tab on C_G1's bottom plate to the top edge and RD's minus
       head, metal4 to the combiner's C_G5A plate
   * - B, P
     - metal2 leads to the top edge, B along the band to M6's gate
   * - OUT
     - metal2 from the combiner's right edge, metal3 down onto C_OUT's
       bottom plate
   * - VBN
     - replica riser on metal3 over M4's row to the right channel, the
       inverter's port through the left channel, both joined on metal3
       under the inverter and at the bias block's C_BN plate
   * - VB5
     - replica hub out on metal2 to a stack beside it, metal5 over C_G5A to
       the combiner's VB5 spine, metal2 down the right channel to the bias
       block's C_B5 plate
   * - MODE
     - metal2 from the gate bar of S1's inverter down the left channel to
       the bottom edge,
       metal5 from the switch gates down the right channel, joined under the
       inverter, and metal2 on down to the bias block's LG sink
   * - VG1
     - metal4 from the CG stage's port along the row gap and down the right
       channel, across to the bias block's C_G1 plate
   * - VCAS
     - metal3 from the CG stage's port down the left channel (metal2 under
       the inverter's A strap), metal4 under the inverter, metal2 up the
       right channel to the bias block's C_CAS plate
   * - S1R
     - metal4, 1.8 um wide, from the CG stage's port down the left channel
       beside VCAS (metal2 under the inverter's A strap), along the foot of
       the core and onto the bias block's metal3 port

The CG stage's VG1 port is a metal2 lead from the R_G1 foot to the block's
bottom edge. Its VCAS port is a metal3 lead from a via stack beside M2's gate
bar, which leaves the pocket and passes below M1's pocket to the block's left
edge. The drain strips rise on metal2 through M2's gate bar, so the gate bar
itself cannot take a via. Its S1R port is a metal4 lead from M1R's source bar
to the left edge, below the VCAS lead. M1R's current returns on S1R to the
replica resistors, so the core's run is 1.8 um wide. Its resistance, about
0.5 mm of metal with its vias, was estimated by hand from the sheet and via
resistances at 20 to 35 ohm, about 1 % of the 2.5 kohm copy of M1's divider
and near the sixfold image of M1's own source wiring (about 5 ohm). The
extraction is capacitance only, so no run holds it.

The X riser stands on the CG stage's empty left side, between M1's pocket and
M2's, and is kept off the MIM top plate of C_G1 (g1).

VDD (inner) and VSS (outer) are 3 um rings on metal5. The inverter's tap
bars and the CG stage's S1 tap reach the top of the rings through metal5
risers over the CG stage, and VSS dips to metal4 under the VDD ring. The bias
block's pfet tap is joined to the bottom of the VDD ring by three metal2
straps.

The inverter and the CG stage are each enclosed by a p-tap ring on li and
metal1, about 0.5 um outside the block. Both rings reach VSS through the CG
stage's VSS spine in the row gap. The top side of the CG ring has no metal1
where P and B cross it and under the B run, which lies right over it, so only
its tap and li are closed there.

10.2 Replicas
-------------

The VBN replica is drawn by ``mos`` (nf=2, body on source) in the slot of
M3's row, with its gate bar tied to its drain strip by via1. Its drain rises
on metal2 just above its drain bar, because the g3 bridge runs on metal3 at
the gate bars, and continues on metal3 past M4's drain bar.

The VB5 replica is drawn finger by finger in the slot that ``allband_comb``
returns, beside the pair's source and drain bars that it returns with it. Its source reaches the pair's source bar
on metal2, and its gate poly runs up past the pair's drain bar to a contact
of its own on a metal1 and metal2 hub, which is VB5. Its drain rises on
metal3 past the hub to the source of its cascode MC5, drawn by ``mos`` about
6 um above the pair's drain bar. MC5's drain reaches the hub's VB5 stack on
metal2, and its gate B's metal3 riser on metal3.

10.3 Checks
-----------

The core is checked with:

.. code-block:: sh

   make gds
   signoff run signoff/allband_core.toml --only drc,lvs -j 2
   signoff extract signoff/allband_core.toml allband_core

Magic's full rules and the kit's KLayout deck are clean, and LVS matches
the schematic (134 devices and 10 ports, run E6, ``JOBS=8 make signoff`` on
commit 38e10d3). The extracted capacitance of each RF net, split into the MIM
overlap, the top-level plates, the metal inside the blocks and the
top-level wiring against its budget, is tabled in ``doc/net_caps.rst``
(``make net-caps``), and the figures of every row on the schematic and on
the extracted core at the five corners in ``doc/views.rst`` (``make
views``). ``doc/layout.rst`` summarises both with the floorplan, the
matching and the checks. An earlier version of this section gave a wiring
column that was the total less the MIM overlap alone; it counted C_IN's
and C_OUT's plates and the metal inside the blocks as wiring, and is
replaced by that split.

With the X riser over the MIM plates, X carried a further 25 fF to n1 and
13 fF to g1, so the riser stands clear of them.

The function bench on the extracted core (``signoff run
signoff/allband_core.toml -j 2`` on commit 9989669) gives the following
high-gain transient gain at 500 MHz from a -40 dBm tone, against a limit of
at least 12 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
   * - tt
     - 17.86
   * - ss_cold
     - 19.14
   * - ff_hot
     - 15.78
