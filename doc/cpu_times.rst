.. ---------------------------------------------------------------------------
.. cpu_times.rst    bench run times of one sign-off run
.. ---------------------------------------------------------------------------

=================================
allband bench run times
=================================

1. Run
======

The times below come from run E2: ``make test`` on commit a2887cb, whose
``make signoff`` runs ``signoff run`` on both configurations, the command
that CI runs, on the 8-core development machine. They were read afterwards
by ``make bench-times`` (``tools/bench_times.py``). A run's time is the
span between the deck that signoff writes and the simulator's last log
line. ngspice runs on one thread, so this is its CPU time give or take the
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
     - 2.8
     - 4.5
     - 10
     - within
   * - stability
     - 5
     - 2.6
     - 3.8
     - 10
     - within
   * - noise
     - 5
     - 2.8
     - 3.1
     - 10
     - within
   * - compression
     - 5
     - 89.0
     - 96.0
     - 60
     - over
   * - function
     - 5
     - 46.5
     - 50.5
     - 60
     - within
   * - startup
     - 5
     - 443.9
     - 464.7
     - 120
     - over
   * - quiet
     - 5
     - 405.5
     - 426.6
     - 60
     - over
   * - cancel
     - 5
     - 2.9
     - 3.4
     - 10
     - within

startup, quiet and compression are over their budgets, by four, seven and
1.6 times at their longest, because of the extracted netlist's size: on the
schematic (run a09d4fa) they took 20, 20 and 3.7 s. The budgets are the
plan's, not limits of the specification, and the benches were not
shortened to meet them. The whole ``make test`` of run E2, the Python
environment's installation excluded and the GDS build included, took
18 min 30 s of wall time (90 min of CPU), under the 30 min that the plan
allows a CI run on 8 cores. An earlier run on commit 692cc01, with the
environment's installation, took 15 min 44 s. The model bench is not built
yet and has no time.
