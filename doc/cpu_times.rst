.. ---------------------------------------------------------------------------
.. cpu_times.rst    bench run times of one sign-off run
.. ---------------------------------------------------------------------------

=================================
allband bench run times
=================================

1. Run
======

The times below come from run E4: ``.ci/run``, which runs ``make test``, on
commit f869c36 in a clean clone. Its ``make signoff`` runs ``signoff run``
on both configurations, the command that CI runs, on the 8-core development
machine, and ``.ci/run`` printed the table after it
(``tools/bench_times.py``, as ``make bench-times`` runs it). A run's time is the
span between the deck (or, for the model's command bench, the command line)
that signoff writes and the last line of the run's log. ngspice runs on one thread, so this is its CPU time give or take the
machine's load; signoff ran up to eight runs at once. ``.ci/run`` prints the
same table for every CI run.

Every row of ``signoff/allband.toml`` runs on the extracted core: Magic's
netlist holds 696 devices, with each finger of a multi-finger device and
each decoupling branch as its own instance, and 305 wiring capacitors,
against 131 kit device instances in the schematic's netlists.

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
     - 3.2
     - 4.2
     - 10
     - within
   * - stability
     - 5
     - 2.6
     - 3.1
     - 10
     - within
   * - noise
     - 5
     - 2.3
     - 2.8
     - 10
     - within
   * - compression
     - 5
     - 79.3
     - 94.2
     - 60
     - over
   * - function
     - 5
     - 39.3
     - 45.6
     - 60
     - within
   * - startup
     - 5
     - 415.1
     - 452.2
     - 120
     - over
   * - quiet
     - 5
     - 390.1
     - 456.2
     - 60
     - over
   * - cancel
     - 5
     - 2.1
     - 2.3
     - 10
     - within
   * - model
     - 5
     - 61.7
     - 65.9
     - 180
     - within

startup, quiet and compression are over their budgets, by four, eight and
1.6 times at their longest, because of the extracted netlist's size: on the
schematic (run a09d4fa) they took 20, 20 and 3.7 s. The budgets are the
plan's, not limits of the specification, and the benches were not
shortened to meet them. The model bench, which simulates every block and
the whole amplifier's ``.noise`` at its corner, is within its budget. The
whole ``.ci/run`` of run E4, with the Python environment's installation and
the GDS build, took 1111 s (18 min 31 s) of wall time, under the 30 min
that the plan allows a CI run on 8 cores.
