CPU time in CI
==============

CI's budget is counted in CPU time, because a later machine may have only two cores and a CI
run stops after 120 minutes. The project allows 180 CPU-minutes for the whole of ``.ci/run``
with every part built, the drawn slice, the model, the self-test logic and its flow, and
150 CPU-minutes for the rest of CI without the model, the self-test logic and the flow.

The figures below come from the CI run of commit dc7eb93, ``.ci/run`` in a clean clone with an
empty HOME on a machine with eight cores, while other simulations ran beside it on the same
machine, which lengthens the wall time but not the CPU time of each process.
``.ci/cpu_sample.py`` read the CPU time (user plus system) of every
ngspice process inside the clone from ``/proc`` every 2 s, so each figure is up to 2 s short,
and a run that ended between two reads was not seen at all. Short runs such as ``offset``
are therefore counted well short, and the table is a ranking of the benches rather than their
exact cost. The flow's time below is the figure that ``flow/run.py`` printed itself. The whole
run's CPU time is the shell's ``times`` over all its children, which counts every process that
``.ci/run`` waited for, ngspice, KLayout, Magic, Netgen, Yosys, OpenROAD, Icarus, pip and
Python alike.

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
     - 21.4
     - 29.6
     - 4314
   * - khaps
     - macro
     - 15 of 15
     - 137.1
     - 149.8
     - 2067
   * - khaps
     - standby_settled, 10 samples at ff
     - 10 of 10
     - 57.9
     - 66.1
     - 580
   * - khaps
     - offset
     - 499 of 505
     - 1.1
     - 2.9
     - 533
   * - khaps
     - model, four decks at each of five corners
     - 20 of 20
     - 14.8
     - 60.5
     - 445
   * - khaps
     - address
     - 1 of 1
     - 434.7
     - 434.7
     - 435
   * - khaps
     - planted fault ``write_pulse_driver_long_l``, the model bench at five corners on the patched copy
     - 20
     - 12.7
     - 64.6
     - 418
   * - khaps
     - planted fault ``sae_without_read_gate``, macro at tt on the patched copy
     - 1 of 1
     - 141.1
     - 141.1
     - 141
   * - colslice
     - offset
     - 87 of 100
     - 1.0
     - 3.8
     - 96
   * - khaps
     - flow (printed by ``flow/run.py``)
     - 1
     - 87
     - 87
     - 87
   * - khaps
     - standby, after a read and after a write
     - 1 of 1
     - 82.8
     - 82.8
     - 83
   * - khaps
     - noise, 20 supply and temperature points over the five corners
     - 7 of 20
     - 0.2
     - 0.6
     - 2

The ngspice processes that were seen took 9113 s. The whole run took 168.7 CPU-minutes
(167 min 26 s of user time and 1 min 17 s of system time) and 2071 s of wall time, within the
180 CPU-minute budget, and would take about 85 minutes on two cores. The spec check of
``signoff/khaps.toml`` took 1733 s of wall time and its three planted faults 267 s. Against
the run of c09f6c1 (156.3 CPU-minutes), the settled standby row added about 580 s and the
standby deck's write case about 30 s.

The model bench, its planted fault and the flow print their own CPU time, read from the
kernel's accounting of the processes that they waited for, so their share is exact rather
than sampled. In this run the model bench printed 460.6 s over its five corners (96.8 s at
tt), the same bench on the copy with the planted fault 444.3 s, and the flow 87 s. The
``bist`` bench and its planted fault take about a second each in Icarus. Taking those out
leaves about 152.2 CPU-minutes (168.7 less 7.7, 7.4, 1.5 and well under 0.1) for the rest of
CI, 2.2 over the 150 that the project allowed before the model and flow were built. ``mc_rw``
is the largest part of that, about half.

``signoff run`` starts the runs in the order of the ``[[bench]]`` entries, which list the
longest single runs first.
