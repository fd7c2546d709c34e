.. ---------------------------------------------------------------------------
.. design_review.rst    review findings on the allband plan
.. ---------------------------------------------------------------------------

=========================
allband plan review table
=========================

1. Scope
========

The plan was reviewed once, before design work, by reading and hand
calculation against the kit's model cards and the reference article. Nothing
was simulated in that review. The findings below are restated in the
project's terms, each with its severity (B blocks a specification row, M costs
margin, m is minor), the fix taken and the test or run that covers it.
Where a covering run is still open, its row in ``signoff/pending`` says so.
The failing cases in section 2 are the review's hand calculations. Figures in
its Fix column come from run S of ``README.md`` (``make signoff`` on commit
02d1559) and ``make op`` on the same commit, except the decoupling's 152 pF,
read from a one-off AC run of ``circuit/allband_decap.spice`` at tt, and C's
load between modes, from ``benches/blocks/comb.sp`` at tt.

2. Findings
===========

The following table lists the findings in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 1
     - The CG stack does not fit under VDD. With 1 mA in a 750 ohm R_A the
       input node sits at 0.75 V, and M1 at the gm/ID that the match needs
       wants VG1 and VCAS of 1.8 to 2.3 V at tt.
     - B
     - Node A at 0.30 to 0.35 V with I1 of 0.6 to 0.8 mA. M1 and M2 share an
       isolated p-well tied to A, so neither sees body effect from A. The
       stack inequalities are checked at tt and ss_cold, where VCAS is still
       2 mV over its VDD - 0.2 V ceiling (open with the corners).
     - ``make op`` (operating-point table, ``doc/operating_point.rst``);
       function, compression, S21 and S11 rows at every corner
   * - 2
     - Bias currents follow thresholds. A tied-gate inverter and a combiner
       biased from its DC level change current several-fold between
       ss_cold and ff_cold.
     - B
     - Every current is mirrored from IREF. The inverter has split,
       AC-coupled gates: M3 takes VBN from a 1/30 replica and M4 self-biases
       through RB. M5a and M5b take VB5 from a 1/45 replica through their
       own resistors.
     - ``make op`` at tt and ss_cold (branch currents); compression at
       ss_cold; noise at ss_hot
   * - 3
     - The input shunt capacitance exceeds 0.9 pF once C_IN's metal-3 plate
       (0.66 to 0.86 pF for 100 pF) and the inverter's Miller input are
       counted, which puts S11 near -9.4 dB at 1.2 GHz.
     - M
     - C_IN is 90 pF with its bottom plate on RFIN. The plates of C_IN and
       C_OUT, and those of the blocks' own MIM capacitors, are in
       ``circuit/allband_wires.spice`` and follow the kit's MIM corner. The
       inverter's input came out at 0.57 pF (see section 3, item R3).
     - sparam rows (``s11_high_gain``, ``s11_low_gain``) at all five corners,
       tabled in ``doc/corners.rst``
   * - 4
     - In-band supply bounce. 40 pF with 7.1 ohm behind 2 nH resonates at
       563 MHz and lets the current-reuse inverter move Rin to 84 to 91 ohm.
     - M
     - 152 pF of nfet MOS decoupling behind 3.7 ohm, 32 damped branches in
       ``circuit/allband_decap.spice``. Every RF bench carries both bond
       wires.
     - stability, sparam and quiet benches, all with the bond wires of
       ``benches/board.spice``
   * - 5
     - The noise shares do not close: R1 is held to 650 to 800 ohm by
       headroom, and the reference's simplified R1 term leaves out the CS
       path.
     - M
     - Budget restated at F - 1 of 1.05 at tt. R1 on the full VDD. The model
       is to be built from simulated block parameters, not from the printed
       closed forms. The 3.3 dB stretch row is named at risk. The schematic
       reads F - 1 of 1.26 at 500 MHz, the inverter 0.33 over its share.
     - ``nf_high_gain`` at every corner; noise breakdown at tt
       (``doc/noise_breakdown.rst``); ``model_agreement`` (pending)
   * - 6
     - S2 passes a node near 0.8 V. A plain nfet there has about 0.04 V of
       overdrive at ss_cold and its pole with M5b's gate falls inside the
       band, cutting the gain step by mode.
     - M
     - C_G5 is split into a half for M5a and a half for M5b. S2, in its own
       isolated p-well, sits on the C side of M5b's half, at 0.68 V rather
       than at the gate bias, and S4 grounds its far node in LG. A switched
       dummy (C_D with S3) takes M5b's place on C in LG, so C's load stays
       within 1 fF between modes.
     - ``gain_step`` at all five corners (``doc/corners.rst``) and in 20
       mismatch samples;
       ``s11_low_gain``
   * - 7
     - A single fine-step start-up run would take 5 to 20 minutes a corner
       and about 5 GB.
     - M
     - A coarse power-up run at 0.5 ns steps for settling and power, and a
       short quiet run at 10 ps steps after a current kick. Benches save
       only the nodes they need.
     - startup and quiet rows; per-bench CPU times in
       ``doc/cpu_times.rst``; CI wall time printed by ``.ci/run``
   * - 8
     - The gain step is 6.0 dB by construction, so the margin to 7 dB is
       only 1 dB.
     - m
     - Target stated as 6.0 dB. R1b may be set above R1 to centre it.
     - ``gain_step`` with its 20 mismatch samples
   * - 9
     - The MODE pin has no default. At mid-level S1 is half on and the
       MODE inverter draws current.
     - m
     - A weak pull-down in ``allband_comb``, so an open pin selects high
       gain.
     - ``s21_open_db`` printed by the sparam bench next to ``s21_hg_db``

