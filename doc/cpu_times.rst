.. ---------------------------------------------------------------------------
.. cpu_times.rst    bench run times of one sign-off run
.. ---------------------------------------------------------------------------

=================================
allband bench run times
=================================

1. Run
======

The times below come from run E: ``make test`` on commit 692cc01, whose
``make signoff`` runs ``signoff run`` on both configurations, the command
that CI runs, on the 8-core development machine. They were read afterwards
by ``make bench-times`` (``tools/bench_times.py``). A run's time is the
span between the deck that signoff writes and the simulator's last log
line. ngspice runs on one thread, so this is its CPU time give or take the
machine's load; signoff ran up to eight runs at once. ``.ci/run`` prints the
same table for every CI run.

Every row of ``signoff/allband.toml`` now runs on the extracted core:
Magic's netlist holds 687 devices, with each finger of a multi-finger
device and each decoupling branch as its own instance, and 314 wiring
capacitors, against 130 kit device instances in the schematic's netlists.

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
     - 1.9
     - 2.7
     - 10
     - within
   * - stability
     - 5
     - 1.8
     - 2.1
     - 10
     - within
   * - noise
     - 5
     - 1.7
     - 2.0
     - 10
     - within
   * - compression
     - 5
     - 56.1
     - 60.8
     - 60
     - over
   * - function
     - 5
     - 34.5
     - 39.5
     - 60
     - within
   * - startup
     - 5
     - 339.6
     - 352.6
     - 120
     - over
   * - quiet
     - 5
     - 334.4
     - 354.3
     - 60
     - over
   * - cancel
     - 5
     - 2.0
     - 2.4
     - 10
     - within

startup and quiet are over their budgets by five and six times, and
compression's longest run is 0.8 s over, because of the extracted netlist's
size: on the schematic (run a09d4fa) they took 20, 20 and 3.7 s. The
budgets are the plan's, not limits of the specification, and the benches
were not shortened to meet them. The whole ``make test`` of run E, the
Python environment's installation and the GDS build included, took 15 min
44 s of wall time (71 min of CPU), under the 30 min that the plan allows a
CI run on 8 cores. The model bench is not built yet and has no time.
