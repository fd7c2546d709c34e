.. ---------------------------------------------------------------------------
.. layout.rst    the drawn allband core: floorplan, matching, checks, parasitics
.. ---------------------------------------------------------------------------

=====================
allband core layout
=====================

1. Cell
=======

The drawn cell is ``allband_core``: the inverter, the common-gate stage, the
combiner, the bias generator and the decoupling as sub-cells, with C_IN,
C_OUT and the damping resistor RD placed at the top level. L1 and L2 are not
drawn; the core's X, C, B and P pins reach them, and every run models them
as lumped inductors with a Q of 8 at 1 GHz.

``make gds`` draws it with gdstk and writes ``build/gds/allband_core.gds``,
which is never committed. The scripts are listed in the following table.

.. list-table::
   :header-rows: 1

   * - File
     - Draws
   * - ``layout/devices.py``
     - the kit's devices (nfet and pfet rows with taps and dummies, gates
       contacted at one or both ends, res_high_po, cap_mim_m3_1, deep n-well
       pockets, via stacks up to metal5), the junction areas and the gate
       resistance of each drawn transistor, and the helpers that every
       script shares: the one netlist reader, rectangles, cut arrays, labels,
       the ``Block`` record and the GDS writer
   * - ``layout/allband_inv.py``, ``allband_cg.py``, ``allband_comb.py``,
       ``allband_bias.py``, ``allband_decap.py``
     - one block each, with every size read from the block's netlist in
       ``circuit/``; each ``draw`` returns a ``Block`` with the cell, its
       ports, its slots and its drawn gates
   * - ``layout/allband_core.py``
     - the placement of the blocks, C_IN, C_OUT, RD and the two replicas
       drawn in the slots that the inverter and the combiner return, the
       straps, the supply rings and the substrate tie rings
   * - ``layout/gate_resistance.py``
     - nothing; it draws the core in memory and gives the gate resistance
       of each signal device (section 7)

The devices and blocks are proven cell by cell in
``doc/layout_devices.rst``, which also gives each block's floorplan, ports
and traps.

The core measures 605.9 x 390.4 um, 0.237 mm2, against the 0.25 mm2
budget. ``signoff run signoff/allband_core.toml -j 2`` on commit 9989669
records the same area (``allband_core.area_um2`` = 236550 um2).

2. Floorplan
============

.. image:: layout.png
   :alt: allband_core, all layers

The plot is made by ``make layout-png`` (``tools/layout_png.py``, run by the
Python that carries the klayout module, ``$PYTHON_EXE``).

The signal runs from left to right. RFIN enters on the left edge into C_IN,
which fills the upper left. The decoupling block lies below C_IN, turned so
that its VSS spine runs along the bottom edge. The CG stage sits right of
C_IN at the top, with the inverter below it; both face C_IN's top plate (A)
across a 9 um channel. The combiner sits right of the CG stage at the top,
with C_OUT below it and RFOUT on the right edge. The bias generator lies
along the bottom edge under C_OUT, with IREF and MODE. A band of 9 um above
the CG stage holds RD and the leads of X, C, B and P to the top edge, toward
L2 and L1. The CG stage's column is 101.44 um wide, and the lower right of
it, under C_G1, is empty: the LG switch S1 and its inverter sit on the
stage's left side.

VDD (inner) and VSS (outer) are 3 um rings on metal5. The inverter and the
CG stage are each enclosed by a p-tap ring. Every isolated p-well (M1, M2,
M6, S2 and the replicas M1R, M2RA and M2R) sits in its own deep n-well
pocket with an n-well ring on VDD.

3. Matching
===========

The following table gives each matched group of the plan's layout section,
as drawn.

