.. ---------------------------------------------------------------------------
.. design_failures.rst    design failures met on the way, with fixes
.. ---------------------------------------------------------------------------

=================================
allband design failure notes
=================================

Each note gives what failed, its cause and the fix. The figures were read
during design, on the netlists as they stood then, so no committed run
reproduces them. Block-level figures (sections 1.1, 1.3, 2.1, 2.3, 2.4 and
3.1 to 3.6) come from the block testbenches in ``benches/blocks/`` as they
stood then, run as ``ngspice -b benches/blocks/NAME.sp`` at the corner named
and without the kit's ``ngbehavior=hsa`` (note 4.4), so they are a few
percent off the signoff runs. The benches are now run by ``make crossings``.
Whole-amplifier
figures come from ``signoff sim signoff/allband.toml BENCH --corner tt`` (or
the corner named), and note 1.5 from the review run of section 3 of
``doc/design_review.rst``. Note 4.1 comes from one-off ngspice runs of the
6 dB attenuator in ``tests/cases/`` with the source's temperature changed.

1. Inverter
===========

1.1 Gain of 11 and 1 pF of input with fully driven gates
   The pair's own gm/gds sets A near 11, and the Miller part of Cgd then
   takes the input to about 1 pF. A first fix attenuated the gates through
   small coupling capacitors to bring A to 3.

1.2 Attenuated gates made the inverter the dominant noise source
   With the gates driven through about a quarter of A, the devices' noise
   referred to A grew by the square of the attenuation. The whole amplifier
   read 6.1 dB of average noise figure at tt. The gates are now driven fully
   (5 pF each) and A is set near 3.5 by a 129 ohm load to AC ground at X.
   The devices were reduced to 160 and 120 um to hold the input near 0.35 pF,
   and the current was raised to about 4.1 mA. The figure fell to 3.7 dB.

1.3 Mirror ratio broken by the model bins
   A replica narrower than 7 um falls in another model bin than M3, and a
   6 um, three-finger replica stopped ngspice with a negative mobility.
   ngspice picks the bin by the total width. The replica is 8 um in two 4 um
   fingers, the same finger as M3, so both stay in the wide bin.

1.4 Replica current ratio off by X's level
   M3 runs at VDS = X (0.68 V) while its replica runs at VDS = VGS (0.85 V),
   so M3 carries 4.1 mA rather than 20 times the replica's 233 uA. The ratio
   was set by simulation at tt. It moves with the corners and stays open
   with them.

1.5 MOS capacitor of the gain-setting load out of inversion
   Four 200/5 um nfet capacitors from the load resistor to VSS had their gate
   at X's level, which is 0.48 V at ss_cold, below their threshold. They
   gave 19 pF instead of 34 pF, the inverter's gain rose below the load's
   corner, and S11 at 50 MHz fell to -10.4 dB at ss_cold (-8.7 dB at ss, low
   R and C, with the channel resistance counted). A 34 pF MIM with its
   bottom plate on VSS took their place.

1.6 Slow start-up through the gate bias resistors
   With 470 kohm and 190 kohm gate resistors the supply current swung by
   several mA with a period of several microseconds and settled only at
   14 us, against the 10 us row. The slow part is the charging of the 5 pF
   gate capacitors through these resistors. Both are 47 kohm now, which keeps
   the gate corners below 1 MHz, and the current settles in about 4 us.

2. Common-gate stage
====================

2.1 M1 too weak at its real drain voltage
   With W1 = 7.5 um the input conductance was 11 mS and S11 -10 dB, because
   gm at VDS 0.32 V lies well under the table's value at 0.9 V. M1 went to
   9 um in the block bench, then back to 8 um in the whole amplifier, where
   the inverter's gain is higher than the block bench assumed.

2.2 S11 at 50 MHz limited by C_IN
   An 80 pF C_IN has 40 ohm of reactance at 50 MHz, which alone caps S11 near
   -11.7 dB; the inverter's gain, which rises below its load corner, made it
   -10.7 dB. C_IN is 90 pF now, at the top of the planned range.

2.3 Well capacitance at A
   A 216 um2 isolated p-well cost 70 fF at A. M2 stays in the well of M1,
   tied to A, and the well is held to about 120 um2.

2.4 VCAS over its ceiling at ss
   With a 48 um M2 at 0.65 mA, VCAS needed 1.525 V at ss, cold, high R. M2
   was widened to 64 um for a lower VGS. VCAS is still 2 mV over at ss_cold
   in the whole amplifier, and this stays open with the corners.