3. Review of the integration changes
====================================

The inverter changed at integration: its gates are driven fully, a 129 ohm
load to AC ground sets its gain, its devices are 160 and 120 um, and its
current rose to about 4.1 mA. That change was reviewed once more, against the
specification and the plan only, by reading the netlists, hand calculation and
ngspice runs on copies of the decks of commit 3706e1b at the five corners and
at several crossings (ss with low R and C at -20 C among them). The figures
of the failing cases come from those runs. Start-up was not rerun in that
review. The S11 after the fix of R1 is from run S (commit 02d1559). The
following table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - The load's MOS capacitor (four 200/5 um nfets from the resistor to
       VSS) left inversion at ss_cold, where X is 0.48 V: 19 pF instead of
       34 pF. A rose 3 dB below its corner, and S11 at 50 MHz reached
       -8.7 dB at ss, -20 C, low R and C, once the kit's channel resistance
       (acnqsmod) was counted.
     - B
     - A 34 pF MIM (130 x 130 um) with its bottom plate on VSS replaces the
       MOS capacitor. S11 at ss_cold went from -10.4 to -12.4 dB.
     - ``s11_high_gain``, ``s11_low_gain`` at every corner; the crossing at
       ss, low R and C (``make crossings``)
   * - R2
     - The high-gain noise figure is 4.67 dB at ff_hot. The inverter
       contributes 0.94 to F - 1 there, 0.29 of it M3's flicker noise,
       whose corner lies near 280 MHz at ff_hot. The breakdown at 500 MHz
       alone hides it. Without M3's flicker noise the row reads 4.22 dB.
     - B
     - Open with the corners: more gate area for M3, or more of the
       inverter's gm from M4, whose flicker share is 0.0006.
     - ``nf_high_gain``, met at five corners on the schematic (run a09d4fa)
       and on the extracted core (run E2); see finding 11
   * - R3
     - The inverter's input is 0.55 to 0.59 pF against the plan's 0.35 pF,
       75 fF of it the coupling capacitors' bottom plates, which reach A
       through the 5 pF. With C_IN's plate the input node passes the
       1.15 pF budget, yet S11 at 1.2 GHz holds (-12.2 dB at worst), because
       the gm-boost loop with L2 cancels most of the shunt susceptance.
     - m
     - The inverter's input is restated at about 0.6 pF, and the netlist's
       comment corrected. Extracted S11 will be judged against that figure.
     - ``s11_high_gain``, ``s11_low_gain``
   * - R4
     - RB and RBN are 51 kohm, not the 470 and 190 kohm the netlist's
       comments gave, so the gate corners are 0.6 and 3 MHz. Their noise adds
       about 0.01 to the band-averaged F - 1.
     - m
     - Comments corrected. The values stand, for the start-up row.
     - ``startup``; ``nf_high_gain``
   * - R5
     - The depleted MOS capacitor was nonlinear in the low band: second
       harmonic at the output -26.9 dBc against -30.1 dBc with an ideal
       capacitor, LG at -20 dBm, 50 MHz, ss_cold.
     - m
     - Removed with R1.
     - ``compression_low_gain``; the model's IIP3 and cable records
       (pending)