.. list-table::
   :header-rows: 1

   * - Group
     - Drawn
   * - M3 and its VBN replica
     - one row: M3's two half rows of 4 um fingers around a 2.2 um slot,
       with the replica's two fingers of the same shape centred in the slot
   * - M3 and M4
     - M4's row mirrored above M3's, drain bars facing, so X is a comb of
       1 um metal2 straps between the rows
   * - M5a, M5b and the VB5 replica
     - one row, M5a and M5b alternating finger by finger, nine fingers on
       each side of a slot that holds the replica's finger of the same
       5.5 um shape
   * - R1 and R1b
     - single straight instances side by side, same orientation, plus heads
       on top, in one row between two dummies tied to VSS
   * - M1 and its VG1 replica
     - the same 1 um finger in the same orientation. M1R sits in its own
       pocket directly below M1's in the CG stage, centred on M1's fingers
       and 11.4 um from them, with its cascode M2RA below it. The copies of
       R_A and R_AU that set its source stay in the bias block, which the
       core net S1R reaches.
   * - Mirror pfets MP0 to MP4
     - one row of 81 fingers of 5 um with one dummy at each end, every
       device copying MP0's finger
   * - MN0 and MN1
     - one row with a dummy at each end

Every matched row ends in dummies. Each resistor is drawn as the one
straight instance that it is in the schematic, so no contact head is added
between segments. M1's replica resistors are six series copies in the
schematic and in the layout.

M1R was first drawn in the bias block, about 395 um from M1, where a
gradient across the core would move I1 while the mismatch samples, which
hold no gradient, could not show it (finding 27 of
``doc/design_review.rst``). M1R and M2RA now belong to ``allband_cg``, and
S1R, M1R's source, is a port of both the CG stage and the bias block.

4. Checks
=========

