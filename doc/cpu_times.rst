.. ---------------------------------------------------------------------------
.. cpu_times.rst    bench run times of one sign-off run
.. ---------------------------------------------------------------------------

=================================
allband bench run times
=================================

1. Run
======

The times below come from run E5: ``JOBS=7 make signoff`` on commit 6ebe550
in the working checkout, which runs ``signoff run`` on both configurations,
the command that CI runs, on the 8-core development machine, with one antenna
check running beside it. The table was printed by ``make bench-times``
(``tools/bench_times.py``). A run's time is the span between the deck (or,
for the model's command bench, the command line) that signoff writes and the
last line of the run's log. ngspice runs on one thread, so this is its CPU
time give or take the machine's load, and signoff may write a deck before the
run starts, so the span can hold some waiting too. ``.ci/run`` prints the
same table for every CI run.

Every row of ``signoff/allband.toml`` runs on the extracted core: Magic's
netlist holds each finger of a multi-finger device and each decoupling
branch as its own instance, and the decoupling's 320 fingers are about half
of its transistors.

2. Times
========

The following table compares each bench with its budget from the plan, for
one run at one corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean (s)
     - Longest (s)
     - Budget (s)
     - Against budget
   * - sparam
     - 25 (5 corners, 20 mismatch samples)
     - 3.6
     - 4.6
     - 10
     - within
   * - stability
     - 5
     - 2.7
     - 3.1
     - 10
     - within
   * - noise
     - 5
     - 2.5
     - 3.1
     - 10
     - within
   * - compression
     - 5
     - 81.6
     - 91.6
     - 60
     - over
   * - function
     - 5
     - 41.5
     - 45.9
     - 60
     - within
   * - startup
     - 5
     - 119.1
     - 153.8
     - 120
     - over at its longest
   * - quiet
     - 5
     - 47.7
     - 57.1
     - 60
     - within
   * - cancel
     - 5
     - 3.2
     - 3.5
     - 10
     - within
   * - model
     - 5
     - 84.5
     - 88.0
     - 180
     - within

The compression bench is over its budget, and the startup bench's longest
span, at ss_cold, is over its budget by this measure, though its ngspice
process took 117 s of CPU in the run of section 3. The budgets are the plan's,
not limits of the specification. The whole ``make signoff`` of run E5 took
about 12 minutes of wall time. ``.ci/run`` on commit c8860d9, in a clean
clone with an empty HOME and the antenna check running beside the sign-off,
took 569 s of wall time with the Python environment's installation, and gave
the same figures as run E5 in every row.

3. Start-up and quiet benches
=============================

Both benches were reworked after run E4 to run within their budgets. The
start-up bench stops its 0.5 ns run once the supply current has settled and
takes the final current from a second power-up at steps up to 20 ns. Its fine
run is paused by point count, so its steps up to that point are those of the
whole 15 us run, and every figure that it prints is unchanged at all five
corners. The quiet bench lets ngspice choose its steps, up to 100 ps, under
reltol 1e-5 and vntol 1e-8. Its ripple of about 1 uV lies near the default
vntol of 1 uV, so under the default tolerances its later digits followed the
step sequence. Hand runs of the deck that signoff wrote for tt on commit
4ecc540, with only the steps or tolerances changed, gave 1.149 uV in HG at
10 ps steps, 1.098 uV at 5 ps and 1.200 uV with reltol 1e-4. Under the tight
tolerances the ripple converges: hand runs of the new deck with the maximum
step cut from 100 ps to 20 ps moved it by 0.03 % at tt and 0.11 % at ss_hot.
It now reads 1 to 6 % higher than before at every corner, against a limit of
1 mV.

The following table gives the CPU time of one run, the user and system time of
its ngspice process, from two runs of ``signoff sim signoff/allband.toml
startup quiet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``: before on
commit 4ecc540 and after on commit ad22ab0. The same runs vary by about 20 %
with the load of the machine, which is shared.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, tt (s)
     - After, tt (s)
     - After, longest corner (s)
     - Budget (s)
   * - startup
     - 218.5
     - 98.5
     - 117.2 (ss_cold)
     - 120
   * - quiet
     - 281.5
     - 34.4
     - 42.7 (ss_hot)
     - 60

The start-up bench has little room. Its fine runs must reach the settling
time, 4.8 us at ss_cold, in both modes, which takes about 20,000 points at
4 to 6 ms each on the extracted core.
