CPU time in CI
==============

CI's budget is counted in CPU time, because a later machine may have only two cores and a CI
run stops after 120 minutes. The project allows 180 CPU-minutes for the whole of ``.ci/run``
with every part built, the drawn slice and array, the model, the self-test logic and its flow.

The figures below come from the CI run of commit 95b7392, ``.ci/run`` in a clean clone with an
empty HOME on a machine with eight cores, while ``make crossings JOBS=3`` ran beside it on the
same machine, which lengthens the wall time and may also lengthen each process's CPU time.
``.ci/cpu_sample.py`` read the CPU time (user plus system) of every
ngspice process inside the clone from ``/proc`` every 2 s, so each figure is up to 2 s short,
and a run that ended between two reads was not seen at all. Short runs such as ``offset``
are therefore counted short, and the table is a ranking of the benches rather than their
exact cost. The flow's time below is the figure that ``flow/run.py`` printed itself. The whole
run's CPU time is the shell's ``times`` over all its children, which counts every process that
``.ci/run`` waited for, ngspice, KLayout, Magic, Netgen, Yosys, OpenROAD, Icarus, pip and
Python alike. The last two columns give the sums of the CI run of 171abdb, whose benches differ
only in the sense wait's capacitor and which ran beside ``make crossings JOBS=2``, and of the CI
run of 89a8087, before the retention mode.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Processes seen
     - Median CPU a process (s)
     - Most (s)
     - Sum (s)
     - Sum in the run of 171abdb (s)
     - Sum in the run of 89a8087 (s)
   * - khaps
     - mc_rw
     - 200 of 200
     - 33.0
     - 42.1
     - 6639
     - 5503
     - 4243
   * - khaps
     - macro
     - 15 of 15
     - 225.5
     - 249.7
     - 3419
     - 3133
     - 2378
   * - khaps
     - standby_settled, 10 samples at ff
     - 10 of 10
     - 102.5
     - 105.3
     - 1020
     - 879
     - 549
   * - khaps
     - offset
     - 504
     - 1.8
     - 4.1
     - 910
     - 791
     - 609
   * - khaps
     - model, five decks at each of five corners
     - 25
     - 13.6
     - 102.8
     - 827
     - 640
     - 357
   * - khaps
     - address
     - 1 of 1
     - 768.7
     - 768.7
     - 769
     - 672
     - 414
   * - khaps
     - retention, 10 samples at ff
     - 10 of 10
     - 53.4
     - 75.7
     - 560
     - 563
     - not built
   * - khaps
     - wake, the access row's ten points and ff
     - 11 of 11
     - 42.2
     - 46.3
     - 465
     - 481
     - not built
   * - khaps
     - planted fault ``write_pulse_driver_long_l``, the model bench at five corners on the patched copy
     - 20
     - 9.2
     - 42.5
     - 292
     - 278
     - 349
   * - khaps
     - planted fault ``sae_without_read_gate``, macro at tt on the patched copy
     - 1
     - 200.7
     - 200.7
     - 201
     - 199
     - 128
   * - colslice
     - offset
     - 100
     - 1.8
     - 3.7
     - 182
     - 151
     - 141
   * - khaps
     - standby, after a read and after a write
     - 1 of 1
     - 145.4
     - 145.4
     - 145
     - 114
     - 92
   * - khaps
     - retention_vssa, every corner at -40 and 85 C
     - 10 of 10
     - 10.9
     - 16.3
     - 111
     - 109
     - not built
   * - khaps
     - planted fault ``data_input_without_isolation``, retention_clk at ff on the patched copy
     - 1
     - 104.9
     - 104.9
     - 105
     - 71
     - not built
   * - array
     - array_read, three corners
     - 3 of 3
     - 31.6
     - 31.6
     - 93
     - 105
     - 79
   * - khaps
     - retention_clk, ff
     - 1 of 1
     - 61.9
     - 61.9
     - 62
     - 60
     - not built
   * - testslice
     - testslice_rw, three corners
     - 3 of 3
     - 11.2
     - 11.2
     - 32
     - 38
     - 23
   * - khaps
     - retention_margin, 300 samples
     - 90 of 300
     - 0.2
     - 0.6
     - 17
     - 19
     - not built
   * - khaps
     - noise, 20 supply and temperature points over the five corners
     - 9 of 20
     - 0.3
     - 0.4
     - 2
     - 2
     - 1
   * - tool
     - vvp (Icarus)
     - 1
     - 0.1
     - 0.1
     - 0
     - 0
     - not listed
   * - tool
     - iverilog
     - 1
     - 0.0
     - 0.0
     - 0
     - not seen
     - not listed
   * - khaps
     - flow (printed by ``flow/run.py``)
     - 1
     - 133
     - 133
     - 133
     - 109
     - 64

The ngspice processes that were seen took 15852 s. The whole run took 285.9 CPU-minutes
(283 min 28 s of user time and 2 min 29 s of system time) and 3142 s of wall time, over the
180 CPU-minute budget (``ci_cpu_budget`` in ``signoff/pending``). On two cores it would take
about 143 minutes, past the 120 minutes after which a CI run stops. The spec check of
``signoff/khaps.toml`` took 2766 s of wall time and its four planted faults 210 s. The run of
171abdb took 252.6 CPU-minutes (250 min 16 s and 2 min 18 s), 13808 s of sampled ngspice time
and 2675 s of wall time, so the same work varied by about 13 % between two runs on this
machine, and ``mc_rw`` alone by 21 % (5503 s and 6639 s).

The model bench, its planted fault and the flow print their own CPU time, read from the
kernel's accounting of the processes that they waited for, so their share is exact rather
than sampled. In this run the model bench printed 851.7 s over its five corners (170.2 s at
tt), the same bench on the copy with the planted fault 310.9 s, and the flow 133 s, against
663.9 s, 298.4 s and 109 s in the run of 171abdb and 371.0 s, 369.3 s and 64 s in the run of
89a8087. The model bench now also runs the wake deck at each corner, and the planted fault stops
after March C- fails (``doc/bench_settings.rst``, Cut ahead of the retention rows). ``mc_rw`` is
the largest part of the run, about 39 % of the CPU.

Growth since the run of 89a8087
-------------------------------

The run took 116.0 CPU-minutes more than that of 89a8087, and that of 171abdb 82.7. The
retention mode's own benches, ``retention``, ``retention_clk``, ``retention_vssa``,
``retention_margin``, ``wake`` and the planted fault on isolation, took 1320 s of the sampled
time, about 22 CPU-minutes (1303 s in the run of 171abdb). The rest of the growth is in benches
that ran before the mode too, and part of it appears to come from the machine rather than the
design. Run by hand side by side on this machine, ``signoff sim signoff/khaps.toml macro
--corner tt`` (the macro at tt with its two 1.08 V points, three runs at once) took 638 s of user
time on a copy of commit 566fb1d, the last before the mode, and 700 s on the tree of commit
bbbd683, whose macro deck is that of 171abdb. The same three runs had taken 481 s on commit
177b4d1 in the side-by-side below. One ``mc_rw`` run of commit 566fb1d at ss, -40 C, run by hand
on the machine, took 44.1 s of CPU against 21.3 s a run in the CI of that commit (4267 s over
200), in 6480 transient Newton iterations, against 4301 for a run of the present deck with about
850 more in its operating point. No cut beyond those of ``doc/bench_settings.rst`` was measured.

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
gives the first CI run with the retention rows.