``signoff run signoff/allband_core.toml -j 2`` on commit 9989669 gave the
results in the following table. The LVS row is from run E6 (``JOBS=8 make
signoff`` on commit 38e10d3), after the VB5 replica's cascode and the LG sink
were drawn.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Magic DRC (full rules) and the kit's KLayout deck
     - no violation; density and antenna rules not run
   * - netgen LVS against ``circuit/allband_core.spice`` and its blocks
     - 134 devices and 10 ports match
   * - Extraction (capacitance only)
     - 15.8 pF of wiring and plate capacitance, no wire resistance
   * - Function row on the extracted core (transient HG gain at 500 MHz,
       -40 dBm, at least 12 dB)
     - 17.86 dB at tt, 19.14 dB at ss_cold, 15.78 dB at ff_hot
   * - Layout fault ``tests/faults/s2_gate_via_missing.patch`` (the via
       from S2's gate to MODE_B left out)
     - caught by LVS: 66 nets in the layout against 65 in the schematic
   * - Lock
     - failed: the lock holds the limits files of the balun variant,
       which this commit does not have

Every design check passed, and the verdict was SIGNOFF FAIL for the lock
alone. The same command in a clean clone of commit 9989669, with no lock
beside it, gave SIGNOFF PASS. In run E4 (``.ci/run``, which runs ``make test``, on commit f869c36
in a clean clone) the same configuration gave SIGNOFF PASS, with the
function row at 17.95, 19.24 and 15.85 dB.

Commit efcdba2 contacts the signal gates at both ends (section 7) and gives
M4 64 fingers of 3.125 um, and commit 9989669 keeps the metal2 of those rows
off each other. The following table compares the whole amplifier on the
extracted core at tt, from ``signoff sim signoff/allband.toml sparam
--corner tt -j 2`` and ``signoff sim signoff/allband.toml noise --corner tt
-j 2`` on commit 4ecc540 and on commit 9989669. The gain step is given
without and with its 20 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 4ecc540
     - Commit 9989669
   * - Worst S11, HG (dB)
     - -10.99
     - -10.61
   * - Worst S11, LG (dB)
     - -10.80
     - -10.46
   * - Lowest HG S21 (dB)
     - 17.41
     - 17.27
   * - Gain step (dB)
     - 5.73 (5.70 to 5.75)
     - 5.74 (5.67 to 5.76)
   * - HG average NF (dB)
     - 3.53
     - 3.58
   * - LG average NF (dB)
     - 4.33
     - 4.39

Neither run holds any gate resistance, because the model cards have none
and extraction is capacitance only. The losses come from the second gate
strap and its bar under every row, which add 14 fF from g3 to VSS and 15 fF
from g4 to VDD (section 5) and load A through C_A3 and C_A4, and from M4's
shorter fingers. On the schematic (``signoff sim signoff/allband.toml sparam
--corner tt -j 2 --schematic -D wire_load=circuit/allband_wires.spice``, with
M4 at nf=50 and at nf=64) the fingers alone take 0.05 dB off HG S21 and
move S11 by 0.01 dB.

The replicas M1R and M2RA were moved into the CG stage after run E2 (on
commit 39642a1). Before that commit was made, the moved layout was run
against the unchanged one on a copy of the project: the core was clean in
both decks and matched its schematic (131 devices and 10 ports), and the
rows of S11, HG S21, HG noise figure, LG compression and mu on the
extracted core at the five corners (``signoff sim`` without mismatch
samples) differed by 0.005 dB and 0.0001 or less. In extraction A lost
0.18 fF and X gained 0.38 fF, and 4.5 fF of A's capacitance that went to
VSS now goes to S1R. Run E4 holds the moved layout.

Commit fc8df29 takes the CG stage's VSS port as its whole metal1 strap, and
the core's row-gap lead now meets the strap's spine end, 75 nm from where it
was. ``signoff extract signoff/allband_core.toml allband_core`` before and
after differs in two capacitors only: X to VSS by 0.3 aF and VG1 to VSS by
10 aF. The figures of run E2 were not rerun for it apart from the CI run of
that commit, and DRC and LVS of the core are clean on it.

Extraction is capacitance only, so wire resistance is not in any extracted
run. Magic extracts the area part of each isolated p-well's junction with
its deep n-well but no sidewall; the sidewall remainder is in
``allband_wells`` beside the core in every run, on nets that
``allband_core`` names itself and the blocks label, so each has the same
name on the schematic and on the extracted core (``tests/test_reach.py``).
The netlists' ad, as, pd and ps are those of the drawn rows
(``tests/test_junctions.py``).

4.1 Antenna check
-----------------

signoff runs no antenna rules, so ``make antenna`` runs the kit's own check
in their place, in CI as part of ``make test``. ``tools/antenna.py`` reads
``build/gds/allband_core.gds`` into Magic with the kit's startup file,
extracts it and runs ``antennacheck`` with its debug output on
(``tools/antenna.tcl``). It writes Magic's log to
``build/antenna/allband_core.log`` and prints each violation with its net,
layer, ratio and limit. It fails on any violation, and also on a non-zero
exit of Magic, on a time-out after 30 minutes, and on any line of the log
that it cannot read (``tests/test_antenna.py``).

The rules are those of the extract section of the kit's Magic technology
file, which judges each layer on its own. The following table gives the
largest ratio to the connected gate area for a net that reaches no
diffusion. Sidewall is the drawn perimeter times the layer's thickness from
the same section.

.. list-table::
   :header-rows: 1

   * - Layers
     - Measure
     - Ratio
   * - poly
     - sidewall
     - 50
   * - licon
     - area
     - 3
   * - li
     - sidewall
     - 75
   * - mcon, via1
     - area
     - 3
   * - via2, via3, via4
     - area
     - 6
   * - metal1 to metal5
     - sidewall
     - 400

Diffusion on the net, a drain or an antenna diode, raises the limits of li,
the metals and the vias, but not those of poly and licon. The MIM layers
have no rule in the file, so a top plate counts through its metal4 alone.

Before the core, the check runs on two cells drawn by
``tools/antenna_cells.py`` whose result is known, so that a check that has
stopped seeing violations cannot pass the core. Both are a 1 um nfet with
200 um of metal1 on its gate, and the second also has a 0.69 x 0.69 um
antenna diode on the gate. The following table gives the run of ``make
antenna`` on commit 9d08495.

.. list-table::
   :header-rows: 1

   * - Cell
     - Expected
     - Found
   * - ``antenna_wire``
     - one violation
     - G on metal1, ratio 966.0 against 400
   * - ``antenna_diode``
     - none
     - none
   * - ``allband_core``
     - none
     - none

On the core as drawn before its gates were contacted at both ends and its
cut arrays became array references, the core took most of the run's 9 min
28 s on one core. On the redrawn core, Magic's hierarchical extraction of
the one-cut cells had not finished the check after 26 minutes, so
``tools/antenna.tcl`` flattens those cells as it reads the GDS (``gds
flatten true``), and the core's check then takes 4 min 30 s and again finds
no violation (``build/venv/bin/python tools/antenna.py`` on commit 240b0b6's
drawing). No net of the core needed a diode. Magic prints no ratio for a net that passes, so the margins
are not in the log, but the reasons are in the drawing. The bias lines VG1,
VCAS, VB5 and VBN each reach a drain in the bias generator, which the rules
count as a discharge path. The AC-coupled gates of M3, M4, M5a and M5b carry
their coupling capacitors' metal3 bottom plates, but on gate areas of 36,
32, 7.4 and 7.4 um2. M1's gate, 0.9 um2, is the smallest under a plate, and
its metal4 is mostly the top plate of C_G1, a 38.6 um square.

The antenna diode is drawn by ``diode`` in ``layout/devices.py`` and proven
in the one-device cell ``diode_w069`` (0.69 x 0.69 um, area 0.4761 um2,
perimeter 2.76 um). ``signoff extract`` gives it as
sky130_fd_pr__diode_pw2nd_05v5 with its anode on VSS, and ``signoff run
tests/cases/layout/devices.toml --only drc,lvs`` passes it in both checks
(run on the files of commit 7dc15f2). It is placed nowhere in the core. The
core's drawing is the same as on commit 4ecc540 in every shape and label,
and ``signoff run signoff/allband_core.toml --only drc,lvs`` on commit
8cb5dda passes DRC and LVS.

5. RF net capacitance
=====================

``make net-caps`` (``tools/net_caps.py``) on commit e3cc8e6 extracts the
core, the two one-device MIM cells and the inverter, CG and combiner blocks
alone, and splits each RF net's capacitance outside the MIM overlap into
the substrate capacitance of the top-level plates (C_IN's top plate on A,
C_OUT's bottom plate on OUT), what the net carries inside the blocks (device
strips, leads and the block capacitors' plates), and the top-level wiring,
which is the remainder. Its full record, with the method, the plate terms
and the largest coupling terms, is ``doc/net_caps.rst``; the following
table (fF) is copied from it.

.. list-table::
   :header-rows: 1

   * - Net
     - Rest
     - Top-level plates
     - Inside the blocks
     - Top-level wiring
     - Estimate
     - Budget
   * - A
     - 80.6
     - 32.7
     - 28.8
     - 19.2
     - 30
     - 40
   * - X
     - 144.3
     - 0.0
     - 112.5
     - 31.8
     - 15
     - 60
   * - C
     - 65.9
     - 0.0
     - 37.4
     - 28.4
     - 20
     - 60
   * - B
     - 58.3
     - 0.0
     - 33.8
     - 24.5
     - 15
     - 40
   * - P
     - 10.3
     - 0.0
     - 3.0
     - 7.3
     - 10
     - 40
   * - OUT
     - 671.8
     - 592.4
     - 66.7
     - 12.6
     - 612
     - 60

The top-level wiring of every RF net is within its budget (A 19 fF of 40, X 32 fF of 60, C 28 fF of 60, B 24 fF of 40, P 7 fF of 40, OUT 13 fF of 60).
The split is an estimate, since a block extracted alone has no top-level
metal over it. The metal inside the blocks was not in the schematic's
estimate: it is largest on X (112 fF, the comb of drain straps between M3's
and M4's rows) and on OUT (67 fF).

That record predates the gates contacted at both ends. ``signoff extract
signoff/allband_core.toml allband_core`` on commit 4ecc540 and on commit
9989669 gives the change of the capacitance that Magic extracts on each
net (all capacitors on the net, fF) in the following table.

.. list-table::
   :header-rows: 1

   * - Net
     - Commit 4ecc540
     - Commit 9989669
     - Change
   * - A (with C_IN's plate)
     - 4886.9
     - 4888.7
     - +1.9
   * - X
     - 144.3
     - 142.3
     - -2.0
   * - C
     - 241.3
     - 241.4
     - 0.0
   * - B
     - 58.3
     - 64.7
     - +6.4
   * - P
     - 10.3
     - 10.3
     - 0.0
   * - OUT (with C_OUT's plate)
     - 4457.3
     - 4449.6
     - -7.6
   * - g1 (M1's gate)
     - 170.1
     - 172.1
     - +2.0
   * - g3 (M3's gate)
     - 281.6
     - 296.9
     - +15.3
   * - g4 (M4's gate)
     - 275.1
     - 295.4
     - +20.2
   * - G5 (M5a's gate)
     - 63.4
     - 68.1
     - +4.7
   * - G5B (M5b's gate)
     - 65.9
     - 69.3
     - +3.3

The gates gain most, from their lower strap and bar: g3 14.2 fF to VSS and
g4 15.3 fF to VDD, B 5.2 fF to OUT (M6) and g1 1.6 fF to A (M1). X loses
2 fF, because the drain and source metal2 of the rows contacted at both ends
keep to opposite ends of the strips (X to VSS falls by 5.9 fF), and OUT
loses 7.6 fF for the same reason in the M5 pair.

6. Schematic against extracted
==============================

``make views`` (``tools/views.py``) on commit e789193 (run V3) runs every row's
bench at the five corners twice: on the schematic with the wire-load
estimate, and on the extracted core with the p-well sidewall junctions and
no estimate. Mismatch samples are left out. Its full record, with every
figure at every corner and the difference, is ``doc/views.rst``; the
following table is read from it. Worst is the direction in which the
figure nears its limit; for the gain step both ends are given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Schematic, worst corner
     - Extracted, worst corner
   * - Worst S11, HG (dB)
     - -11.54
     - -10.99
     - -10.73 (ff_cold)
     - -10.12 (ff_hot)
   * - Worst S11, LG (dB)
     - -10.98
     - -10.79
     - -10.68 (ss_hot)
     - -9.98 (ff_hot)
   * - Lowest HG S21 (dB)
     - 17.93
     - 17.41
     - 15.80 (ff_hot)
     - 15.73 (ff_hot)
   * - Gain step (dB)
     - 5.82
     - 5.74
     - 5.58 to 5.90
     - 5.45 to 5.86
   * - HG average NF (dB)
     - 3.46
     - 3.53
     - 4.28 (ff_hot)
     - 4.37 (ff_hot)
   * - LG average NF (dB)
     - 4.24
     - 4.33
     - 5.27 (ff_hot)
     - 5.38 (ff_hot)
   * - LG compression (dB)
     - 0.41
     - 0.40
     - 0.60 (ss_hot)
     - 0.60 (ss_hot)
   * - Lowest mu, HG
     - 1.108
     - 1.114
     - 1.062 (ff_cold)
     - 1.067 (ff_cold)
   * - Lowest mu', HG
     - 1.075
     - 1.068
     - 1.069 (ss_cold)
     - 1.067 (ss_cold)
   * - Lowest mu, LG
     - 1.107
     - 1.108
     - 1.063 (ff_cold)
     - 1.068 (ff_cold)
   * - Lowest mu', LG
     - 1.071
     - 1.069
     - 1.067 (ss_cold)
     - 1.068 (ss_hot)
   * - Transient HG gain (dB)
     - 18.17
     - 17.95
     - 16.03 (ff_hot)
     - 15.85 (ff_hot)
   * - Start-up (us)
     - 3.71
     - 3.85
     - 4.63 (ss_cold)
     - 4.80 (ss_cold)
   * - Output ripple (mV), as ``doc/views.rst`` rounds it
     - 0.001
     - 0.001
     - 0.002 (ss_hot)
     - 0.002 (ss_hot)
   * - Cancellation benefit (dB)
     - 1.88
     - 2.10
     - 1.58 (ff_cold)
     - 1.73 (ff_cold)

Supply power in HG at tt is 18.43 mW on the schematic and 18.43 mW
extracted. Every row is met on the extracted core at all five corners, and
the full ``signoff run`` of run E4, with the gain step's 20 mismatch
samples (5.70 to 5.75 dB at tt), agrees with these figures. Extraction
lowers the lowest HG S21 by 0.52 dB at tt and 0.07 dB at ff_hot, and brings
S11 up to 1.2 dB nearer its limit at ff_hot. Before the LG shunt was switched to VDD
(``doc/design_failures.rst``, note 6.2), extraction took 2 dB off HG S21 at
the band edge.
The views predate the gates contacted at both ends, whose effect at tt is
given in section 4.

7. Gate contacts and resistance
===============================

The model cards have no gate resistance (rgatemod = 0) and extraction is
capacitance only, so the gate resistance of the signal devices is set by
drawing. M1, M3, M4, M5a, M5b and M6 are contacted at both ends of every
finger, and the architecture (section 5, Budgets) holds M3 and M4 to 2 ohm
each.

A row drawn by ``mos`` or ``pocket`` with ``gate_ends=("top", "bottom")``
has a second poly strap and metal1 gate bar below the diffusion, and metal1
ties join the two gate bars beyond the row ends. Its sources join on a
metal2 bar below the lower gate bar, over the body tap, which keeps its
place, so a pocket's well is the same as with one contacted end and
``circuit/wells.py`` still describes it. The metal2 of the drains and of the
sources covers only 0.75 um of each strip at its own end, so the two never
run side by side. Dummies are tied to their source strip on li under the
lower gate bar. M3's two half rows are tied at their outer ends only, clear
of the VBN replica in the slot. M5a and M5b alternate finger by finger, so
no strap can join either set: every finger has a poly head of its own at
each end, in two levels on each side (M5a inner above the row and outer
below it, M5b the other way round), and the bars of each device are tied
beyond its own end of the row.

``gate_resistance()`` in ``layout/gate_resistance.py`` draws the core in
memory and returns each signal device's gate resistance in ohms, keyed by
its instance path in ``allband_core`` as the netlists name it (such as
``xinv.xm3``). ``gate_drawings()`` returns the drawn gates themselves and
``table()`` the parts below; run as a script, the module prints the table.
Each finger is a distributed line of Rsh Wf / L, with Rsh the kit's 48.2
ohm/sq, fed at each contacted end through the poly run of gate length from
the diffusion edge to the contact and through its share of that end's licon
(152 ohm each) and mcon (9.3 ohm each) cuts, the values of the extract
section of the kit's Magic technology file. With end resistances R1 and R2
the finger gives R1 a + Rf (a / 2 - 1 / 6), a = (R2 + Rf / 2) / (R1 + R2 +
Rf), which is Rf / 12 with ideal ends and R1 + Rf / 3 with one end. The
fingers and rows of a device are in parallel, and the metal bars are taken
as ideal.

The following table gives the result of ``build/venv/bin/python
layout/gate_resistance.py`` on commit 9989669, with M4's row from the same
command on commit 1ba1c19, where M4 has 54 fingers. The runs are those of the
upper and the lower end, and the licons are counted at each end.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width (um)
     - L (um)
     - nf
     - Ends contacted
     - Poly run (um)
     - Licons
     - Distributed poly (ohm)
     - With runs (ohm)
     - Total (ohm)
   * - xcg.xm1 (M1)
     - 1.000
     - 0.15
     - 6
     - 2
     - 0.20, 0.20
     - 6, 6
     - 4.46
     - 9.82
     - 23.26
   * - xinv.xm3 (M3)
     - 4.000
     - 0.15
     - 60
     - 2
     - 0.20, 0.20
     - 74, 74
     - 1.79
     - 2.32
     - 3.41
   * - xinv.xm4 (M4)
     - 4.000
     - 0.15
     - 54
     - 2
     - 0.20, 0.20
     - 67, 67
     - 1.98
     - 2.58
     - 3.79
   * - xcomb.xm5a (M5a)
     - 5.500
     - 0.15
     - 9
     - 2
     - 0.20, 0.67
     - 9, 9
     - 16.36
     - 23.82
     - 32.82
   * - xcomb.xm5b (M5b)
     - 5.500
     - 0.15
     - 9
     - 2
     - 0.67, 0.20
     - 9, 9
     - 16.36
     - 23.82
     - 32.82
   * - xcomb.xm6 (M6)
     - 5.000
     - 0.15
     - 20
     - 2
     - 0.20, 0.20
     - 24, 24
     - 6.69
     - 8.30
     - 11.67

The architecture's 2 ohm budget for M3 and M4 (section 5, Budgets) counts the
distributed poly, R = Rsh Wf / (12 L nf) with both ends contacted. By it M3 is
at 1.79 ohm and M4 at 1.98 ohm, within 2 ohm. M4's 50 fingers of 4 um gave
2.13 ohm, so M4 has 54 fingers of 4 um (216 um). 64 fingers of 3.125 um
at the old 200 um met the budget too, at 1.31 ohm, but cost 0.07 dB of HG
noise figure at ff_hot on the schematic, because the narrower finger moves
the model's width terms (``doc/design_failures.rst``, note 8.5). The poly run
of 0.2 um to each strap adds about 0.5 ohm to both, and the licons about
another ohm, so with the runs and cuts counted M3 carries 3.41 ohm and M4
3.79 ohm, which the budget does not count. The total column is the one that the
noise run with the resistances inserted into the extracted netlist uses
(``make gate-resistance``, ``doc/gate_resistance.rst``), so the noise figure
that it gives counts the runs and cuts as well.

8. GDS size
===========

Every cut array of 16 cuts or more (the MIM capacitors' via3, the via
stacks, the licon and mcon columns of the long strips) is written as one
array reference to a one-cut cell, because a gdstk repetition on a polygon
is written to GDSII as that many polygons. signoff flattens the layout
before Magic and netgen read it, so extraction and LVS see every cut in the
cell that holds its metals, as before. The following table gives each file
that ``make gds`` writes, on commit 4ecc540 and on commit 9989669, as bytes
on disk and as polygons once flattened (gdstk's ``flatten`` of the top
cell).

.. list-table::
   :header-rows: 1

   * - Cell
     - Bytes, 4ecc540
     - Bytes, 9989669
     - Polygons, 4ecc540
     - Polygons, 9989669
   * - allband_core
     - 56,144,728
     - 1,843,826
     - 877,220
     - 877,368
   * - allband_inv
     - 9,016,600
     - 257,536
     - 140,879
     - 141,342
   * - allband_decap
     - 4,438,356
     - 970,558
     - 69,346
     - 69,346
   * - allband_bias
     - 1,969,894
     - 278,858
     - 30,772
     - 30,772
   * - allband_cg
     - 816,888
     - 151,974
     - 12,755
     - 12,786
   * - allband_comb
     - 651,764
     - 135,550
     - 10,177
     - 9,917
   * - mim_w212
     - 17,910,286
     - 650
     - 279,845
     - 279,845
   * - mim_w50
     - 984,526
     - 650
     - 15,380
     - 15,380
   * - nfet_moscap
     - 144,528
     - 53,206
     - 2,255
     - 2,255
   * - nfet_w160_l015
     - 94,462
     - 82,564
     - 1,472
     - 1,472
   * - pfet_w120_l015
     - 71,614
     - 62,788
     - 1,115
     - 1,115
   * - pfet_w30_l05
     - 26,726
     - 21,478
     - 413
     - 331
   * - nfet_pocket
     - 23,382
     - 8,876
     - 360
     - 360
   * - nfet_dummies
     - 19,516
     - 19,516
     - 301
     - 301
   * - res_w573_l93
     - 14,268
     - 3,004
     - 219
     - 219
   * - res_w573_l081
     - 14,270
     - 3,006
     - 219
     - 219
   * - nfet_w8_l018
     - 7,142
     - 7,142
     - 107
     - 107
   * - nfet_w2_l015
     - 3,814
     - 3,814
     - 55
     - 55
   * - res_w035_l50
     - 2,620
     - 2,620
     - 37
     - 37
   * - nfet_both_ends
     -
     - 21,118
     -
     - 326
   * - nfet_pocket_both_ends
     -
     - 14,630
     -
     - 301

``time make gds`` took 2.4 s on commit 9989669, against 48 s on commit
4ecc540, most of which went into the polygons of the MIM arrays.