2.5 C_S1's bottom plate loads B in high gain
   The 73 fF plate on S1's drain sits in series with R1b across B while S1
   is off. With it and the other MIM plates added to the wire-load file,
   the lowest high-gain S21 fell by 0.9 dB at tt, at the top of the band.
   The shunt's arrangement stays open with the corners.

3. Combiner
===========

3.1 Load at C unequal between modes
   At gm/ID 8.4 the load at C was 198 fF in high gain and 109 fF in high
   linearity, so the match moved with the mode. M5a and M5b were reduced to
   49.5 um each, M6 to 80 um, and a switched dummy (C_D with S3) takes M5b's
   place on C in high linearity.

3.2 S2 at the gate bias level was too resistive
   Placed at VB5 (0.91 V), S2 reached 1.3 to 1.7 kohm at ss, cold, and the
   gain step fell to 4.3 dB at 1.2 GHz. C_G5 was split and S2 moved to the C
   side (0.68 V at tt), in its own p-well, with S4 grounding its far node in
   high linearity.

3.3 Hold switch to VB5 too weak
   The first hold switch at VB5 left -25 dB of feedthrough at ss, cold. S4
   grounds node N instead, with its source on VSS and the full gate drive.

3.4 Dummy on the wrong side of the split
   Left on G5 after C_G5 was split, the dummy made the halves unequal and the
   step 6.6 dB. It was moved to C.

3.5 C_OUT too small for 50 MHz
   With 20 pF, C_OUT's corner with the load and the follower's 30 ohm was
   76 MHz, and both output terms were about 5 dB down at 50 MHz. C_OUT is
   90 pF now.

3.6 The kit's p-well diode misbehaves
   sky130_fd_pr__model__parasitic__diode_pw2dn drew a spurious DC current of
   about 0.3 uA on high-impedance nodes, with a sign that changed with the
   solver. The well junctions are fixed capacitors in the wire-load file.

4. Measurement and benches
==========================

4.1 Source temperature through the resistor's temp parameter
   A 75 ohm source with ``temp=16.85`` did not give 290 K of noise in
   ngspice-45; the attenuator read 6.4 dB instead of 6.0 dB. ``dtemp`` does
   work but needs the corner's temperature in the deck. The source and load
   resistors are noiseless, and the measurement adds the source's 4 k T0 Rs,
   so the reference is 290 K at every corner. The 6 dB attenuator test holds
   it to 0.1 dB.

4.2 Measure results lost between analyses
   A ``meas`` result lives in the plot of its analysis, so figures combined
   after the next analysis were empty. Each bench prints its figures right
   after the analysis that makes them, and keeps what a later figure needs in
   a control variable.

4.3 The stability bench measured high gain twice
   ``alter vmode dc = supply`` set MODE to 0 V in the stability bench,
   because ``supply`` is also a node of the board, and the S-parameter plot,
   which keeps every node, held its small-signal value of zero. Both
   S-matrices were of high gain. The parameter is now ``mode_high``, which no
   node shares, and the stability post script prints the S21 step between
   the two matrices (``s21_step_db``) so the mode change shows in every run.

4.4 Block benches out of step with the circuit
   Run as ``ngspice -b benches/blocks/NAME.sp`` with no ``.spiceinit``, a
   block bench missed the kit's ``ngbehavior=hsa``, which makes W the total
   width of a multi-finger device. At tt the inverter bench then read
   4.38 mA and a gain of 5.27 at 500 MHz instead of 4.33 mA and 5.49, and
   the CG bench stopped on a BSIM4 parameter check. The benches also carried
   their own bias replicas, which had fallen behind the circuit. They now
   take their bias from ``allband_bias`` fed with 100 uA and are run by
   ``make crossings``, which writes the kit's settings for every run.

4.5 Tone benches read the output against the board ground
   The function and compression benches took the output as v(rfout) alone,
   while the load returns to the IP's VSS pin and the sparam bench reads
   v(rfout) - v(vss_pin). In a high-gain two-tone record at tt (a run of
   ``benches/two_tone.sp`` on commit 2403731, stopped after its HG half) the
   gain read 17.832 dB against ground and 17.905 dB across the load, so the
   function row read about 0.07 dB low. Both benches now write the voltage across the load
   (run E4: 17.95 dB at tt, against 17.86 dB in run E2).

5. Closing the corners
======================