Checked and found sound in the same review: the inverter's current and X's
headroom at ss_cold (3.64 mA, 0.37 V above Vdsat) and ff_hot (4.92 mA); the
self-bias loop through RB (one crossover at 0.4 to 0.7 MHz, 65 degrees of
phase margin or more); the gm-boost loop (loop gain above 1 only below 26 to
55 MHz, with more than 130 degrees of margin); mu, which is set at 10 MHz by
the coupling capacitors; and the supply power, 17.3 mW at tt (22.6 mW at
ff_cold, where the specification sets no limit).

4. Findings on the first landing and the changed plan
=====================================================

The first landing was reviewed by simulation at the corners (findings 10 to
15), and the changed plan for layout, stability and noise by reading against
the kit's files (findings 16 to 20). The following table gives each finding
with the fix taken and the run that covers it. Figures are from run
a09d4fa (``make signoff`` on that commit, on the schematic) unless another
run is named. Run E2 is ``make test`` on commit a2887cb, which builds the
drawn core and runs ``signoff run`` on both configurations on its
extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 38 24

   * - No.
     - Failing case
     - Sev.
     - Fix and status
     - Covered by
   * - 10
     - The gm-boost loop through X, L2 and C is nearly undamped above the
       band. With 60 fF more on X and C at ff_cold, mu' fell to 1.019 at
       8.9 GHz.
     - B
     - A 186 ohm res_high_po across L2, inside the core from X to C, damps
       the loop. The stability bench prints mu and mu' of each mode with the
       frequency of each minimum. The loaded run gives mu' 1.066 (HG) at
       10 GHz, and the five corners 1.066 or more. On the extracted core the
       loaded run gives mu' 1.0637 or more (ss_cold, HG, 8.4 GHz) and mu
       1.0672 or more (ff_cold, HG, 10 MHz) at all five corners, and 1.0649
       and 1.0672 at ff_cold (commit 7b2b4cd).
     - ``mu_high_gain`` and ``mu_low_gain`` at five corners; ``make
       stability-loaded``; ``signoff sim signoff/allband.toml
       stability_loaded --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out
       build/records/stability_loaded``
   * - 11
     - HG noise figure 4.67 dB at ff_hot against 4.5 dB.
     - B
     - M4 widened to 200 um, M3 to 240 um at the same current, RL raised
       for more CS-path gain, A set by a divider. 4.25 dB at ff_hot and
       3.44 dB at tt, so the row is met. The 4.1 dB design margin is missed
       by 0.15 dB after three recorded attempts
       (``doc/design_failures.rst``, note 5.7). On the extracted core (run
       E2) it is 3.53 dB at tt and 4.38 dB at ff_hot, inside the limit.
     - ``nf_high_gain`` at five corners; ``make noise-breakdown`` at tt and
       ff_hot
   * - 12
     - allband_core held the ideal wire-load capacitors, and Magic extracts
       no isolated p-well sidewall, so the extracted runs would lose it.
     - B
     - allband_core holds kit devices only. The wire-load estimate is the
       subcircuit ``allband_wires``, loaded by the configuration's
       ``wire_load`` (``circuit/allband_wires.spice`` on the schematic,
       ``circuit/allband_wires_none.spice`` once extracted). The p-well
       sidewalls sit in ``allband_wells`` beside the core in every run,
       on nets that ``allband_core`` names itself (finding 50). The same
       figures came out to the last digit before and after the move
       (``make tt`` on commit 160f3c8).
     - LVS of the drawn core (run E2: 131 devices and 10 ports match); every
       bench
   * - 13
     - Replicas did not share their devices' fingers, VCAS was 2 mV over its
       ceiling at ss_cold with MP4 3 mV from saturation, and A fell below
       0.30 V.
     - M
     - M1's replica is one of its six 1 um fingers, cascoded by three of
       M2's fingers, on six series copies of R_A and R_AU. M2's replica is
       one of its 18 fingers, and M3's two of its 60. Every bias pfet copies
       MP0's 5 um finger. At ss_cold VCAS is 1.504 V and MP4 has 61 mV of
       margin, and A lies from 0.300 to 0.360 V over the corners. Still open:
       M5's replica is a 2.2 um finger against M5's 5.5 um, and VG1 is
       12 mV over its ceiling at ss_hot (note 5.5).
     - ``make op`` (``doc/operating_point.rst``, five corners)
   * - 14
     - HG S21 was taken against board ground, and the attenuator test ran
       only at 290 K.
     - m
     - S21 is taken across the load. The 6 dB attenuator at 85 C reads
       6.704 dB against 6.70 dB.
     - sparam bench; ``tests/test_noise.py``
   * - 15
     - The README lacked the one-bench command, the corner table and the
       inductors' realisation, and the device chart showed off-region
       leakage.
     - m
     - README sections 2 and 5 carry them. The chart covers moderate and
       strong inversion only and marks each main device's operating point.
     - ``make tables`` (``devices/gmid.png``)
   * - 16
     - Replica bodies on their own sources need deep n-well pockets, and a
       full explicit well junction would count Magic's area part twice.
     - B
     - M1R, M2RA and M2R each sit in a pocket on their own source. Only the
       sidewall part stays explicit (``allband_wells``); the area part is in
       the wire-load estimate for the schematic alone.
     - LVS of the drawn core (run E2)
   * - 17
     - Magic reports res_high_po as the drawn body plus 0.16 um, under
       width-specific names.
     - B
     - Each width was pushed through ``signoff extract``. Magic names
       ``res_high_po_5p73`` and the like, and reports the resistor-marker
       length, so the marker is drawn exactly the schematic's l.
     - ``doc/layout_devices.rst``; LVS of 13 one-device cells
   * - 18
     - The input's shunt capacitance exceeded its budget before wiring.
     - B
     - A's wiring budget is 40 fF. C_IN grew to 104 pF for the match at
       50 MHz, and its plate is in the estimate. Worst S11 is -10.44 dB on
       the schematic. On the extracted core (run E2) the worst S11 is
       -10.01 dB (HG) and -9.89 dB (LG), both at ff_hot, and A carries 19 fF
       of top-level wiring against its 40 fF budget (``make net-caps``).
     - ``s11_high_gain``, ``s11_low_gain`` at five corners
   * - 19
     - The noise levers cost input capacitance, supply power and S2's
       overdrive.
     - B
     - The levers taken are M4's and M3's width, RL, and A's divider, with
       M1 and C_IN re-sized for the match. Supply power at tt is 18.0 mW.
     - ``nf_high_gain``, ``s11`` rows, ``power_high_gain``
   * - 20
     - R1 and R1b drawn as series segments gain a contact head per segment
       while LVS still passes.
     - M
     - The device module draws every resistor as one straight instance.
       R1 and R1b are both 600 ohm single instances. M1's replica resistors
       are six series copies in the schematic as well, so both views agree.
     - LVS of the drawn core (run E2)

