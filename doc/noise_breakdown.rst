.. ---------------------------------------------------------------------------
.. noise_breakdown.rst    noise factor shares by device at 500 MHz
.. ---------------------------------------------------------------------------

=================================
allband noise breakdown at tt
=================================

1. Run
======

The shares were made by ``make noise-breakdown``, which runs
``benches/noise_breakdown.sp`` through ``signoff sim signoff/allband.toml
noise_breakdown --corner tt`` on the schematic of commit 02d1559, in high
gain at 500 MHz. ngspice's ``.noise`` gives each device's output noise; the
post script ``python3 -m allband.post breakdown`` divides its square by the
output noise that a 75 ohm source at 290 K would give, so the shares add up to
F - 1. Shares under 0.002 are left out of the table.

2. Shares
=========

The following table compares each share with the plan's budget. The total
F - 1 at 500 MHz is 1.26 (NF 3.5 dB), against a budget of 1.05.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of F - 1
     - Budget
   * - Inverter, M3
     - 0.504
     - 0.35 for the inverter
   * - Inverter, M4
     - 0.126
     -
   * - Inverter gain-setting load RL
     - 0.042
     -
   * - Inverter gate bias RB, RBN
     - 0.005
     -
   * - CG load R1 and the low-gain shunt R1b
     - 0.227
     - 0.30
   * - CG input resistor R_A
     - 0.167
     - 0.15
   * - M1, after cancellation
     - 0.076
     - 0.10
   * - Combiner, M6, M5a, M5b, S2
     - 0.089
     - 0.05
   * - L1 series resistance
     - 0.012
     - 0.10 for the rest
   * - Total
     - 1.256
     - 1.05

The inverter is over its budget by about 0.33. Its devices are sized for an
input capacitance near 0.35 pF, so their gm cannot grow without losing the
match at 1.2 GHz; the inverter current (4.1 mA rather than 3.0 mA) was raised
instead. R_A sits slightly over its budget because A is at 0.27 V rather than
0.30 V.

A single frequency hides the flicker noise of M3, whose corner lies near
220 MHz at tt and 280 MHz at ff_hot. Averaged over the band at ff_hot, M3's
flicker noise adds 0.29 to F - 1 (from the ``.noise`` runs of the integration
review on commit 3706e1b, whose inverter differs from this one only in its
load capacitor), which is what keeps the ``nf_high_gain``
row open there (see the review table, item R2).