The figures of this section come from ``signoff sim signoff/allband.toml
BENCH --corner CORNER`` on the working tree between commits 4f72c9e and
a09d4fa, with the sizes that each note names, unless a ``make`` target is
named. The attempts on the noise figure at ff_hot are listed in 5.7.

5.1 A longer M3 raised the noise
   M3's flicker noise gave 0.30 of F - 1 at ff_hot, with its corner near
   280 MHz. Lengthening M3 to cut it made the band-averaged figure worse,
   because the kit's model loses more gm than flicker noise: 4.53 dB at
   L = 0.18 um and 4.88 dB at L = 0.25 um, against 4.47 dB at L = 0.15 um
   (M4 at 200 um in all three). M3 stays at 0.15 um and was widened to
   240 um at the same current instead, which gave 4.15 dB before the match
   was mended (5.6).

5.2 A followed the resistor corner
   With A set by I1 times R_A alone, A ran from 0.224 V at ff_cold to
   0.320 V at ss_hot. res_high_po spreads by 15 % each way (325 plus or
   minus 48 ohm per square in the kit), which is wider than A's window of
   0.30 to 0.40 V. R_A is now the lower leg of a divider with a pull-up
   R_AU to VDD, so 0.106 V of A comes from the supply's ratio and the rest
   from I1 times their 421 ohm Thevenin resistance. A now lies from 0.300
   to 0.360 V over the five corners (``make op``).

5.3 One-finger M1 replica read 20 % low
   The replica, one of M1's 1 um fingers at a sixth of I1, ran at
   VDS = VGS near 1.1 V while M1 sits at 0.35 V, and the drain-induced
   threshold shift at L = 0.15 um left I1 at 0.49 mA instead of 0.60 mA.
   Three of M2's fingers (M2RA) now cascode the replica under VCAS, so its
   drain sits where M1's does, and I1 is 0.53 to 0.56 mA over the corners.
   M2 moved into its own p-well on its source d1 at the same time, to take
   its body effect out of VCAS, which is 1.498 V at ss_cold in run a09d4fa,
   inside its 1.51 V ceiling.

5.4 LG compression over its margin at the slow corners
   The compression row reads 0.75 dB at ss_cold and 0.88 dB at ss_hot,
   against a 0.7 dB margin and the 1 dB limit. At ss_hot OUT sits at
   0.384 V and M5a has 0.19 V of saturation margin, while the larger
   inverter gain of 5.6 puts more of the LG output swing through M5a
   alone. Setting R1b equal to R1, which deepens the LG step by 0.3 dB,
   left it at 0.880 dB, and 17 % more I1 made it 0.928 dB. More combiner
   current, or a lower M6 gate-source drop to lift OUT, is the next lever.
   The row is met, and the margin stays open.

5.5 VG1 over its ceiling at ss_hot
   VG1 is 1.522 V at ss_hot against VDD - 0.2 V = 1.51 V, and 1.501 V at
   ss_cold. M1 must keep its gm near 1.8 mS at I1 of about 0.53 mA, because
   the boost supplies the rest of the input conductance, so its overdrive is
   near 0.6 V whatever its width. 0.8 um fingers gave 1.559 V, and 1.2 um
   fingers with a lower inverter gain gave 1.474 V but S11 of -9.0 dB at
   ff_cold. MP3, which feeds VG1, has 12 fingers at 8.3 uA each, and keeps
   64 mV of saturation margin at ss_cold but only 14 mV at ss_hot (MP4, which
   feeds VCAS, 67 mV and 36 mV, against 3 mV at ss_cold before). The rule is
   met at ss_cold, where the stack inequalities are set, and missed at
   ss_hot, where the margin is too thin to carry into extraction.

   A third attempt on the circuit of commit 692cc01, with the drawn core's
   inverter, match and decoupling, widened M1's six fingers and its
   replica's one finger from 1.0 to 1.2 um at the same finger current. On
   the schematic with the wire-load estimate (``signoff sim
   signoff/allband.toml op --corner ss_hot,ss_cold,ff_cold,ff_hot
   --schematic -D wire_load=circuit/allband_wires.spice`` and the same for
   sparam at the five corners), VG1 fell to 1.474 V at ss_hot and MP3's
   saturation margin rose to 61 mV, and at the ss crossing with low R and C
   M1's drain came within 4.6 mV of its rule instead of 17 mV. But the
   higher gm1 lowered the input resistance, and the worst S11 fell from
   -10.66 to -9.60 dB (ff_cold) on the schematic, where the extracted core
   already reads -9.87 dB at ff_hot with the 1 um fingers. It was not kept.
   With three attempts recorded, VG1's ceiling at ss_hot stays open with
   its best figure, 1.522 V on the kept circuit (``make op``).

