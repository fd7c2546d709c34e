.. ---------------------------------------------------------------------------
.. corners.rst    match and gain step at the five corners
.. ---------------------------------------------------------------------------

=================================
allband match and gain step by corner
=================================

1. Run
======

The figures were read from the sparam and stability runs of ``make signoff``
(``signoff run signoff/allband.toml``) on commit 02d1559, on the schematic
with estimated wire loads. The corners are those of the specification: tt
(1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C), ss_hot (ss, 1.71 V, 85 C),
ff_cold (ff, 1.89 V, -20 C) and ff_hot (ff, 1.89 V, 85 C), with high
resistance and capacitance at ss and low at ff. The gain step's row is
judged on 20 mismatch samples at tt; the per-corner values below are the
nominal runs.

2. Figures
==========

The following table lists, for each corner, the worst S11 over 50 MHz to
1.2 GHz in each mode, the lowest high-gain S21 in the band, the gain step at
500 MHz, and the high-gain S21 at 500 MHz with MODE open less that with MODE
at 0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 HG (dB)
     - S11 LG (dB)
     - Lowest S21 HG (dB)
     - Gain step (dB)
     - MODE open (dB)
   * - tt
     - -13.26
     - -13.25
     - 16.61
     - 5.51
     - 0.0004
   * - ss_cold
     - -12.38
     - -12.35
     - 17.42
     - 5.35
     - 0.0005
   * - ss_hot
     - -13.07
     - -13.17
     - 16.37
     - 5.27
     - 0.0005
   * - ff_cold
     - -10.57
     - -10.65
     - 16.28
     - 5.75
     - 0.0002
   * - ff_hot
     - -13.18
     - -12.84
     - 14.83
     - 5.62
     - 0.0003

The 20 mismatch samples at tt give a gain step from 5.49 to 5.56 dB. The
fast, cold corner holds the worst match.
