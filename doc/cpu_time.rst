CPU time in CI
==============

CI's budget is counted in CPU time, because a later machine may have only two cores and a CI
run stops after 120 minutes. The project allows 150 CPU-minutes for the whole of ``.ci/run``
with the drawn slice, and 180 once the model and the self-test flow are added.

The figures below come from the CI run of commit e61691b, ``.ci/run`` in a clean clone with an
empty HOME on a machine with eight logical cores. ``.ci/cpu_sample.py`` read the CPU time (user
plus system) of every ngspice process inside the clone from ``/proc`` every 2 s, so each
figure is at most 2 s short, and a run that ended between two reads was not seen at all. The
whole run's CPU time is the shell's ``times`` over all its children, which counts every
process that ``.ci/run`` waited for, ngspice, KLayout, Magic, Netgen, pip and Python alike.
Other simulations on the machine were stopped for the length of the run.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs seen
     - Median CPU a run (s)
     - Most (s)
     - Sum (s)
     - Budget a run (s)
   * - khaps
     - mc_rw
     - 200 of 200
     - 28.0
     - 46.1
     - 5640
     - 20, over
   * - khaps
     - macro
     - 15 of 15
     - 143.2
     - 159.8
     - 2172
     - 150, met
   * - khaps
     - address
     - 1 of 1
     - 507.4
     - 507.4
     - 507
     - none, the project's own row
   * - khaps
     - offset
     - 442 of 500
     - 0.9
     - 3.0
     - 408
     - 3, met
   * - khaps
     - planted fault (macro at tt on the patched copy)
     - 1 of 1
     - 168.6
     - 168.6
     - 169
     - 150, over
   * - colslice
     - offset
     - 85 of 100
     - 0.9
     - 2.3
     - 80
     - 3, met
   * - khaps
     - standby
     - 1 of 1
     - 60.1
     - 60.1
     - 60
     - 60, met
   * - khaps
     - noise
     - 1 of 5
     - 0.3
     - 0.3
     - 0
     - none

The ngspice runs that were seen took 9037 s. The whole run took 166.6 CPU-minutes (165 min 33 s
of user time and 1 min 7 s of system time) and 1870 s of wall time, so it is over the 150
CPU-minute budget by 11 %, and would take about 83 minutes on two cores. ``mc_rw`` alone took
94 CPU-minutes. Its runs cost 23 s alone at tt on a quieter machine (``doc/bench_settings.rst``)
and a median 28 s with eight runs sharing the cores. The step settings cannot be loosened
further within the deck's own bounds (a relative tolerance of 3e-4 moved read_split_mv by
4.3 mV against its 2 mV bound, ``doc/bench_settings.rst``), and the remaining cuts (a deck-local control without the
three data registers that the critical column does not use, and the replica row's gate loads as
capacitors) are not made yet. The budget is listed as ``cpu_budget`` in ``signoff/pending``.

The spec check of ``signoff/khaps.toml`` took 1632 s of wall time and its planted fault 174 s.
``signoff run`` starts the runs in the order of the ``[[bench]]`` entries, which list the
longest single runs first.