5.6 Input conductance too high after the inverter gained gm
   The wider M4 and M3 raised the inverter's gain, and with it (1 + A) gm1,
   so Rin fell to 48 to 58 ohm across the corners and S11 at 50 MHz, where
   C_IN's reactance adds, reached -9.4 dB at ff_cold. M1 went to six 1 um
   fingers and C_IN to 104 pF (228 um), which brought the worst S11 to
   -10.44 dB. The larger C_IN adds 0.1 pF of bottom plate at RFIN, which is
   carried in the wire-load estimate.

5.7 HG noise figure at ff_hot over its 4.1 dB margin
   Three attempts were recorded against the 4.67 dB of the previous
   landing, each at ff_hot:

   1. M4 widened from 120 to 200 um, moving gm toward the pfet, whose
      flicker noise is negligible: 4.47 dB, with S11 at ff_cold of
      -10.03 dB.
   2. The inverter's load RL raised from 129 to 242 ohm with M1 narrowed to
      hold the match, so that more of the gain runs through the CS path and
      R1's share falls: 4.24 dB.
   3. M3 widened from 160 to 240 um at the same current (5.1): 4.15 dB, and
      4.25 dB once the match was mended (5.6) with RL at 158 ohm.

   4. R1 and R1b raised from 600 to 750 ohm for more CG gain, with M6 at
      120 um to hold OUT up and the inverter current raised by 11 % (MP1 at
      20 fingers): 4.23 dB, but the worst S11 fell to -10.20 dB, LG
      compression at ss_hot rose to 0.98 dB and tt power to 19.0 mW, so it
      was not kept.

   The best figure that keeps every other row is 4.25 dB (run a09d4fa),
   inside the 4.5 dB limit and 0.15 dB over the margin. At tt the figure is
   3.44 dB, inside its 3.5 dB margin. The band-averaged breakdown at ff_hot
   (``make noise-breakdown``) shows M3 still first (0.56 of F - 1, 0.23 of
   it flicker noise), then R1 (0.33) and R_A with R_AU (0.26). M6 was later
   widened to 100 um for LG compression (0.77 dB at ss_hot), which costs
   0.04 dB here.

5.8 Boost loop nearly undamped above the band
   With 60 fF more on each of X and C at ff_cold, mu' fell to 1.019 at
   8.9 GHz (``make stability-loaded``, commit a74dc43). A 186 ohm
   res_high_po across L2, inside the core between X and C, brings it to
   1.066 at 10 GHz and moves no in-band figure by more than 0.01 dB.

5.9 M1's drain under its rule at ss with low R and C
   At the crossing of ss transistors with low R and C, -20 C and 1.71 V,
   the CG block bench put M1's drain 17.5 mV under A + Vdsat1 + 0.1 V, with
   VCAS at 1.367 V against the 1.387 V it needed. The replica built the
   lift from A to M1's drain out of resistance alone, so it fell with the
   sheet resistance while Vdsat1 did not, and VCAS had only 10 to 12 mV
   left under its ceiling at ss_cold and ss_hot to lift it everywhere.
   Note 5.5 gives the first attempt, with 1.2 um M1 fingers.

   Both attempts below ran on a copy of commit 2403731. The second attempt
   shortened RCU from 127.8 to 60 um and RC2 from 23.1
   to 17.8 um, so AR takes 0.21 V from the supply ratio at tt against A's
   0.106 V, and the part of M1's drain lift that follows the resistor
   corner falls from 0.35 to 0.26 V. The block benches at the crossings,
   run as ``make crossings`` runs them, give M1's drain 9.6 mV over its
   rule at ss with low R and C (VCAS 1.394 V against 1.383 V). On the
   schematic with the wire-load estimate (``signoff sim
   signoff/allband.toml op sparam noise compression stability function
   startup quiet cancel --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
   --schematic -D wire_load=circuit/allband_wires.spice``), VCAS at ss_hot
   moves by 0.5 mV and VG1 there by less than 0.1 mV, while VCAS at
   ss_cold rises from 1.498 to 1.504 V, 5.8 mV under its ceiling, and
   MP4's margin there falls from 67 to 61 mV. Every row holds at the five
   corners. On the extracted core (``make gds``, then the first five
   benches without ``--schematic``) the worst S11 improves from -10.01 to
   -10.12 dB in HG and from -9.89 to -9.97 dB in LG, both at ff_hot, and
   no other row moves by more than 0.04 dB. The change was kept.

   The third attempt, on the circuit before the divider change, widened
   M2 from 18 to 30 fingers of 4 um and M2RA from 3 to 5, with M2R left at
   one finger. M2 then runs 18 uA a finger against M2R's 30 uA, so its
   lower VGS lifts M1's drain by about 30 mV with VCAS unchanged. At the
   crossing M1's drain cleared its rule by 11.8 mV, and on the schematic
   every row held and VG1 at ss_hot fell by 3 mV, while the worst S11 rose
   by 0.16 dB (HG, ff_cold) and HG S21 at ss_hot fell by 0.17 dB. But the
   CG cell, drawn from the netlist, failed DRC and LVS with the longer M2
   row in its floorplan (``make gds``, then ``signoff run
   tests/cases/layout/blocks_b.toml --only drc,lvs``), so it was not kept.

