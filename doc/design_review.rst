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
       inverter's devices are sized for an input near 0.35 pF.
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
