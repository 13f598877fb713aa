CPU time in CI
==============

CI's budget is counted in CPU time, because a later machine may have only two cores and a CI
run stops after 120 minutes. The project allows 180 CPU-minutes for the whole of ``.ci/run``
with every part built, the drawn slice and array, the model, the self-test logic and its flow.
Before the model and the flow were built it allowed 150 CPU-minutes for the rest.

The figures below come from the CI run of commit 89a8087, ``.ci/run`` in a clean clone with an
empty HOME on a machine with eight cores, while four ``make mc`` samples ran beside it on the same
machine, which lengthens the wall time but not the CPU time of each process.
``.ci/cpu_sample.py`` read the CPU time (user plus system) of every
ngspice process inside the clone from ``/proc`` every 2 s, so each figure is up to 2 s short,
and a run that ended between two reads was not seen at all. Short runs such as ``offset``
are therefore counted short, and the table is a ranking of the benches rather than their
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
     - Sum in the run of dc7eb93 (s)
   * - khaps
     - mc_rw
     - 200 of 200
     - 18.9
     - 29.1
     - 4243
     - 4314
   * - khaps
     - macro
     - 15 of 15
     - 160.3
     - 164.3
     - 2378
     - 2067
   * - khaps
     - offset
     - 503 of 505
     - 1.3
     - 2.2
     - 609
     - 533
   * - khaps
     - standby_settled, 10 samples at ff
     - 10 of 10
     - 54.6
     - 60.5
     - 549
     - 580
   * - khaps
     - address
     - 1 of 1
     - 414.0
     - 414.0
     - 414
     - 435
   * - khaps
     - model, four decks at each of five corners
     - 20 of 20
     - 12.0
     - 48.6
     - 357
     - 445
   * - khaps
     - planted fault ``write_pulse_driver_long_l``, the model bench at five corners on the patched copy
     - 18
     - 15.4
     - 50.9
     - 349
     - 418
   * - colslice
     - offset
     - 100 of 100
     - 1.4
     - 2.4
     - 141
     - 96
   * - khaps
     - planted fault ``sae_without_read_gate``, macro at tt on the patched copy
     - 1 of 1
     - 127.7
     - 127.7
     - 128
     - 141
   * - khaps
     - standby, after a read and after a write
     - 1 of 1
     - 91.6
     - 91.6
     - 92
     - 83
   * - array
     - array_read, three corners
     - 3 of 3
     - 25.8
     - 27.5
     - 79
     - not built
   * - testslice
     - testslice_rw, three corners
     - 3 of 3
     - 7.9
     - 8.1
     - 23
     - not built
   * - khaps
     - flow (printed by ``flow/run.py``)
     - 1
     - 64
     - 64
     - 64
     - 87
   * - khaps
     - noise, 20 supply and temperature points over the five corners
     - 6 of 20
     - 0.2
     - 0.3
     - 1
     - 2

The ngspice processes that were seen took 9362 s. The whole run took 169.9 CPU-minutes
(168 min 33 s of user time and 1 min 25 s of system time) and 2417 s of wall time, within the
180 CPU-minute budget, and would take about 85 minutes on two cores. The spec check of
``signoff/khaps.toml`` took 2048 s of wall time and its three planted faults 226 s. The array's
and the test layout's configurations, with their DRC, LVS and extraction, took 32 s and 11 s
of wall time for their spec checks and under a minute each in all.

The model bench, its planted fault and the flow print their own CPU time, read from the
kernel's accounting of the processes that they waited for, so their share is exact rather
than sampled. In this run the model bench printed 371.0 s over its five corners (74.1 s at
tt), the same bench on the copy with the planted fault 369.3 s, and the flow 64 s, against
460.6 s, 444.3 s and 87 s in the run of dc7eb93. The model's far-word read on the whole macro
took 46.5 to 49.0 s a corner. The ``bist`` bench and its planted fault take about a second each
in Icarus. Taking those out leaves about 156.5 CPU-minutes (169.9 less 6.2, 6.2, 1.1 and well
under 0.1) for the rest of CI, 6.5 over the earlier 150. ``mc_rw`` is the largest part of that,
about 45 %.

Macro group before and after the drawn array
--------------------------------------------

The macro group is ``macro``, ``address``, ``standby`` and the planted fault on ``macro`` at tt.
In the two CI runs its sampled sums were 2726 s with the schematic array (dc7eb93) and 3012 s
with the extracted array (89a8087), 10.5 % more, from runs under different loads beside them.
Run side by side on the same machine, one process each with ``signoff sim signoff/khaps.toml
BENCH --corner C --samples 0 -j 1`` on commit aa4c58c and on the tree of commit 177b4d1, the
group took 1043.7 s of CPU before and 1103.2 s after (5.7 % more):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Schematic array (s)
     - Extracted array (s)
   * - macro, tt with its two 1.08 V points
     - 456.4
     - 480.7
   * - standby, ff
     - 89.7
     - 92.9
   * - address, tt
     - 497.6
     - 529.6

The flat extracted array holds 1664 devices, the replica column's cells among them, and 5636
capacitors, where the schematic array held 1568 devices with 576 wire resistors and capacitors
and the replica netlist the replica column's 32 devices, so each run does somewhat more work per
time point. No cut was needed to stay within 180 CPU-minutes.

``signoff run`` starts the runs in the order of the ``[[bench]]`` entries, which list the
longest single runs first.

Cut ahead of the retention rows
-------------------------------

Before the retention rows were added, ``mc_rw`` and the model bench's planted fault were cut
(``doc/bench_settings.rst``, Cut ahead of the retention rows). On one machine with other work
beside it, ten ``mc_rw`` runs of seed 7 at ss, 1.08 V, -40 C took 40.7 s of CPU a run on commit
4bba582, which first carried the retention devices, 27.7 s on commit 1a40a54 and 31.3 s on commit
566fb1d, before the retention devices. The model bench on the planted fault's copy took 664.7 s
of CPU over its five corners on commit 4bba582 and 264.9 s on commit 6724e52. The table above
still gives the run of 89a8087 and is remade from the next CI run.
