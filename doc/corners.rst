.. ---------------------------------------------------------------------------
.. corners.rst    schematic figures and margins at the five corners
.. ---------------------------------------------------------------------------

=======================================
allband schematic figures by corner
=======================================

1. Run
======

The figures were read from ``make signoff`` (``signoff run
signoff/allband.toml``) on commit a09d4fa, on the schematic with the
wire-load estimate (``circuit/allband_wires.spice``), no layout being drawn
yet. The corners are those of the specification, listed in the following
table. Resistance and capacitance are high at ss and low at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

2. Figures against the design margins
=====================================

Before the core is drawn, the schematic is held to margins tighter than the
specification's limits, so that extraction has room. The following table
gives each figure at each corner with its margin and its limit. Figures that
miss their margin are marked with an asterisk. mu' is mu seen from the output
port, from the same S-matrix.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
     - Limit
   * - Worst S11, HG (dB)
     - -10.97
     - -11.05
     - -10.52
     - -10.85
     - -10.79
     - -10.5
     - -9
   * - Worst S11, LG (dB)
     - -10.78
     - -11.00
     - -10.44 *
     - -10.73
     - -10.59
     - -10.5
     - -9
   * - Lowest HG S21 (dB)
     - 17.18
     - 18.05
     - 17.16
     - 16.63
     - 15.49
     - 14
     - 12
   * - Gain step at 500 MHz (dB)
     - 5.88
     - 5.76
     - 5.67
     - 6.12
     - 5.94
     - 4.5 to 6.5
     - 4 to 7
   * - HG average NF (dB)
     - 3.44
     - 2.87
     - 3.79
     - 3.27
     - 4.25 *
     - 4.1 (3.5 at tt)
     - 4.5
   * - LG compression at -20 dBm (dB)
     - 0.44
     - 0.75 *
     - 0.88 *
     - 0.33
     - 0.27
     - 0.7
     - 1
   * - Lowest mu, HG
     - 1.122
     - 1.103
     - 1.095
     - 1.063
     - 1.092
     - 1.05
     - 1
   * - Lowest mu', HG
     - 1.071
     - 1.066
     - 1.068
     - 1.073
     - 1.078
     - 1.05
     - 1
   * - Lowest mu, LG
     - 1.116
     - 1.094
     - 1.088
     - 1.063
     - 1.092
     - 1.05
     - 1
   * - Lowest mu', LG
     - 1.073
     - 1.070
     - 1.069
     - 1.078
     - 1.078
     - 1.05
     - 1
   * - Transient HG gain, -40 dBm (dB)
     - 17.87
     - 19.13
     - 18.59
     - 16.95
     - 15.77
     -
     - 12
   * - Start-up (us)
     - 3.70
     - 4.64
     - 4.56
     - 2.31
     - 2.22
     - 5
     - 10
   * - Output ripple (uV)
     - 1.2
     - 0.9
     - 1.7
     - 0.5
     - 0.9
     -
     - 1000
   * - LG average NF (dB), not a row
     - 4.29
     - 3.54
     - 4.61
     - 4.19
     - 5.34
     -
     -

Supply power at tt is 18.0 mW in both modes, against the 20 mW limit. The
20 mismatch samples of the gain step at tt lie from 5.87 to 5.92 dB. With
MODE left open, the HG S21 at 500 MHz differs from that with MODE at 0 V by
0.009 dB or less at every corner. The lowest mu lies at 10 MHz, where the
coupling capacitors set it, and the lowest mu' at 10 GHz.

Three figures miss their margin while meeting their limit. The HG noise
figure at ff_hot is 0.15 dB over its 4.1 dB margin, LG compression at the
slow corners is over its 0.7 dB margin because M5a runs out of headroom at
OUT (``doc/design_failures.rst``, note 5.4), and the LG match at ss_hot is
0.06 dB short of its margin. The operating point at every corner, with the
stack rules, is in ``doc/operating_point.rst``.

3. Stability with the inductors' leads
======================================

``make stability-loaded`` runs the stability bench at ff_cold with 60 fF more
on each of X and C, for the inductor's leads and its own capacitance. On
commit a09d4fa it printed mu 1.063 (HG, at 10 MHz) and 1.063 (LG, at 10 MHz),
and mu' 1.066 (HG) and 1.068 (LG), both at 10 GHz. Before the damping
resistor across L2 was added, the first run of the same target (commit
a74dc43) gave mu' of 1.019 at 8.9 GHz.

4. Crossings
============

The block testbenches at the crossings outside the five corners are in
``doc/crossings.rst``, made by ``make crossings``.

5. Extracted core
=================

The figures above are the schematic's, from run a09d4fa, before the core
was drawn. The figures of the present circuit at the five corners, on the
schematic with its estimate and on the extracted core, are tabled in
``doc/views.rst`` (``make views``) and summarised in ``doc/layout.rst``,
section 6. Every row is met on the extracted core at all five corners in
run E4 (``.ci/run``, which runs ``make test``, on commit f869c36).