6. The drawn core
=================

Run E is ``make test`` on commit 692cc01, and run V ``make views`` on
commit ed45c36, with the same circuit. Run E2 is ``make test`` on commit
a2887cb, after the change of note 6.2.

6.1 Extracted runs timed out
   The first run of the models configuration on the extracted core timed
   out in startup and quiet at signoff's 10 minutes. Magic's netlist holds
   each finger as its own device, and the decoupling bank's 32 MOS
   capacitors of twenty 6 um fingers (w = 100 um) made 640 of them. The
   capacitors were redrawn as ten 12 um fingers (w = 50 um, l = 12 um),
   the same gate area and footprint, and both benches were given 20
   minutes (``minutes = 20`` in ``signoff/allband.toml``). In run
   E2 they take 465 and 427 s at most, over the plan's CPU budget
   (``doc/cpu_times.rst``).

6.2 HG S21 about 2 dB lower once extracted
   Lowest HG S21 fell from 17.14 dB on the schematic to 15.17 dB on the
   extracted core at tt, and to 13.49 dB at ff_hot (run V on commit
   ed45c36). Probing a copy of run E's sparam deck at tt, with groups of
   extracted capacitors removed, put the loss at B, from the LG shunt
   branch: in HG R1b still hung on B in series with C_S1, whose two plates
   are one node at RF, and that node carried about 160 fF once drawn
   against the 73 fF plate of the estimate, 55 fF of it from two supply
   risers across C_S1's top plate (finding 28 of
   ``doc/design_review.rst``). Removing all of that node's capacitance gave
   18.0 dB at 1.2 GHz.

   The fix removes the node: S1 is now a 60 um pfet from R1b's foot to VDD,
   driven by a local inverter from MODE, and C_S1 is gone. In HG the branch
   leaves only S1's off drain behind R1b; in LG R1b joins B to VDD
   beside L1 and R1, with no DC block, and B sits 0.17 V higher. A first try
   hung R1b from P instead of B, so that the switch sat behind L1: on the
   schematic the LG mu fell to 0.84 at 2.5 GHz at ss_cold, because B lost
   the damping that R1b gives it in LG, and it was not kept. With R1b on B
   the schematic keeps every row, the gain step is 5.58 to 5.90 dB with R1b
   still equal to R1, and LG compression at ss_hot falls from 0.78 to
   0.59 dB. On the extracted core (run E2) the lowest HG S21 is 17.39 dB
   at tt and 15.70 dB at ff_hot, against 15.17 and 13.49 dB before.

6.3 Wiring counted with the plates
   The first capacitance table of the drawn core gave A 81 fF, B 58 fF and
   C 66 fF of wiring against budgets of 40, 40 and 60 fF. It counted the
   substrate capacitance of C_IN's top plate and the metal inside the
   blocks as wiring. ``make net-caps`` now splits them, from the two
   one-device MIM cells and the blocks extracted alone, and the top-level
   wiring is 19, 24 and 28 fF (``doc/net_caps.rst``).

7. The model and its fault
==========================

The model (``allband/model``) is fitted at each corner to the extracted
blocks, so its failures were in the fitting and in the planted fault that
must move it.

