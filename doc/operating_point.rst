.. ---------------------------------------------------------------------------
.. operating_point.rst    DC operating point at tt and ss_cold
.. ---------------------------------------------------------------------------

=================================
allband operating point (DC)
=================================

1. Run
======

The table was made by ``make op``, which runs ``benches/op.sp`` through
``signoff sim signoff/allband.toml op`` at tt (1.80 V, 27 C) and at ss_cold
(ss, 1.71 V, -20 C, high R and C), on the schematic of commit 02d1559 in high
gain. The bench is a plain ``.op`` of the whole amplifier with its bond wires,
the 100 uA bench reference and the 75 ohm source and load. It is a design
table only. The supply power row of the specification is taken from the
start-up transient instead.

2. Node voltages
================

The following table lists the nodes of the stack inequalities, relative to
the IP's VSS pin.

.. list-table::
   :header-rows: 1

   * - Node
     - tt (V)
     - ss_cold (V)
     - Rule
   * - A
     - 0.273
     - 0.304
     - 0.30 to 0.40 V, set by I1 times R_A
   * - M1 drain
     - 0.639
     - 0.642
     - at least A + Vdsat1 + 0.1 V (see M1's margin below)
   * - B
     - 1.434
     - 1.306
     - at least M1 drain + Vdsat2 + 0.15 V
   * - OUT
     - 0.534
     - 0.366
     - at least Vdsat5 + 0.15 V (see M5's margin below)
   * - X, C
     - 0.681
     - 0.482
     - at least Vdsat3 + 0.12 V
   * - VG1
     - 1.320
     - 1.381
     - at most VDD - 0.2 V (1.60 V at tt, 1.51 V at ss_cold)
   * - VCAS
     - 1.444
     - 1.512
     - at most VDD - 0.2 V
   * - VB5
     - 0.906
     - 0.954
     - at most VDD - 0.2 V
   * - VBN
     - 0.846
     - 0.894
     - at most VDD - 0.2 V

VCAS is 2 mV above its ceiling at ss_cold, and the pfet that feeds it (MP4)
has only 3 mV left between VDS and Vdsat there. A at tt is 27 mV under the
0.30 V floor. Both stand with the corners, which are not closed yet.

3. Branch currents
==================

The following table lists the branch currents.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt (mA)
     - ss_cold (mA)
   * - M1 and M2 (I1)
     - 0.570
     - 0.570
   * - Inverter, M3 and M4
     - 4.125
     - 3.641
   * - Combiner, M5a + M5b (= M6)
     - 4.264
     - 3.910
   * - Whole supply, bias and IREF included
     - 9.595
     - 8.736

4. Saturation margins
=====================

The following table lists each device's VDS less its Vdsat. S2 is a closed
switch in high gain and sits in triode on purpose.

.. list-table::
   :header-rows: 1

   * - Device
     - tt (V)
     - ss_cold (V)
   * - M1
     - 0.156
     - 0.147
   * - M2
     - 0.716
     - 0.588
   * - M3
     - 0.558
     - 0.369
   * - M4
     - 0.736
     - 0.890
   * - M5a, M5b
     - 0.379
     - 0.224
   * - M6
     - 1.107
     - 1.199
   * - S2 (switch)
     - -0.208
     - -0.208
   * - MP1 (VBN source)
     - 0.741
     - 0.620
   * - MP2 (VB5 source)
     - 0.681
     - 0.560
   * - MP3 (VG1 source)
     - 0.268
     - 0.134
   * - MP4 (VCAS source)
     - 0.144
     - 0.003