5. Review of the changed architecture
=====================================

The changed architecture (the damping resistor, the re-sized inverter, A's
divider, the cascoded replicas and the layout plan) was reviewed once more by
a reviewer who had only the specification, the plan and a summary of the
changes, not the netlists. It ran small ngspice decks of its own on the kit's
models with the plan's stated values, and read the kit's Magic technology
file and netgen set-up. The following table lists its findings, numbered on
from the plan's, with the disposition of each. Figures in the Fix column are
from run a09d4fa unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix and status
     - Covered by
   * - 21
     - Magic reports every res_high_po as its length plus 0.16 um, so a
       marker drawn at the schematic's 2 um would extract at 2.16 um and
       fail LVS on netgen's 1 % tolerance.
     - B
     - Not a fault. Magic measures the body as the resistor marker less
       0.08 um at each end, then adds 0.16 um, so a marker drawn exactly the
       schematic's l extracts at that l. The one-device cells (l = 0.81, 9.3
       and 50 um) and the CG cell (l = 6.6, 9.3, 14 and 100 um) extract at
       their schematic lengths and match.
     - ``make device-cells``; ``make block-cells`` (``doc/layout_devices.rst``)
   * - 22
     - At -20 dBm in LG at ss_hot, M1 swings from 0.13 to 0.96 mA on about
       0.52 mA of bias and leaves saturation at the current peak, which
       explains the 0.88 dB compression.
     - M
     - Open after three recorded attempts (note 5.4 of
       ``doc/design_failures.rst``): R1b equal to R1 (0.880 dB), 17 % more
       I1 (0.928 dB), and M6 widened to 100 um (0.77 dB, kept). A fix must
       raise M1's drain and I1 together, with VCAS's ceiling held. M1's DC
       margin in the operating point is 0.104 V at ss_hot. The row is met:
       0.59 dB at ss_hot on the extracted core (run E2), since the LG switch
       moved to VDD and B sits 0.17 V higher in LG. M1's current swing
       at the peak was not simulated again.
     - ``compression_low_gain`` at five corners; ``make op``
   * - 23
     - VG1 is 1.522 V at ss_hot, over its 1.51 V ceiling, and MP3 there
       gives 87 uA instead of 100 uA, so I1 follows the supply.
     - M
     - Open after three recorded attempts (note 5.5): M1's fingers at
       0.8 um, at 1.2 um with a lower inverter gain, and at 1.2 um on the
       circuit of commit 692cc01. Each wider finger lowers VG1 (1.474 V at
       ss_hot) but raises gm1 and costs S11 at ff_cold (-9.60 dB on the
       schematic), so
       none was kept. The reviewer's other levers, a level shift so that
       MP3's drain sits 0.3 V below VDD or a reference diode at the same
       VSD, were not tried. No row depends on it; I1 at ss_hot is 0.527 mA
       (``make op``).
     - ``make op`` (VG1 and MP3 margin at five corners)
   * - 24
     - The shunt capacitance at A and RFIN is about 1.6 pF at ss against the
       1.15 pF budget (inverter about 0.8 pF, C_IN's plate 0.68 pF), so about
       0.2 pF of extraction excess would take S11 to -9.65 dB.
     - M
     - Closed by the extracted runs. C_IN rose to 104 pF for the match at
       50 MHz (note 5.6), above the plan's 90 pF, and the budget is restated
       at the figures above. The drawn core puts 19 fF of top-level wiring
       on A against its 40 fF budget (``make net-caps``), and the worst S11
       on the extracted core is -10.01 dB (HG) and -9.89 dB (LG), both at
       ff_hot, inside the -9 dB limit at every corner (run E2).
     - ``s11_high_gain``, ``s11_low_gain`` at five corners, extracted
   * - 25
     - R_AU costs noise: the shunt share of F - 1 is 75 ohm over 421 ohm,
       0.178, where R_A alone at 617 ohm for the same A gives 0.122, about
       0.09 dB at ff_hot, and R_AU draws 0.24 mA.
     - M
     - Not taken. With R_A alone, A spans the resistor corner, 15 % each way,
       and leaves its 0.30 to 0.40 V window at ff_cold (note 5.2). The
       divider buys the window at the cost named.
     - ``nf_high_gain``; ``make op`` (A at five corners)
   * - 26
     - Stability was shown with the inductor's allowance at ff_cold only.
     - M
     - The loaded stability bench was run at all five corners with 60 fF
       more on X and C: mu' is 1.0595 or more (ss_cold, HG, at 9.4 GHz) and
       mu 1.063 or more. On the extracted core, mu' is 1.0637 or more
       (ss_cold, HG, 8.4 GHz) and mu 1.0672 or more (commit 7b2b4cd).
     - ``signoff sim signoff/allband.toml stability_loaded --corner CORNER``
       at five corners on commit 2ce5316 (schematic); the same with all five
       corners and ``--out build/records/stability_loaded`` on commit
       7b2b4cd (extracted); ``make stability-loaded``

The reviewer checked and found sound the damping resistor's value (181 to
186 ohm, 12 times L2's reactance at 1.2 GHz, parallel Q near 2 at 7 GHz),
the MIM values, the inverter's current and gain at three corners, X's room
for M3's swing at ss_cold, the divider's Thevenin figures, the decoupling's
damping and the MIM and decoupling area of about 0.14 mm2.

6. Findings on the drawn core
=============================

The drawn core was reviewed by reading its extraction
(``build/extracted/allband_core.spice`` from ``make net-caps``) against the
blocks extracted alone, and by removing groups of extracted capacitors from
a copy of the sparam deck of run E (``make test`` on commit 692cc01, before
the LG switch moved) at tt and running it again with ngspice, with
nodes probed at 50 MHz, 500 MHz and 1.2 GHz. The copies and their results
are not committed; the figures are quoted here. The following table gives
the findings, numbered on.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix and status
     - Covered by
   * - 27
     - The plan draws M1 and its VG1 replica side by side. M1R is drawn with
       M1's finger shape, but in the bias block at the bottom edge, far
       from M1 in the CG stage, so a gradient across the core moves I1.
     - m
     - Fixed. M1R and its M2RA cascode are drawn in the CG stage, M1R in
       its own pocket directly below M1's, centred on M1's fingers, and
       M2RA below it. The R_A and R_AU copies stay in the bias block, and
       S1R, M1R's source, is routed between the two blocks. The circuit is
       unchanged, and the operating point at ss_hot and ss_cold is the
       same to every printed digit.
     - ``doc/layout.rst``, section 3; ``make block-cells``; LVS of the
       drawn core
   * - 28
     - HG S21 on the extracted core falls from 17.94 to 17.14 dB at 500 MHz
       and from 17.14 to 15.17 dB at 1.2 GHz against the schematic (tt). The
       loss is at B (gain from the source to B 7.16 against 5.14 at
       1.2 GHz), not at A, X or C. In HG the LG shunt branch still hangs on
       B: R1b in series with C_S1, whose two plates are one node at RF, and
       that node carries about 160 fF once drawn, against the 73 fF plate of
       the estimate. 55 fF of it comes from the top level: the inverter's
       VDD and VSS risers, two 3 um metal5 straps that cross the whole of
       C_S1's top plate, and the VG1 run beside it. Removing those
       55 fF from the extracted deck gives 15.85 dB at 1.2 GHz; removing all
       capacitance of the branch node gives 18.0 dB.
     - M
     - Fixed. S1 is now a 60 um pfet from R1b's foot to VDD, driven by a
       local inverter from MODE, and C_S1 is gone, so in HG only S1's off
       drain hangs behind R1b (``doc/design_failures.rst``, note
       6.2). The extracted lowest HG S21 is 17.39 dB at tt and 15.70 dB at
       ff_hot (run E2), 0.53 and 0.07 dB under the schematic (run V2,
       ``make views`` on commit 7b2b4cd).
     - ``s21_high_gain``; ``make views`` (``doc/views.rst``)

7. Findings on the drawn core, the model and the datasheet
===========================================================

The drawn core, the model and the datasheet were reviewed on commit 4ecc540:
a clean clone ran ``.ci/run``, one review read the netlists, benches,
configurations, model and records and ran copies of benches on the
extracted core, a second recomputed the headline figures with its own decks,
and a third ran ``make gds`` and ``make tt`` from a fresh clone. The
following table gives its findings, numbered on, with the fix taken and the
run that covers it. Unless named otherwise, the figures in the Fix column
are from ``signoff sim signoff/allband.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` on the extracted core on commit 1ba1c19.
Findings 31 to 33 belong to the model and its records, which are rebuilt
from device terms after this change, and are not fixed here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix and status
     - Covered by
   * - 29
     - L1 is 42 nH with no capacitance, which no spiral of this process can
       be with its self-resonance above the band. With 0.3 pF from B and P
       to VSS, HG S21 falls to 11.58 dB at tt and 10.19 dB at ff_hot and the
       gain step to 3.92 dB.
     - B
     - Fixed. L1 is two of the kit's ind_05_220 spirals in series with
       1.9 ohm more for a Q of 8 at 1 GHz, and L2 a 2 nH coil at Q 8 with
       ind_03_90's end networks and bridge, the kit's inductor file included
       through each configuration's [spice] include. Left between P and B
       the spirals' lossy ends loaded B (14.99 dB at tt, 4.43 dB at ff_hot),
       so the load was turned round: R1 runs from B to P in the core and L1
       from P to VDD (``doc/design_failures.rst``, notes 8.1 to 8.3). R1 and
       R1b stay at 600 ohm, and the step is 5.24 to 5.67 dB with no
       re-centring. Every binding row holds at five corners: lowest HG S21
       14.59 dB, worst S11 -10.01 / -9.94 dB and HG NF 4.32 dB (ff_hot),
       mu 1.067 and mu' 1.062 or more.
     - every row at five corners on the extracted core with the spiral models
       (``.ci/run``)
   * - 30
     - No run holds gate resistance. M3 and M4, 4 um fingers contacted at
       one end, carry 7.1 and 8.6 ohm, which would take the extracted HG NF
       at ff_hot to about 4.53 dB.
     - B
     - Fixed. M1, M3, M4, M5a, M5b and M6 are contacted at both ends; M4 has
       54 fingers of 4 um. By the distributed poly M3 is at 1.79 ohm and M4
       at 1.98 ohm; with the poly runs and contact cuts, 3.41 and 3.79 ohm
       (``doc/layout.rst``, section 7). With every signal device's total
       inserted into a copy of the extracted core, HG NF is 3.58 dB at tt
       and 4.43 dB at ff_hot, against 3.48 and 4.32 dB without.
     - ``make gate-resistance`` (``doc/gate_resistance.rst``)
   * - 31
     - The model_agreement row cannot fail: the model re-solves ngspice's own
       block matrices.
     - B
     - Open. The model is rebuilt from device terms in the work that follows;
       not done here.
     - model_agreement at five corners, after that rebuild
   * - 32
     - LG adds little third-order linearity; the datasheet reports neither HG
       compression nor the transistor IIP3.
     - M
     - Open, with the model's records; not done here.
     - the datasheet, after the model's rebuild
   * - 33
     - The cable test loads +37.8 dBmV in all, above the DOCSIS 3.0 CM input
       table's +30 dBmV and outside the weak-distortion series.
     - M
     - Open, with the model's records; not done here.
     - the model bench, after its rebuild
   * - 34
     - The net-capacitance record counts top-level metal only, so every RF
       net reads within its wiring budget.
     - m
     - Fixed. ``make net-caps`` holds all metal on the net, inside the
       blocks and between them, to the budget and marks each net over it:
       A 49.7, X 139.4, C 65.9, B 67.8 and OUT 71.7 fF are over, P 10.3 fF
       within. The extracted rows carry that capacitance and hold.
     - ``make net-caps`` (``doc/net_caps.rst``)
   * - 35
     - signoff runs no antenna rules, and the core has long nets that reach
       gates only through high-value poly.
     - m
     - Fixed. ``make antenna`` runs the kit's Magic antenna check on two
       cells with known answers and on the drawn core, in CI through ``make
       test``; it finds no violation on the core, so no diode is placed. The
       ``antenna-rules`` row of ``signoff/pending`` starts with 'tool:'.
     - ``make antenna`` in ``.ci/run`` (``doc/layout.rst``, section 4.1)
   * - 36
     - ``make tt`` takes 12 min 47 s, startup and quiet about 270 s each
       against 120 and 60 s, signoff takes every core, the core GDS is
       56 MB, and the datasheet plots cannot be read as a datasheet's.
     - m
     - Partly fixed. The start-up bench stops its fine run once settled and
       takes the final current from a coarse run: 46 to 117 s of CPU a run,
       every figure unchanged. The quiet bench lets ngspice choose its steps
       under tight tolerances: 35 to 43 s, with the ripple 1 to 6 % higher,
       because its old digits lay at the solver's tolerance
       (``doc/design_failures.rst``, note 8.6). make passes JOBS to signoff
       as -j, and ``make tt`` takes 7 min 49 s. The compression bench is
       still over its 60 s (``doc/cpu_times.rst``). The core GDS is 1.8 MB,
       its cut arrays written as array references (``doc/layout.rst``,
       section 8). The plots belong to the datasheet work that follows the
       model and are not redrawn here.
     - bench times printed by ``.ci/run``
   * - 37
     - The pending row for finding 22 is stale, and the noise bench reads
       RFOUT against the board ground while S21 is read across the load.
     - m
     - Fixed. The noise, cancellation, breakdown and model noise runs read
       across the load (note 8.4). The row was restated from a fresh run of
       the new ``compression_swing`` bench (schematic, commit 1604b8e): at
       the LG -20 dBm peak at ss_hot M1 keeps 4.3 mV of saturation margin,
       and its current swings to 82 % of its bias (92 % at ss_cold) against
       the plan's 70 %. No row fails. ``signoff/pending`` holds the
       figures of the current circuit.
     - ``signoff/pending``; ``compression_swing`` bench
   * - 38
     - Layout helpers live in two block scripts and are imported sideways,
       there are two netlist readers, the core re-runs the combiner's
       placement, and an ImportError fallback is dead.
     - m
     - Fixed. ``layout/devices.py`` holds every drawing helper and the one
       netlist reader; each block's ``draw()`` returns its ports, slots and
       gates, and the core places the blocks from what they return.
     - ``make gds``; ``make block-cells``; LVS of the drawn core

The review of the changed plan (findings 39 to 43) is covered here
where it touches allband: lowering R1 was not tried, since the turned load
keeps R1 at 600 ohm and meets every row (39), and L2 is a lumped 2 nH at Q 8
with ind_03_90's networks (40). Findings 41 to 43 belong to the balun
variant.

8. Review of the turned load and the buildable inductors
========================================================

The turned CG load (R1 from B to P in the core, L1 from P to VDD) changes
the plan's architecture, so it had its own review. One reviewer, who had no
part in the change, read the specification, the architecture and the
changed netlists, benches and model on commit add15d7, and ran copies of
the benches on the extracted core and the schematic at the corners named.
It reported the faults below, numbered on, each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix and status
     - Covered by
   * - 44
     - The planted fault on L2's loss (157 ohm for 1.57 ohm) raised the
       model's HG noise figure at ff_hot to only 4.52 dB against the 4.5 dB
       limit, so a gain of 0.02 dB elsewhere would let it escape. L2 at
       20 nH (4.32 dB) and rl1 at 19 ohm (4.31 dB) were weaker still.
     - M
     - Fixed. The fault now types L2's loss 1.57k, a stray unit suffix,
       which feeds C almost wholly through RD; the model reads 4.71 dB at
       ff_hot and the fault is caught (run E5).
     - the fault of ``signoff/allband.toml``
   * - 45
     - The model still re-solves ngspice's block matrices, and takes the
       flattened spirals the same way, so model_agreement stays between
       0.0015 and 0.0018 dB whatever the peaking netlist holds.
     - B
     - Open: finding 31, for the model's rebuild from device terms.
     - model_agreement, after that rebuild
   * - 46
     - The inverter block bench tied L1's P end to ground, so 177 mA ran
       through L1 from the bench's ideal supply; the printed figures
       survived only because the inverter is read through its own source.
     - m
     - Fixed. Both ends of L1 sit on VDD in that bench.
     - ``make crossings``
   * - 47
     - The README diagram, results and open items, the datasheet, the model
       record, the top level's header and the loaded stability bench still
       described the lumped 42 nH load or counted L2's own capacitance
       twice.
     - m
     - Fixed in the text. The records not remade for the spirals are named
       in README section 1; the loaded bench's 60 fF now stands for the
       leads alone, beside L2's end networks.
     - reading the README and ``doc/``
   * - 48
     - With the drawn gate resistances in, the extracted HG noise figure at
       ff_hot is 4.43 dB, 0.07 dB under the limit: that is the row's real
       margin.
     - m
     - Recorded in ``doc/gate_resistance.rst`` and README section 1.
     - ``make gate-resistance``
   * - 49
     - The spirals' area was stated nowhere; the kit on this machine holds
       their SPICE models and no layout.
     - m
     - Fixed as an estimate, with its basis, in README section 1.
     - reading the README

The reviewer checked and found sound: the stack at ss_cold and ss_hot in
both modes (M1's drain 0.70 and 0.74 V against 0.64 and 0.73 V needed, B
1.35 and 1.33 V, P 1.70 V, 5.4 mV across L1, LG B 1.52 V), the 1.9 ohm that
takes the spiral pair from a Q of 9.0 to 8.0 at 1 GHz with its VDD end
grounded (11.65 and 10.0 when driven differentially with the substrate
floating, which is why the definition matters), the spiral model's symmetry
between its ends, the pair's self-resonance at 3.53 GHz, above which B sees
R1 to AC ground, mu' with 60 or 200 fF more on P (moved by 0.0002 or less)
and with 150 fF more on X and C (1.0558 at ss_cold), the R1b fault's catch
(7.30 dB), DRC and LVS of the drawn core, and the CG block bench (R1
599.5 ohm, step 5.62 dB). It did not run the startup, two_tone, rfin_shunt
or noise_breakdown benches, nor a whole ``signoff run``, and no run holds
wire or spiral-lead resistance or substrate coupling between the spirals and
the core.

9. Findings after the drawn core's sign-off
===========================================

The following table lists faults found in the signed-off circuit, each with
its note in ``doc/design_failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 34 24

   * - No.
     - Failing case
     - Sev.
     - Fix and status
     - Covered by
   * - 50
     - Ten inner nets were reached through block names, which the flat
       extracted core lacks; read by hand, four well junctions floated.
     - m
     - Fixed. The core names each such net (note 9.1).
     - ``tests/test_reach.py``
   * - 51
     - HG noise figure 4.54 dB at ff, 1.71 V, 85 C, a pairing the corners
       never ran.
     - M
     - Fixed. VB5's replica cascoded on B; 11 % more inverter current in HG
       only (note 10.3).
     - row ``nf_high_gain_supply``
   * - 52
     - The datasheet gave the model's IIP3 and cable products at the corners,
       checked at tt only, and the RFIN allowance for every supply.
     - m
     - Fixed in the text (notes 11.1, 11.2).
     - reading ``doc/datasheet.rst``