7.1 Operating point warnings taken as failures
   The first model run on the faulted copy at ff_hot stopped at the
   amplifier's operating point, because the run counted every "singular
   matrix" warning as a failure. ngspice had printed them during gmin and
   source stepping and then found the point by its transient start, and its
   values were right. The run now fails on an error line, a non-zero exit
   or a missing raw file, and passes the stepping warnings.

7.2 A slip in C_A3 broke the drawn inverter
   The first model-moving fault typed C_A3 as 5 um wide, then 5 um long,
   in place of 50 um. These tries ran with ``signoff sim`` on a copy of
   commit 2403731 with the slip applied. On the schematic the 5 um width
   raised the HG noise figure to 6.2 dB at ff_hot, but the drawn inverter does not follow such a change:
   at 5 um wide ``layout/allband_inv.py`` stopped on a metal4 assertion,
   and at 5 um long it drew the cell, but the extracted inverter lost its
   g3 label and the model could not find M3, which is a crash and not a
   catch. The fault now sits in the peaking inductors beside the core: L2's
   loss typed 157 ohm for 1.57 ohm. On the extracted core at ff_hot, on the
   same copy, it raised the HG noise figure to 4.58 dB on the transistors
   and in the model alike, over the 4.5 dB limit, and run E4 catches it at
   4.57 dB in the model. L1's loss typed 330 ohm for 33 ohm
   was tried first, but it lowered the noise figure (4.32 dB at ff_hot on
   the extracted core), so no row could catch it.

8. Buildable inductors
======================

L1 had been a lumped 42 nH with no capacitance from P to B, which no spiral
of this process can be with its self-resonance above the band. The tries
below ran with ``signoff sim signoff/allband.toml BENCH --corner
CORNERS`` on the working tree of commit 4ecc540 with the change applied,
on the schematic with the wire-load estimate (``--schematic -D
wire_load=circuit/allband_wires.spice``) or on the extracted core, as
named. Each noise figure is read across the load (note 8.4).

8.1 Two spirals from P to B
   L1 was made two of the kit's ind_05_220 in series (21.5 nH, Q 9.0 at
   1 GHz on their own, with 1.9 ohm more for the Q of 8), left where the
   lumped coil was, between R1's foot at P and B. On the schematic the
   lowest HG S21 was 15.63 dB at tt and 13.78 dB at ff_hot, the HG noise
   figure 3.53 and 4.36 dB, and the gain step 4.90 dB at tt. Extracted at
   tt, S21 was 14.99 dB and the step 4.83 dB, and at ff_hot the noise
   figure was 4.43 dB, with the gate resistances still to come. The cause
   is the spirals' ends. Each carries 224 fF behind 5.4 kohm to the
   substrate, which at 1 GHz is mostly a noisy 5.4 kohm, and two of them
   sat on B, the CG stage's output, one on P and two at the junction
   between the spirals. They cut A_CG and add noise at the node that sets
   the CG gain, and the lower A_CG also shrinks the cancelling CS share.

8.2 Spirals at the supply end of the load
   The load was turned round: R1 runs from B to P inside the core, and L1
   from P to VDD outside it. The series branch R1 + jwL1 that B sees is the
   same, but the spirals' lossy ends now sit on VDD, on the junction and on
   P, behind R1, where they load B only through R1. On the schematic the
   lowest HG S21 rose to 17.49 dB at tt and 15.53 dB at ff_hot, the HG
   noise figure fell to 3.42 and 4.24 dB, the HG flatness fell from 1.7 to
   0.43 dB at tt, and the gain step came back to 5.65 dB with R1b still
   equal to R1, so R1b needed no re-centring. On the extracted core (the
   drawn CG cell's R1 foot moved from the VDD strap to B, DRC and LVS
   clean) every row held at the five corners: S21 14.65 dB at worst
   (ff_hot), noise figure 4.31 dB at ff_hot, the step 5.23 to 5.64 dB in
   the mismatch samples, S11 -10.38 dB, LG compression 0.60 dB, mu 1.067
   and mu' 1.064. This was kept.

8.3 Choice of spirals
   With the turned load, one ind_05_220 (10.8 nH, 2.66 ohm more for the Q
   of 8) gave 16.90 and 14.88 dB of lowest HG S21 at tt and ff_hot on the
   schematic, and an ind_05_220 with an ind_05_125 17.21 and 15.23 dB,
   against 17.49 and 15.53 dB for two ind_05_220. The noise figure moved by
   less than 0.01 dB between them. Two ind_05_220 were kept, at the cost
   of a second spiral's area, because extraction takes 0.9 dB of S21 at
   ff_hot (note 8.2) and the second spiral gives 0.65 dB of it back.

