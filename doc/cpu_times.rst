.. ---------------------------------------------------------------------------
.. cpu_times.rst    bench run times of one sign-off run
.. ---------------------------------------------------------------------------

=================================
allband bench run times
=================================

1. Run
======

The times below come from ``make signoff`` (``signoff run
signoff/allband.toml``, the command that CI runs) on commit a09d4fa, on the
8-core development machine, read afterwards by ``make bench-times``
(``tools/bench_times.py``). A run's time is the span between the deck that
signoff writes and the simulator's last log line. ngspice runs on one thread,
so this is its CPU time give or take the machine's load; signoff ran up to
eight runs at once. ``.ci/run`` prints the same table for every CI run.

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
   * - sparam
     - 25 (5 corners, 20 mismatch samples)
     - 0.7
     - 0.9
     - 10
   * - stability
     - 5
     - 0.4
     - 0.5
     - 10
   * - noise
     - 5
     - 0.4
     - 0.6
     - 10
   * - compression
     - 5
     - 3.5
     - 3.7
     - 60
   * - function
     - 5
     - 2.2
     - 2.6
     - 60
   * - startup
     - 5
     - 19.1
     - 20.3
     - 120
   * - quiet
     - 5
     - 18.5
     - 20.4
     - 60
   * - cancel
     - 5
     - 0.4
     - 0.5
     - 10

The whole ``make signoff`` took 45 s of wall time for both configurations, the
planted fault's rerun included. The model bench is not built yet and has no time.
