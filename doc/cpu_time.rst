CPU time in CI
==============

CI's budget is counted in CPU time, because a later machine may have only two cores and a CI
run stops after 120 minutes. The project allows 180 CPU-minutes for the whole of ``.ci/run``
with every part built, the drawn slice, the model, the self-test logic and its flow.

The figures below come from the CI run of commit b02fe91, ``.ci/run`` in a clean clone with an
empty HOME on a machine with eight cores. Other simulations on the machine were stopped for
the length of the run. ``.ci/cpu_sample.py`` read the CPU time (user plus system) of every
ngspice process inside the clone from ``/proc`` every 2 s, so each figure is at most 2 s short,
and a run that ended between two reads was not seen at all. It did not see the OpenROAD flow's
tools or KLayout in this run, so the flow's time below is the figure that ``flow/run.py``
printed itself. The whole run's CPU time is the shell's ``times`` over all its children, which
counts every process that ``.ci/run`` waited for, ngspice, KLayout, Magic, Netgen, Yosys,
OpenROAD, Icarus, pip and Python alike.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Processes seen
     - Median CPU a process (s)
     - Most (s)
     - Sum (s)
   * - khaps
     - mc_rw
     - 200 of 200
     - 22.4
     - 30.5
     - 4495
   * - khaps
     - macro
     - 15 of 15
     - 142.5
     - 156.7
     - 2155
   * - khaps
     - offset
     - 473 of 505
     - 1.2
     - 3.8
     - 597
   * - khaps
     - address
     - 1 of 1
     - 483.2
     - 483.2
     - 483
   * - khaps
     - planted fault ``write_pulse_driver_long_l``, the model bench at five corners on the patched copy
     - 20
     - 15.1
     - 64.8
     - 474
   * - khaps
     - model, four decks at each of five corners
     - 19 of 20
     - 20.6
     - 65.6
     - 459
   * - khaps
     - planted fault ``sae_without_read_gate``, macro at tt on the patched copy
     - 1 of 1
     - 153.6
     - 153.6
     - 154
   * - colslice
     - offset
     - 88 of 100
     - 1.2
     - 3.5
     - 104
   * - khaps
     - flow (printed by ``flow/run.py``)
     - 1
     - 90
     - 90
     - 90
   * - khaps
     - standby
     - 1 of 1
     - 54.8
     - 54.8
     - 55
   * - khaps
     - noise
     - 1 of 5
     - 0.2
     - 0.2
     - 0

The ngspice processes that were seen took 8976 s. The whole run took 167.6 CPU-minutes
(166 min 3 s of user time and 1 min 30 s of system time) and 1876 s of wall time, within the
180 CPU-minute budget, and would take about 84 minutes on two cores. The spec check of
``signoff/khaps.toml`` took 1500 s of wall time and its three planted faults 301 s. The
``bist`` bench and its planted fault take about a second each in Icarus.

Before the model and the flow were built, the project allowed 150 CPU-minutes for the rest of
CI. Taking the model bench, its planted fault, the flow and the ``bist`` bench out of this run
leaves about 150 CPU-minutes (167.6 less 7.7, 7.9, 1.5 and well under 0.1), an estimate from
the sampled figures rather than a run of its own. ``mc_rw`` took 20 % less than in the run of
commit e61691b (4495 s against 5640 s), after its unused data registers and the replica row's
access gates were lumped (``doc/bench_settings.rst``).

``signoff run`` starts the runs in the order of the ``[[bench]]`` entries, which list the
longest single runs first.