8.4 Noise read against the board ground
   The noise bench read v(rfout) against the board ground, while S21 is
   read across the load, so it counted the output's share of the VSS bond
   wire and read 0.06 to 0.07 dB high. It now reads v(rfout, vss_pin), as
   do the cancellation and breakdown benches.

8.5 Narrower M4 fingers for the gate resistance
   With both gate ends contacted, M4's 50 fingers of 4 um still gave
   2.13 ohm of distributed poly against its 2 ohm budget. The first fix
   split the same 200 um into 64 fingers of 3.125 um (1.31 ohm), the
   nearest count on the 5 nm grid. On the extracted core at ff_hot the HG
   noise figure rose from 4.31 to 4.41 dB, and with the drawn gate
   resistances inserted it read 4.52 dB, over the 4.5 dB limit (``signoff
   sim signoff/allband.toml gate_resistance --corner tt,ff_hot`` on commit
   21c49c0). On the schematic at ff_hot the 64 fingers alone cost 0.07 dB
   (4.236 against 4.305 dB), because the narrower finger moves the pfet
   model's width-binned terms. Of the rest, 0.02 dB came from the second
   gate straps, which add 14 fF from g3 to VSS and 15 fF from g4 to VDD,
   both seen at A through C_A3 and C_A4. M4 now has 54 fingers of the old
   4 um (216 um, 1.98 ohm), and the extracted figure at ff_hot is 4.32 dB,
   4.43 dB with the gate resistances in (commit 1ba1c19).

8.6 Quiet bench ripple at the solver's tolerance
   The quiet bench took about 280 s a run against its 60 s budget, at
   30,000 fixed 10 ps steps in each mode. Keeping the 10 ps steps only over
   the 100 ns window that the ripple is read in still took about 66 s.
   Letting ngspice choose its steps under the default tolerances changed the
   printed ripple, and so did halving the fixed step (1.149 against
   1.098 uV in HG at tt, in hand runs of the deck that signoff wrote on
   commit 4ecc540) or tightening reltol alone (1.200 uV): the ripple of
   about 1 uV lies at ngspice's default vntol of 1 uV, so its later digits
   followed the step sequence and no faster run could keep them. The bench
   now runs under reltol 1e-5 and vntol 1e-8 with steps up to 100 ps, where
   the ripple converges (0.03 % at tt and 0.11 % at ss_hot with the step cut
   to 20 ps), in about 35 to 43 s a run. The ripple reads 1 to 6 % higher
   than the old digits at every corner, 0.0012 mV in HG at tt against the
   1 mV limit, so this bench's figures are not unchanged to their printed
   digits, as the rework asked. The start-up bench's are, at every corner
   (``doc/cpu_times.rst``, section 3).

9. Nets reached inside the core
===============================

9.1 Junction nets named through the blocks
   The top level and the benches reached nets inside the core by names
   that pass through a block (``xcore.xcg.d1``, ``xcore.xcomb.n``,
   ``xcore.xcg.d1ra``, ``xcore.xbias.d1r`` for four of the seven well
   junctions, and ``xcore.xcg.n1``, ``xcore.xinv.g3``, ``xcore.xinv.g4``,
   ``xcore.xcomb.g5``, ``xcore.xcomb.g5b`` and ``xcore.xcg.g1`` in the
   wire-load call and the cancel and op benches). Such a name exists in the
   hierarchical schematic only. The flat extracted core names the nets
   ``xcg_d1`` and so on, so a deck read as written makes a new node for
   each, held only by what the line attaches. The noise deck that signoff
   wrote at tt, with these names put back by hand, reported singular
   matrices at ``xcore.xbias.d1r`` and ``xcore.xcg.d1`` and read 3.4726 dB
   in HG, against 3.4766 dB as signoff ran it. signoff itself renames
   ``xcore.xcg.d1`` to ``xcore.xcg_d1`` in a deck whose cell is extracted,
   so every signoff run, run E5 among them, had all seven junctions on their
   nets. The fault was in the project's netlists as a user or a hand run
   reads them, the ``allband`` top level among them. The fix makes each such
   net a port of its block and names it in ``allband_core`` itself (D1,
   D1RA, N1 and G1 of the CG stage, N, G5 and G5B of the combiner, G3 and
   G4 of the inverter, D1R of the bias block), each labelled on the block's
   metal, so the schematic and the extracted core give it the same name.
   ``tests/test_reach.py`` extracts the drawn core and fails on any
   ``xcore.NAME`` in ``circuit/allband.spice`` or ``benches/`` that is not a
   net of the core in both views. Before the fix it listed 21 such names on
   10 nets, and after it none. ``make tt`` gave every figure of run E5 at tt
   again to its printed digits, and the blocks' DRC and LVS and the core's
   are clean.

