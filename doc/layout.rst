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
which is never committed. The scripts are:

.. list-table::
   :header-rows: 1

   * - File
     - Draws
   * - ``layout/devices.py``
     - the kit's devices (nfet and pfet rows with taps and dummies,
       res_high_po, cap_mim_m3_1, deep n-well pockets, via stacks), and the
       junction areas of each drawn transistor for the netlists
   * - ``layout/allband_inv.py``, ``allband_cg.py``, ``allband_comb.py``,
       ``allband_bias.py``, ``allband_decap.py``
     - one block each, with every size read from the block's netlist in
       ``circuit/``
   * - ``layout/allband_core.py``
     - the placement of the blocks, C_IN, C_OUT, RD and the two replicas
       drawn in the slots of M3's and M5's rows, the straps, the supply rings
       and the substrate tie rings

The devices and blocks are proven cell by cell in
``doc/layout_devices.rst``, which also gives each block's floorplan, ports
and traps.

The core measures 605.9 x 391.6 um, 0.237 mm2, against the 0.25 mm2
budget. ``signoff run signoff/allband_core.toml`` records the same area
(``allband_core.area_um2`` = 237261 um2, run E4).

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

``signoff run signoff/allband_core.toml`` in run E4 gave:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Magic DRC (full rules) and the kit's KLayout deck
     - no violation; density and antenna rules not run
   * - netgen LVS against ``circuit/allband_core.spice`` and its blocks
     - 131 devices and 10 ports match
   * - Extraction (capacitance only)
     - 15.8 pF of wiring and plate capacitance, no wire resistance
   * - Function row on the extracted core (transient HG gain at 500 MHz,
       -40 dBm, at least 12 dB)
     - 17.95 dB at tt, 19.24 dB at ss_cold, 15.85 dB at ff_hot
   * - Layout fault ``tests/faults/s2_gate_via_missing.patch`` (the via
       from S2's gate to MODE_B left out)
     - caught by LVS: 66 nets in the layout against 65 in the schematic

The verdict was SIGNOFF PASS. Run E4 is ``.ci/run``, which runs ``make
test``, on commit f869c36 in a clean clone; it builds the GDS and runs
``signoff run`` on both configurations. The function row's higher figures
than in run E2 (17.86 dB at tt then) come mostly from the tone benches,
which now read the output across the load, from RFOUT to the VSS pin.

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
``allband_wells`` beside the core in every run, on nets labelled in the
layout. The netlists' ad, as, pd and ps are those of the drawn rows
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

The core took most of the run's 9 min 28 s on one core. No net of the core
needed a diode. Magic prints no ratio for a net that passes, so the margins
are not in the log, but the reasons are in the drawing. The bias lines VG1,
VCAS, VB5 and VBN each reach a drain in the bias generator, which the rules
count as a discharge path. The AC-coupled gates of M3, M4, M5a and M5b carry
their coupling capacitors' metal3 bottom plates, but on gate areas of 36,
30, 7.4 and 7.4 um2. M1's gate, 0.9 um2, is the smallest under a plate, and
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
