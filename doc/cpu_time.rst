CPU time in CI
==============

CI's budget is counted in CPU time, because a later machine may have only two cores and a CI
run stops after 120 minutes. The project allows 180 CPU-minutes for the whole of ``.ci/run``
with every part built, the drawn slice, the model, the self-test logic and its flow, and
150 CPU-minutes for the rest of CI without the model, the self-test logic and the flow.

The figures below come from the CI run of commit c09f6c1, ``.ci/run`` in a clean clone with an
empty HOME on a machine with eight cores. Other simulations on the machine were stopped for
the length of the run. ``.ci/cpu_sample.py`` read the CPU time (user plus system) of every
ngspice process inside the clone from ``/proc`` every 2 s, so each figure is up to 2 s short,
and a run that ended between two reads was not seen at all. Short runs such as ``offset``
(1.4 s of CPU for one run at tt, timed alone with ngspice on its deck from ``signoff sim`` at commit 80e6970) are therefore counted well short, and the table is a
ranking of the benches rather than their exact cost. It did not see the OpenROAD flow's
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
     - 22.2
     - 27.6
     - 4489
   * - khaps
     - macro
     - 15 of 15
     - 131.4
     - 140.3
     - 1979
   * - khaps
     - address
     - 1 of 1
     - 434.8
     - 434.8
     - 435
   * - khaps
     - model, four decks at each of five corners
     - 19 of 20
     - 21.0
     - 55.5
     - 411
   * - khaps
     - planted fault ``write_pulse_driver_long_l``, the model bench at five corners on the patched copy
     - 19
     - 20.3
     - 56.5
     - 405
   * - khaps
     - offset
     - 407 of 505
     - 0.8
     - 2.3
     - 339
   * - khaps
     - planted fault ``sae_without_read_gate``, macro at tt on the patched copy
     - 1 of 1
     - 144.7
     - 144.7
     - 145
   * - colslice
     - offset
     - 73 of 100
     - 0.8
     - 2.2
     - 59
   * - khaps
     - flow (printed by ``flow/run.py``)
     - 1
     - 78
     - 78
     - 78
   * - khaps
     - standby
     - 1 of 1
     - 52.8
     - 52.8
     - 53
   * - khaps
     - noise
     - 1 of 5
     - 0.2
     - 0.2
     - 0

The ngspice processes that were seen took 8313 s. The whole run took 156.3 CPU-minutes
(154 min 58 s of user time and 1 min 20 s of system time) and 1718 s of wall time, within the
180 CPU-minute budget, and would take about 78 minutes on two cores. The spec check of
``signoff/khaps.toml`` took 1398 s of wall time and its three planted faults 257 s. The
same run of commit b02fe91, with the same figures, took 167.6 CPU-minutes and 1876 s, so
the machine's speed moves the total by about 7 % from one run to the next.

The model bench, its planted fault and the flow print their own CPU time, read from the
kernel's accounting of the processes that they waited for, so their share is exact rather
than sampled. In this run the model bench printed 430.8 s over its five corners (85.9 s at
tt), the same bench on the copy with the planted fault 425.2 s, and the flow 78 s. The
``bist`` bench and its planted fault take about a second each in Icarus. Taking those out
leaves 140.7 CPU-minutes (156.3 less 7.2, 7.1, 1.3 and well under 0.1) for the rest of CI,
within its 150. ``mc_rw`` is the largest part of that, about half, after its unused data
registers and the replica row's access gates were lumped (``doc/bench_settings.rst``).

``signoff run`` starts the runs in the order of the ``[[bench]]`` entries, which list the
longest single runs first.