10. Noise figure on fast transistors at low supply
==================================================

The corners pair fast transistors with 1.89 V only. Run at 1.71 V, fast and
85 C with low R and C, the HG average noise figure of the extracted core read
4.5385 dB against 4.5 dB (``signoff sim signoff/allband.toml noise`` with the
row ``nf_high_gain_supply``, commit 250681e), and 4.3168 dB at 1.89 V. M3 runs
at VDS = X, a pfet VSG under VDD, so its current falls with the supply
through its output conductance: 4.74 mA at 1.71 V against 5.42 mA at 1.89 V
(``op`` on the schematic). Raising M3's current at 1.71 V to its 1.89 V value
took the figure to 4.43 dB, so the inverter's current is half of the
difference. The rest comes from the higher output conductance of M3 and M4
at the lower X. The combiner's current falls with the supply the same way,
but moves the figure by under 0.005 dB. The attempts ran on the extracted core
of the working tree after commit 1d2b236, unless named otherwise.

10.1 Inverter current held over supply and process
   A replica held at X's level gives M3 one multiple of IREF at every corner
   and supply. Its effect was run with VBN driven from outside so that M3
   carries 4.80 mA everywhere, the most that LG power at tt allowed (19.96 mW).
   The noise figure read 4.527 dB at ff, 1.71 V, 85 C, 4.414 dB at ff, 1.89 V,
   85 C and 3.402 dB at tt. The fast corner's extra current comes from X less
   VBN, the same term that follows the supply, and no reference on the die
   other than VDD and IREF can take one without the other. Not kept.

10.2 Combiner replica on OUT, and more inverter current
   A cascode on the VB5 replica, gated from B, holds M5R's drain under OUT, so
   the combiner's current no longer follows the supply (3.7 % from 1.71 to
   1.89 V at tt against 11 %) or the mode, and LG power at tt fell from 19.10
   to 18.66 mW. MP1 went from 18 to 20 fingers with that power. The noise
   figure read 4.461 dB at ff, 1.71 V, 85 C and every row held. But M1's
   saturation margin at the LG -20 dBm peak at ss_hot (``compression_swing``
   on the schematic, the measure of open finding 22) fell from 3.8 to 1.4 mV,
   so the extra inverter current could not stay in LG as it was.

10.3 Extra inverter current in HG only
   Kept: the combiner replica of 10.2, MP1 at 20 fingers, and in LG a 16.5 uA
   sink from the IREF mirror switched onto VBN by MODE, so M3 runs about 10 %
   lower in LG, as before. The HG noise figure reads 4.461 dB at ff, 1.71 V,
   85 C, M1's margin 3.6 mV at ss_hot with its current swinging to 82 % of its
   bias, and VG1 1.5214 V at ss_hot. LG power at tt is 18.72 mW and HG power
   19.38 mW. The inverter's current still follows the supply, for the reason
   of 10.1.

11. Datasheet statements past their runs
========================================

11.1 The model's intercept at the corners
   The datasheet gave the model's IIP3, CSO and CTB at the five corners,
   while the model's intercept was compared with the transistors at tt
   only (``doc/two_tone.rst``). A two-tone transient of the extracted core
   at 500 MHz, -35 dBm a tone (``signoff sim signoff/allband.toml two_tone
   --corner ss_hot,tt`` on commit 7994317), reads -11.2 dBm in HG and
   -8.1 dBm in LG at ss_hot, where the model reads -7.5 and -7.4 dBm, and
   -7.0 and -6.1 dBm at tt, where it reads -6.0 and -5.8 dBm (run E6). The
   rows and the README now say that the figures are the model's, checked
   at tt only, and that at ss_hot the model reads higher.

11.2 The RFIN shunt allowance at low supply
   The allowance of 171 fF was run at the five corners only. At ff, 1.71 V,
   85 C it is 110 fF (``signoff sim signoff/allband.toml rfin_shunt --corner
   ff_hot --at vdd=1.71`` on commit 7994317). The datasheet's integration
   section says so, and its operating conditions say which conditions the
   figures were run at.
