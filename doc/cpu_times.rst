.. ---------------------------------------------------------------------------
.. cpu_times.rst    bench run times of one sign-off run
.. ---------------------------------------------------------------------------

=================================
allband bench run times
=================================

1. Run
======

The times below come from ``make signoff`` (``signoff run
signoff/allband.toml``, the command that CI runs) on commit 02d1559, on the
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
     - 0.5
     - 0.6
     - 10
   * - stability
     - 5
     - 0.4
     - 0.5
     - 10
   * - noise
     - 5
     - 0.4
     - 0.5
     - 10
   * - compression
     - 5
     - 4.1
     - 4.6
     - 60
   * - function
     - 5
     - 2.0
     - 2.3
     - 60
   * - startup
     - 5
     - 16.9
     - 17.5
     - 120
   * - quiet
     - 5
     - 17.7
     - 19.4
     - 60
   * - cancel
     - 5
     - 0.4
     - 0.5
     - 10

The whole ``make signoff`` took about one minute of wall time, the planted fault's rerun
included. The model bench is not built yet and has no time.
