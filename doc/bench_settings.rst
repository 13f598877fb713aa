Bench settings
==============

Each transient bench deck sets its own integration method, step ceiling and truncation
tolerance in its ``.options`` and ``tran`` lines. ``benches/gen_macro.py`` keeps them for the
``macro``, ``address``, ``standby`` and ``standby_settled`` decks in ``SETTINGS``, and
``benches/gen_mc_rw.py`` writes those of ``mc_rw``. The sign-off configuration adds
``reltol=1e-4 klu`` to every bench, and a deck's own ``.options`` line, read after it, can
loosen that. A setting is taken only after a reference run of the same deck, with Gear
integration, a 10 ps maximum step and reltol=1e-4, has shown that it keeps the deck's own
figures within these bounds:

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures and bounds against the reference
   * - macro, address
     - access_ns within 1 %, split_mv within 2 mV, energy_pj within 2 %
   * - mc_rw
     - write_ns within 2 %, read_split_mv and read_pre_mv within 2 mV
   * - standby
     - leak_ua and leak_write_ua within 2 %
   * - standby_settled
     - leak_read_ua and leak_write_ua within 1 %

Running a reference
-------------------

Run the bench once through ``signoff sim signoff/khaps.toml macro --corner tt`` after
``make netlists``. The run's deck is left in ``build/signoff/khaps.sim.macro/spec/``. Copy
its ``run.sp`` and ``cells.spice`` into a folder of your own under ``build/`` and write a
``.spiceinit`` there with the kit's three ``osdi`` lines (as the Makefile's ``tt`` target
writes them) and ``set num_threads=1``. For the reference, change the deck's
``.options method=...`` line to ``.options method=gear`` and its ``tran`` line to
``tran 10p STOP 0 10p uic``, and leave everything else alone, so that the reference and the
candidate differ only in their settings. Run ``/usr/bin/time ngspice -b run.sp`` in that
folder and take the CPU time as user plus system. ``rusage all`` at the end of the
``.control`` block also prints the time points and Newton iterations. Measure a macro or
address run with ``build/venv/bin/python benches/measure_macro.py benches/macro.json --raw
macro.raw``. The other decks print their figures in the log.

The CPU times below come from one ngspice process with one thread, while other simulations
shared the machine's eight cores. The same simulation repeated took up to 15 % more or less
CPU, so the iteration counts are the steadier measure of cost.

Deck structure
--------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Before
     - Now
   * - macro
     - two idle cycles and an unjudged read of word 0, then six judged cycles (94 ns)
     - one idle cycle and the unjudged read, then the same six judged cycles (84 ns)
   * - address
     - reset, each row's number into column 0 of all 16 rows and three words into row 5, all 19 read back (41 cycles, 414 ns)
     - reset, then 13 words written and read back (28 cycles, 284 ns)
   * - standby
     - reset of three cycles, then 40 ns with the clock stopped (74 ns)
     - reset of two cycles, 40 ns with the clock stopped, a write and another 40 ns with the clock stopped (118 ns)
   * - standby_settled
     - no such deck
     - the standby sequence with 400 ns in place of each 40 ns stop (838 ns)
   * - mc_rw
     - full replica column, its data-line copy and four full predecoders
     - replica cells held off, the data-line copy and the unused predecoder outputs lumped as capacitors

The idle cycle loads every register and clears the cycle flip-flop, and the unjudged read
sets the four hold latches, so the first judged read still toggles all four outputs from a
known value.

The address sequence writes each row's number into column 0 of rows 0, 1, 2, 4, 8, 15, 14,
13, 11 and 7 (all zeros, walking ones, all ones and walking zeros on A5 to A2), then 1010,
0101 and 1100 into columns 1, 2 and 3 of row 0 (walking ones and zeros on A1 and A0). Every
word is distinct, and the column words sit in row 0, so the written addresses include all
zeros and the walking ones over all six address bits. A model of the sequence in a few lines
of Python, with each address mapped through a faulty decode before the write and the read, finds every
stuck address bit and every pair of bits shorted together (both polarities, and either bit
driving the other) as at least one wrong word.

Lumped loads in mc_rw
---------------------

A lumped load is the charge that the devices left out draw over their swing, divided by the
swing. Each was measured in a small deck of its own at tt, 1.2 V, 27 C and at ss, 1.08 V,
-40 C (the decoder and replica loads also at 85 C), and no value moved by more than 7 %
between them.

.. list-table::
   :header-rows: 1

   * - Load
     - Node
     - Value
   * - three slices left out
     - cs0 to cs3, cs0_b to cs3_b, wp, pae, sae
     - 7.2, 13, 18, 34 and 21 fF (before, 9, 13, 18, 10 and 10 fF)
   * - control wire, as in the macro
     - the twelve control lines
     - 9 fF each (before, none)
   * - sense amplifier of the replica's data-line copy
     - pae
     - 11.3 fF
   * - three predecoder outputs left out
     - wl_en, once for each of the two predecoders it enables
     - 7.2 fF
   * - complement inverter and one output gate left out
     - ra2 to ra5
     - 3.2 fF
   * - twelve replica cells held off
     - rbl
     - 1.5 fF
   * - off mux devices, write driver and sense amplifier of the data-line copy
     - rdl
     - 15 fF

The charge on rdl gives 18 fF, but with that value sae fired 30 ps later than with the full
replica column. 15 fF puts sae within 1 ps of it. The comparison below uses nominal models
(no mismatch), trapezoidal integration with a 50 ps ceiling, and the same deck with and
without the lumps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck
     - sae after the read edge
     - write_ns
     - read_split_mv
     - read_pre_mv
     - CPU s
   * - ss, 1.08 V, -40 C
     - all simulated
     - 2.6371 ns
     - 1.5588 ns
     - 832.22 mV
     - 398.12 mV
     - 44
   * - ss, 1.08 V, -40 C
     - lumped
     - 2.6368 ns
     - 1.5567 ns
     - 833.27 mV
     - 397.68 mV
     - 24
   * - ss, 1.08 V, 85 C
     - all simulated
     - 2.6848 ns
     - 1.6147 ns
     - 870.27 mV
     - 352.12 mV
     - 35
   * - ss, 1.08 V, 85 C
     - lumped
     - 2.6848 ns
     - 1.6113 ns
     - 872.14 mV
     - 351.98 mV
     - 22

The heavier pae and sae loads and the wire estimates moved the deck's figures as well. At
tt, 1.08 V, -40 C with the mismatch draw of seed 10001, the deck before these changes
printed write_ns 1.245 ns, read_split_mv 843.9 mV and read_pre_mv 470.5 mV. The lumped deck with the corrected loads
prints 1.273 ns, 921.1 mV and 419.8 mV, since sae and the preamplifier's bias now rise later,
as they do in the macro.

Standby settling
----------------

After the clock stops, the supply current keeps falling for a few hundred nanoseconds while
leakage settles the internal nodes. The table gives the current averaged over 25 ns windows
at ff, 1.32 V, 85 C without mismatch, from one run of the settled deck of commit f39619b
written with 24 windows of 25 ns in place of four of 100 ns (Gear, 500 ps ceiling). The
clock falls 5 ns before each stop begins.

.. list-table::
   :header-rows: 1

   * - Window ends after the clock falls
     - After the read
     - After the write
   * - 30 ns
     - 1.096 uA (+28.2 %)
     - 1.026 uA (+20.2 %)
   * - 55 ns
     - 0.943 uA (+10.3 %)
     - 0.915 uA (+7.2 %)
   * - 105 ns
     - 0.888 uA (+3.8 %)
     - 0.876 uA (+2.7 %)
   * - 205 ns
     - 0.865 uA (+1.1 %)
     - 0.861 uA (+0.9 %)
   * - 305 ns
     - 0.859 uA (+0.5 %)
     - 0.857 uA (+0.4 %)
   * - 405 ns
     - 0.857 uA (+0.2 %)
     - 0.855 uA (+0.2 %)
   * - 605 ns
     - 0.855 uA
     - 0.854 uA

The percentages are above the window that ends 605 ns after the clock falls. The standby
deck's 20 ns windows end 45 ns after the clock falls, where leak_ua is still 13 % above
the settled current after the read and leak_write_ua 10 % above it after the write
(``doc/benches.rst``). That window stays, because the specification's leakage row judges it.

The settled deck's four 100 ns windows cover the 400 ns of each stop. In the run above they
give 0.958, 0.871, 0.861 and 0.858 uA after the read, so the last two differ by 0.38 % and
the last lies 0.3 % above the 605 ns value. After the write the last two differ by 0.28 %.
Three 100 ns windows would leave the last two 1.1 % apart after the read and fail the check.
Four windows of 50 ns would agree within 1 % while the last still lay 1.3 % above the
605 ns value, which is why the windows are 100 ns long.

With trapezoidal integration the supply current rings from one time point to the next by
about 28 uA at ff once the clock stops, and the 20 ns average of 0.9 uA rests on the
cancellation of that ringing over 400 points. Gear does not ring, which is why both standby
decks use it.

Settled standby settings
------------------------

The settled deck was compared with its own reference (Gear, 10 ps ceiling, reltol 1e-4) on
the mismatch draw of seed 1 at ff, 1.32 V, 85 C. Every run below is the ``run.sp`` of sample 1
from ``signoff sim signoff/khaps.toml standby_settled --corner ff --samples 10`` at commit
f39619b, run by hand as described above with only its ``.options`` and ``tran`` lines changed,
while other simulations shared the machine. The reference ran on the same deck before its
read and write checks were added. Those checks only read saved vectors after the transient,
and the 5 ns Gear run gave the same figures to every printed digit with and without them.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU s
     - Iterations
     - leak_read_ua
     - leak_write_ua
     - drift_read_pct, drift_write_pct
     - Against the reference
   * - Gear, 10 ps (reference)
     - 2376
     - 170282
     - 0.92754
     - 0.92317
     - 0.351, 0.265
     - reference
   * - Gear, 500 ps
     - 121
     - 7700
     - 0.92753
     - 0.92316
     - 0.350, 0.264
     - -0.001 %; -0.001 %
   * - Gear, 2 ns
     - 88
     - 5236
     - 0.92750
     - 0.92314
     - 0.345, 0.263
     - -0.004 %; -0.003 %
   * - Gear, 5 ns
     - 73
     - 4741
     - 0.92743
     - 0.92308
     - 0.334, 0.258
     - -0.012 %; -0.009 %
   * - Gear, 10 ns
     - 70
     - 4575
     - 0.92728
     - 0.92299
     - 0.310, 0.249
     - -0.029 %; -0.020 %
   * - Gear, 5 ns, reltol 3e-4 (chosen)
     - 58
     - 3563
     - 0.92747
     - 0.92307
     - 0.341, 0.260
     - -0.008 %; -0.010 %
   * - Gear, 10 ns, reltol 3e-4
     - 54
     - 3404
     - 0.92727
     - 0.92293
     - 0.308, 0.243
     - -0.030 %; -0.026 %
   * - Gear, 5 ns, reltol 5e-4
     - 52
     - 3187
     - 0.92745
     - 0.92306
     - 0.339, 0.257
     - -0.010 %; -0.012 %
   * - Gear, 5 ns, reltol 5e-4, trtol 14
     - 43
     - 2626
     - 0.92734
     - 0.92301
     - 0.326, 0.246
     - -0.021 %; -0.017 %
   * - trapezoidal, 5 ns
     - 63
     - 3825
     - 0.92671
     - 0.92317
     - 0.348, 0.172
     - -0.089 %; 0.000 %

Every candidate keeps both figures within 0.1 % of the reference, so the choice rests on
cost and on whether every sample runs to the end. The three cycles cost most of a run, and
the two 400 ns stops about 8 s at a 5 ns ceiling. A 10 ns ceiling saves 4 s of that but
lowers drift_read_pct to 0.31 % against the reference's 0.351 %, because ngspice closes each
window at the first time point after its end (the ``to`` value that ``meas`` prints), up to
one step late. At 5 ns the chosen setting gives 0.341 %. Trapezoidal integration puts
drift_write_pct at 0.17 % through its ringing.

A looser tolerance makes the cycles cheaper, but the supply ramp at the start of the run
then stops some samples with 'timestep too small' about 0.4 ns in, at xdut.xctl.clk_b. The
row's ten samples (seeds 1 to 10) were run through ``signoff sim`` with the settings line
changed:

.. list-table::
   :header-rows: 1

   * - Settings, 5 ns ceiling
     - Samples that ran to the end
   * - Gear, reltol 3e-4 (chosen)
     - 10 of 10
   * - Gear, reltol 5e-4
     - 10 of 10
   * - Gear, reltol 7e-4
     - 7 of 10
   * - Gear, reltol 5e-4, trtol 14
     - 6 of 10
   * - Gear, reltol 1e-3
     - 1 of the 2 tried

With reltol 5e-4 and trtol 100, seed 2 ran to the end but Q0 read 1 after the read of word
0, and the deck's read check stopped it. The deck takes reltol 3e-4, under half of the
reltol that stopped three samples, for about 5 s a sample more than 5e-4. If a
later change to the circuit stops a sample during the supply ramp, return the deck to
reltol 1e-4 (the 5 ns Gear row above).

The ten samples at the chosen setting took 538 s of CPU in one ``signoff sim -j 2`` call
at commit f39619b and 600 s in another at commit a940c99, with the same figures, so a sample
costs 54 to 60 s and the row 9 to 10 CPU-minutes.

The standby deck keeps Gear with a 500 ps ceiling. Its 10 ps Gear reference stopped with
'timestep too small' at 66.9 ns, on the corner of the first input ramp of the write, so its
reference uses a 9.9 ps ceiling, as the full mismatch deck's does. Both runs use the
``run.sp`` of ``signoff sim signoff/khaps.toml standby --corner ff`` at commit f39619b.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU s
     - Iterations
     - leak_ua
     - leak_write_ua
     - Against the reference
   * - Gear, 9.9 ps (reference)
     - 442
     - 26560
     - 0.96502
     - 0.93901
     - reference
   * - Gear, 500 ps (chosen)
     - 77
     - 4881
     - 0.96354
     - 0.93790
     - -0.15 %; -0.12 %

Run by hand at the same time, the deck of commit 638f5aa, which ended after the read window,
took 50 s of CPU and 3113 iterations, and the deck with the write 77 s and 4881 iterations.
leak_ua moved by 0.003 % between the two decks, from 0.96351 to 0.96354 uA.

Reference and candidate runs
----------------------------

The standby rows below come from the deck before its write was added, and the checks of the
deck with the write are under Settled standby settings above. Every other run below was made
on the deck as it stands now, apart from its settings line, with
nominal models for macro, address and standby and one mismatch draw (seed 1) for mc_rw. A
candidate is within bounds when every figure is, and the chosen one is the cheapest of those.
The two mc_rw runs with a 5 ps Gear step and a 10 ps trapezoidal step check the reference
itself. They agree with each other within 0.01 mV and lie 0.5 mV below it on read_split_mv,
so the reference is good to about a quarter of the 2 mV bound.

For mc_rw the step ceiling hardly matters, because the deck spends its time points in the
six active nanoseconds of each cycle, where the truncation error sets the step. The dl
split at sae falls by about 0.3 mV for each picosecond that sae is late, so read_split_mv
needs sae within about 6 ps of the reference. The 50 ps trapezoidal setting that the deck
used before was 7 ps late at -40 C (2.5 mV high), and no looser setting stayed within
bounds. A trtol of 4 with a 1 ns ceiling does, for about the same number of Newton
iterations as before.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Settings
     - CPU s
     - Iterations
     - Figures
     - Against the reference
   * - macro
     - tt, 1.2 V, 27 C
     - Gear, 10 ps
     - 399
     - not recorded
     - access_ns 2.1310 ns; split_mv 95.54 mV; energy_pj 2.9914 pJ
     - reference
   * - macro
     - tt, 1.2 V, 27 C
     - trapezoidal, 50 ps
     - 177
     - not recorded
     - access_ns 2.1398 ns; split_mv 94.95 mV; energy_pj 3.0009 pJ
     - +0.41 %; -0.59 mV; +0.32 %
   * - macro
     - tt, 1.2 V, 27 C
     - trapezoidal, 200 ps
     - 141
     - not recorded
     - access_ns 2.1362 ns; split_mv 95.57 mV; energy_pj 2.9959 pJ
     - +0.24 %; +0.04 mV; +0.15 %
   * - macro
     - tt, 1.2 V, 27 C
     - trapezoidal, 400 ps
     - 143
     - 8932
     - access_ns 2.1365 ns; split_mv 95.57 mV; energy_pj 2.9958 pJ
     - +0.26 %; +0.04 mV; +0.15 %
   * - macro
     - tt, 1.2 V, 27 C
     - trapezoidal, 1000 ps
     - 145
     - 8865
     - access_ns 2.1363 ns; split_mv 95.57 mV; energy_pj 2.9957 pJ
     - +0.25 %; +0.04 mV; +0.15 %
   * - macro
     - tt, 1.2 V, 27 C
     - trapezoidal, 200 ps, trtol 14
     - 122
     - 7573
     - access_ns 2.1471 ns; split_mv 95.21 mV; energy_pj 3.0133 pJ
     - +0.76 %; -0.33 mV; +0.73 %
   * - macro
     - tt, 1.2 V, 27 C
     - trapezoidal, 200 ps, trtol 10 (chosen)
     - 130
     - 8381
     - access_ns 2.1380 ns; split_mv 95.32 mV; energy_pj 3.0072 pJ
     - +0.33 %; -0.21 mV; +0.53 %
   * - macro
     - ss, 1.08 V, -40 C
     - Gear, 10 ps
     - 373
     - 25151
     - access_ns 3.1167 ns; split_mv 74.64 mV; energy_pj 2.4580 pJ
     - reference
   * - macro
     - ss, 1.08 V, -40 C
     - trapezoidal, 50 ps
     - 147
     - 10115
     - access_ns 3.1238 ns; split_mv 74.75 mV; energy_pj 2.4618 pJ
     - +0.23 %; +0.10 mV; +0.16 %
   * - macro
     - ss, 1.08 V, -40 C
     - trapezoidal, 200 ps, trtol 14
     - 118
     - 7449
     - access_ns 3.1343 ns; split_mv 74.83 mV; energy_pj 2.4776 pJ
     - +0.57 %; +0.19 mV; +0.80 %
   * - macro
     - ss, 1.08 V, -40 C
     - trapezoidal, 200 ps, trtol 10 (chosen)
     - 124
     - 8143
     - access_ns 3.1235 ns; split_mv 74.82 mV; energy_pj 2.4698 pJ
     - +0.22 %; +0.17 mV; +0.48 %
   * - address
     - tt, 1.2 V, 27 C
     - Gear, 10 ps
     - 1299
     - not recorded
     - access_ns 2.1308 ns; split_mv 95.29 mV; energy_pj 2.8771 pJ
     - reference
   * - address
     - tt, 1.2 V, 27 C
     - trapezoidal, 50 ps
     - 586
     - 38711
     - access_ns 2.1373 ns; split_mv 95.13 mV; energy_pj 2.8834 pJ
     - +0.30 %; -0.15 mV; +0.22 %
   * - address
     - tt, 1.2 V, 27 C
     - trapezoidal, 200 ps, trtol 10
     - 446
     - 29977
     - access_ns 2.1412 ns; split_mv 95.06 mV; energy_pj 2.8941 pJ
     - +0.49 %; -0.22 mV; +0.59 %
   * - address
     - tt, 1.2 V, 27 C
     - trapezoidal, 200 ps, trtol 14 (chosen)
     - 403
     - 27262
     - access_ns 2.1465 ns; split_mv 93.79 mV; energy_pj 2.8980 pJ
     - +0.74 %; -1.50 mV; +0.73 %
   * - standby
     - ff, 1.32 V, 85 C
     - Gear, 10 ps
     - 232
     - 14578
     - leak_ua 0.8930 uA
     - reference
   * - standby
     - ff, 1.32 V, 85 C
     - trapezoidal, 50 ps
     - 76
     - 4302
     - leak_ua 0.8929 uA
     - -0.02 %
   * - standby
     - ff, 1.32 V, 85 C
     - Gear, 200 ps
     - 54
     - 3196
     - leak_ua 0.8927 uA
     - -0.04 %
   * - standby
     - ff, 1.32 V, 85 C
     - Gear, 500 ps (chosen)
     - 48
     - 2812
     - leak_ua 0.8921 uA
     - -0.10 %
   * - standby
     - ff, 1.32 V, 85 C
     - Gear, 1000 ps
     - 49
     - 2678
     - leak_ua 0.8918 uA
     - -0.13 %
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - Gear, 10 ps
     - 64
     - not recorded
     - write_ns 1.5682 ns; read_split_mv 809.15 mV; read_pre_mv 411.69 mV
     - reference
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - Gear, 5 ps
     - 109
     - 28902
     - write_ns 1.5670 ns; read_split_mv 808.68 mV; read_pre_mv 411.59 mV
     - -0.07 %; -0.46 mV; -0.11 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 10 ps
     - 59
     - 15854
     - write_ns 1.5670 ns; read_split_mv 808.69 mV; read_pre_mv 411.58 mV
     - -0.07 %; -0.45 mV; -0.11 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 50 ps
     - 25
     - not recorded
     - write_ns 1.5703 ns; read_split_mv 811.66 mV; read_pre_mv 411.92 mV
     - +0.14 %; +2.52 mV; +0.22 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 100 ps
     - 24
     - not recorded
     - write_ns 1.5699 ns; read_split_mv 813.77 mV; read_pre_mv 412.23 mV
     - +0.11 %; +4.62 mV; +0.54 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps
     - 21
     - not recorded
     - write_ns 1.5684 ns; read_split_mv 813.20 mV; read_pre_mv 412.14 mV
     - +0.01 %; +4.05 mV; +0.45 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 400 ps
     - 23
     - not recorded
     - write_ns 1.5695 ns; read_split_mv 813.49 mV; read_pre_mv 412.24 mV
     - +0.08 %; +4.35 mV; +0.55 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps
     - 20
     - 5527
     - write_ns 1.5703 ns; read_split_mv 813.72 mV; read_pre_mv 412.21 mV
     - +0.14 %; +4.57 mV; +0.52 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - Gear, 200 ps
     - 26
     - not recorded
     - write_ns 1.5760 ns; read_split_mv 813.14 mV; read_pre_mv 412.37 mV
     - +0.50 %; +3.99 mV; +0.68 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, trtol 20
     - 16
     - 4302
     - write_ns 1.5712 ns; read_split_mv 822.81 mV; read_pre_mv 413.45 mV
     - +0.20 %; +13.66 mV; +1.76 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, trtol 50
     - 14
     - 3414
     - write_ns 1.5806 ns; read_split_mv 836.60 mV; read_pre_mv 413.08 mV
     - +0.79 %; +27.45 mV; +1.38 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, reltol 3e-4
     - 15
     - 4087
     - write_ns 1.5686 ns; read_split_mv 824.32 mV; read_pre_mv 413.28 mV
     - +0.03 %; +15.18 mV; +1.58 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, reltol 1e-3
     - 14
     - 3019
     - write_ns 1.5529 ns; read_split_mv 866.20 mV; read_pre_mv 371.51 mV
     - -0.98 %; +57.05 mV; -40.19 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, reltol 3e-4, trtol 2.3
     - 22
     - 5543
     - write_ns 1.5670 ns; read_split_mv 816.01 mV; read_pre_mv 412.34 mV
     - -0.07 %; +6.86 mV; +0.64 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, reltol 1e-3, trtol 0.7
     - 18
     - 5370
     - write_ns 1.5684 ns; read_split_mv 813.20 mV; read_pre_mv 412.14 mV
     - +0.02 %; +4.05 mV; +0.45 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 200 ps, trtol 3
     - 27
     - 7592
     - write_ns 1.5687 ns; read_split_mv 811.17 mV; read_pre_mv 411.83 mV
     - +0.03 %; +2.02 mV; +0.14 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, trtol 2
     - 30
     - 8167
     - write_ns 1.5679 ns; read_split_mv 809.78 mV; read_pre_mv 411.69 mV
     - -0.01 %; +0.63 mV; -0.01 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, trtol 2.5
     - 30
     - 7666
     - write_ns 1.5679 ns; read_split_mv 809.53 mV; read_pre_mv 411.65 mV
     - -0.02 %; +0.38 mV; -0.04 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, trtol 3
     - 26
     - 7361
     - write_ns 1.5678 ns; read_split_mv 811.18 mV; read_pre_mv 411.83 mV
     - -0.02 %; +2.04 mV; +0.13 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, trtol 4 (chosen)
     - 23
     - 6667
     - write_ns 1.5693 ns; read_split_mv 810.48 mV; read_pre_mv 411.89 mV
     - +0.07 %; +1.33 mV; +0.20 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, trtol 5
     - 24
     - 6193
     - write_ns 1.5692 ns; read_split_mv 811.51 mV; read_pre_mv 411.98 mV
     - +0.07 %; +2.36 mV; +0.29 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, xmu 0.4
     - 21
     - 5494
     - write_ns 1.5615 ns; read_split_mv 804.32 mV; read_pre_mv 409.77 mV
     - -0.43 %; -4.83 mV; -1.93 mV
   * - mc_rw
     - ss, 1.08 V, -40 C, sample 1
     - trapezoidal, 1000 ps, trtol 2.5, xmu 0.4
     - 29
     - 7492
     - write_ns 1.5640 ns; read_split_mv 807.02 mV; read_pre_mv 410.52 mV
     - -0.26 %; -2.13 mV; -1.18 mV
   * - mc_rw
     - ss, 1.08 V, 85 C, sample 1
     - Gear, 10 ps
     - 57
     - 16042
     - write_ns 1.6167 ns; read_split_mv 855.78 mV; read_pre_mv 364.79 mV
     - reference
   * - mc_rw
     - ss, 1.08 V, 85 C, sample 1
     - trapezoidal, 50 ps
     - 22
     - 6036
     - write_ns 1.6204 ns; read_split_mv 857.66 mV; read_pre_mv 364.78 mV
     - +0.23 %; +1.87 mV; -0.00 mV
   * - mc_rw
     - ss, 1.08 V, 85 C, sample 1
     - trapezoidal, 1000 ps, trtol 2.5
     - 25
     - 7117
     - write_ns 1.6174 ns; read_split_mv 856.78 mV; read_pre_mv 364.78 mV
     - +0.05 %; +1.00 mV; -0.01 mV
   * - mc_rw
     - ss, 1.08 V, 85 C, sample 1
     - trapezoidal, 1000 ps, trtol 4 (chosen)
     - 22
     - 6244
     - write_ns 1.6181 ns; read_split_mv 857.13 mV; read_pre_mv 364.70 mV
     - +0.09 %; +1.35 mV; -0.09 mV
   * - mc_rw
     - ss, 1.08 V, 85 C, sample 1
     - trapezoidal, 1000 ps, trtol 5
     - 24
     - 5774
     - write_ns 1.6187 ns; read_split_mv 855.97 mV; read_pre_mv 364.74 mV
     - +0.13 %; +0.19 mV; -0.04 mV

Chosen settings
---------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Settings
     - CPU s a run at tt, before
     - CPU s a run at tt, now
   * - macro
     - trapezoidal, trtol 10, 200 ps ceiling
     - 187
     - 118
   * - address
     - trapezoidal, trtol 14, 200 ps ceiling
     - 890
     - 375
   * - standby
     - Gear, 500 ps ceiling
     - 86
     - 47
   * - mc_rw
     - trapezoidal, trtol 4, 1 ns ceiling
     - 35
     - 23

Both columns come from ``/usr/bin/time`` around ``signoff sim signoff/khaps.toml BENCH
--corner tt --at vdd=1.2 --at temp=27 -j 1`` (``--at vdd=1.08 --at temp=-40 --samples 2``
for mc_rw, halved), on the decks before and after the changes above, so they include a
second or two of the sign-off command and the measurement script.

The macro setting holds access_ns within 0.33 %, split_mv within 0.21 mV and energy_pj
within 0.53 % at tt, and within 0.22 %, 0.17 mV and 0.48 % at ss, 1.08 V, -40 C. A trtol
of 14 would save another 10 % of the Newton iterations but puts access_ns 0.76 % long at
tt. The address deck judges only its errors and takes that trtol of 14, which keeps its
figures within 0.74 %, 1.5 mV and 0.73 % and its run near 400 s.

mc_rw still takes about 23 s a run. Lumping took about a third off its time, and no setting
that keeps read_split_mv within 2 mV of the reference is cheaper than the one it had.

mc_rw on the extracted slice
----------------------------

With the drawn slice, the longer hold-off and the slices' wire lumps in place, the deck of
sample 1 at ss, 1.08 V, -40 C from the CI run of commit e61691b was run again by hand, four
runs at once beside other simulations, so its CPU times compare only with each other. Only
the relative tolerance was changed against the deck as it runs in CI.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU (s)
     - write_ns
     - read_split_mv
     - read_pre_mv
   * - Gear, 10 ps ceiling, reltol 1e-4 (reference)
     - 86.0
     - 1.6425
     - 674.65
     - 396.47
   * - trapezoidal, trtol 4, 1 ns ceiling, reltol 1e-4 (as in CI)
     - 38.5
     - 1.6442 (+0.10 %)
     - 676.00 (+1.36 mV)
     - 396.95 (+0.48 mV)
   * - as in CI, reltol 3e-4
     - 27.9
     - 1.6456 (+0.19 %)
     - 678.93 (+4.28 mV)
     - 398.13 (+1.66 mV)
   * - as in CI, reltol 1e-3
     - 23.2
     - 1.6626 (+1.22 %)
     - 683.84 (+9.19 mV)
     - 391.29 (-5.18 mV)

A looser relative tolerance would take 28 % to 40 % off each run, but moves read_split_mv by
more than its 2 mV bound, so the deck keeps reltol 1e-4.

Array loads from the drawn array
--------------------------------

``mc_rw``, the model's reduced decks and ``make mc`` keep schematic cells for row 15 and
column 15 and lump the rest of the array. Since the array is drawn, their wire loads come from
its extraction (``build/extracted/array.spice``, capacitance only), where before they were
estimates, and the junctions of the cells left out were measured again as charge over a 0.6 V
fall of the bitline with the drawn cell's junctions. ``benches/gen_mc_rw.py`` holds the values:

.. list-table::
   :header-rows: 1

   * - Load
     - Extraction or measurement
     - Value used
     - Before
   * - bitline wire to the supplies, each line
     - bl15 8.96 fF in all, 4.00 fF of it to blb15
     - 4.96 fF
     - 11.2 fF to ground
   * - bitline to its partner
     - 4.00 fF between bl15 and blb15
     - 4.0 fF between the pair
     - none
   * - wordline wire, each cell
     - wl15 11.89 fF over 16 cells
     - 0.74 fF
     - 0.5 fF
   * - replica row wire, each cell
     - rwl 16.85 fF over 16 cells, with the strap to the replica column
     - 1.05 fF
     - 0.5 fF
   * - replica bitline to the supplies, and to rblb
     - rbl 8.76 fF in all, 3.89 fF of it to rblb
     - 4.87 fF and 3.89 fF
     - 11.2 fF to ground
   * - junctions of the fifteen cells left out of a column
     - 2.12 fF at tt, 1.2 V, 27 C and 2.20 fF at ss, 1.08 V, -40 C
     - 2.2 fF
     - 1.5 fF
   * - twelve replica cells held off
     - 1.70 fF at tt and 1.76 fF at ss
     - 1.8 fF
     - 1.5 fF
   * - data-line copy of the replica, on rdl
     - sae within 5 ps of the macro's at ss, 1.08 V, -40 and 85 C
     - 19 fF
     - 22 fF

The wordline resistance stays the 10 ohm a cell estimate, because the extraction has no
resistance. ``doc/design_notes.rst`` ("Lumped replica load behind the drawn array") gives the
runs behind the 19 fF.

Data registers and replica row lumped
-------------------------------------

The critical column is bit 3, so the data registers of bits 0 to 2 in the control and the 32
access gates on the replica row only load the clock and the replica wordline in ``mc_rw``.
The deck now carries its own copy of the control without those three registers
(``control_slice3``, written by ``benches/gen_mc_rw.py`` from ``spice/control.sp``), with
their clock inputs lumped on ``ck``, and the access gates lumped on the replica row's
nodes. Both loads were measured as charge over the swing in a small deck at tt, 1.2 V, 27 C
and at ss, 1.08 V, -40 and 85 C:

.. list-table::
   :header-rows: 1

   * - Load
     - Node
     - tt, 27 C
     - ss, -40 C
     - ss, 85 C
     - Value used
   * - clock inputs of three data registers
     - ck
     - 6.04 fF
     - 5.73 fF
     - 5.72 fF
     - 5.8 fF
   * - two access gates of one replica row cell
     - each node of the replica row
     - 0.53 fF
     - 0.49 fF
     - 0.49 fF
     - 0.5 fF

With nominal models, ``signoff sim signoff/khaps.toml mc_rw --corner ss --samples 0 --at
temp=-40,85`` gave these figures for the deck before and after the change:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Deck
     - sae after the first read edge
     - write_ns
     - read_split_mv
     - read_pre_mv
   * - -40 C
     - simulated
     - 2.7317 ns
     - 1.6213 ns
     - 716.97 mV
     - 371.15 mV
   * - -40 C
     - lumped
     - 2.7321 ns
     - 1.6229 ns (+0.10 %)
     - 718.43 mV (+1.46 mV)
     - 371.55 mV (+0.40 mV)
   * - 85 C
     - simulated
     - 2.7736 ns
     - 1.6740 ns
     - 768.50 mV
     - 336.43 mV
   * - 85 C
     - lumped
     - 2.7742 ns
     - 1.6764 ns (+0.14 %)
     - 768.86 mV (+0.36 mV)
     - 336.52 mV (+0.10 mV)

sae fires 3 to 5 ps later with the lumps, within the 6 ps that keeps read_split_mv inside
its bound. The CPU saving was timed on the mismatch deck of seed 10001 at ss, -40 C, with the
same devices taken out by hand and 0.3 fF in place of each pair of access gates, four runs at
once (two of each deck) on an otherwise quiet machine. The runs took 30.6 and 31.8 s of CPU
before and 27.1 and 27.4 s after, about 12 % less. Removing devices also moves every later device's mismatch draw, so a sample's
figures are not comparable between the two decks one by one.

The full mismatch deck
----------------------

``benches/gen_mc.py`` writes the settings of ``benches/mc.sp``, the deck of ``make mc``. It
simulates the circuit of ``mc_rw`` with all four extracted slices and the whole row decoder,
and runs 78 cycles, so one sample costs about 25 times an ``mc_rw`` run. With the ``mc_rw``
setting (trapezoidal, trtol 4, 1 ns ceiling), one sample of seed 10001 at ss, 1.08 V, -40 C
took 785 s of CPU, with 116,705 Newton iterations over 21,343 accepted and 8,164 rejected
time points. Loading the devices took 715 s of that, and every time point loads all of them.

The deck already lumps every cell outside row 15 and column 15 (a wordline carries 0.38 fF
for each cell left out, the charge that its access gates draw over the swing), the replica
decoder's unused outputs and the replica cells held off, and it keeps a single idle cycle.
No structural cut is left. The 76 cycles after the reset are the fewest that write and read
back both values in the 19 words, and every device that remains acts in them.

Candidates were first compared on a short deck with the same netlist and checks, written by
``gen_mc.deck`` for one idle cycle and an unjudged read of word 63, then words 63, 60, 3 and
59 written with the complement of their starting data, read, written back and read again
(18 cycles). Every run used the mismatch draw of seed 10001 at ss, 1.08 V. Most runs at
-40 C shared the machine with up to five other simulations, so their CPU times compare less
well than their iteration counts.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU s
     - Iterations
     - write_far_ns
     - write_ns
     - split_mv
     - pre_mv
   * - Gear, 10 ps (reference), -40 C
     - 327
     - 57351
     - 0.4549
     - 0.4712
     - 609.80
     - 333.15
   * - trapezoidal, trtol 2, 1 ns
     - 188
     - 31981
     - 0.4548 (-0.02 %)
     - 0.4710 (-0.04 %)
     - 610.23 (+0.43 mV)
     - 333.33 (+0.18 mV)
   * - trapezoidal, trtol 3, 1 ns (chosen)
     - 164
     - 28695
     - 0.4546 (-0.06 %)
     - 0.4708 (-0.08 %)
     - 610.51 (+0.71 mV)
     - 333.46 (+0.31 mV)
   * - trapezoidal, trtol 4, 1 ns, as mc_rw
     - 156
     - 26404
     - 0.4548 (-0.01 %)
     - 0.4707 (-0.11 %)
     - 612.34 (+2.54 mV)
     - 333.57 (+0.42 mV)
   * - trapezoidal, trtol 7, 1 ns
     - 121
     - 21930
     - 0.4552 (+0.07 %)
     - 0.4712 (0.00 %)
     - 610.94 (+1.13 mV)
     - 333.84 (+0.68 mV)
   * - trapezoidal, trtol 10, 1 ns
     - 122
     - 19572
     - 0.4562 (+0.29 %)
     - 0.4706 (-0.13 %)
     - 613.51 (+3.71 mV)
     - 335.20 (+2.05 mV)
   * - trapezoidal, trtol 14, 1 ns
     - 116
     - 17917
     - 0.4539 (-0.21 %)
     - 0.4737 (+0.53 %)
     - 614.29 (+4.49 mV)
     - 335.42 (+2.27 mV)
   * - trapezoidal, trtol 7, 1 ns, reltol 2e-4
     - 109
     - 17670
     - 0.4539 (-0.21 %)
     - 0.4737 (+0.53 %)
     - 614.29 (+4.49 mV)
     - 335.42 (+2.26 mV)
   * - trapezoidal, trtol 7, 1 ns, vntol 1e-5, abstol 1e-10
     - 123
     - 21226
     - 0.4552 (+0.07 %)
     - 0.4712 (0.00 %)
     - 611.01 (+1.20 mV)
     - 333.84 (+0.68 mV)
   * - trapezoidal, trtol 7, 1 ns, chgtol 1e-13
     - 69
     - 11779
     - 0.4817 (+5.91 %)
     - 0.4939 (+4.82 %)
     - 647.72 (+37.92 mV)
     - 329.09 (-4.07 mV)
   * - trapezoidal, trtol 4, 1 ns, chgtol 2e-14
     - 138
     - 21516
     - 0.4542 (-0.14 %)
     - 0.4715 (+0.06 %)
     - 612.41 (+2.61 mV)
     - 333.84 (+0.69 mV)
   * - trapezoidal, trtol 2, 1 ns, chgtol 5e-14
     - 123
     - 19773
     - 0.4562 (+0.29 %)
     - 0.4706 (-0.13 %)
     - 616.00 (+6.20 mV)
     - 335.01 (+1.86 mV)
   * - Gear, 1 ns
     - 174
     - 29736
     - 0.4567 (+0.40 %)
     - 0.4726 (+0.30 %)
     - 613.33 (+3.53 mV)
     - 334.68 (+1.53 mV)
   * - Gear, 10 ps (reference), 85 C
     - 382
     - 58047
     - 0.4657
     - 0.4808
     - 698.90
     - 311.40
   * - trapezoidal, trtol 7, 1 ns, 85 C
     - 148
     - 20574
     - 0.4653 (-0.09 %)
     - 0.4815 (+0.15 %)
     - 700.01 (+1.11 mV)
     - 312.06 (+0.66 mV)

A looser truncation, relative or charge tolerance saves up to half the iterations but moves
split_mv by 3.7 to 38 mV. Trtol 7 looked cheapest within bounds on the short deck, so the
whole deck was then run against its own reference. A 10 ps Gear run of the whole deck stopped
at 482.9 ns with 'timestep too small' at the corner of an input ramp, so the references below
use a 9.9 ps ceiling. The trtol 7 runs are the first samples of ``make mc`` at that setting,
through ``signoff sim``. The trtol 3 runs are the same decks by hand, alone on the machine.

.. list-table::
   :header-rows: 1

   * - Settings, whole deck, seed 10001
     - CPU s
     - Iterations
     - write_far_ns
     - write_ns
     - split_mv
     - pre_mv
   * - Gear, 9.9 ps (reference), -40 C
     - 1539
     - 247461
     - 0.4760
     - 0.5149
     - 589.92
     - 332.95
   * - trapezoidal, trtol 7, 1 ns, -40 C
     - about 630
     - not recorded
     - 0.4756 (-0.08 %)
     - 0.5156 (+0.14 %)
     - 592.16 (+2.24 mV)
     - 333.66 (+0.71 mV)
   * - trapezoidal, trtol 3, 1 ns (chosen), -40 C
     - 773
     - 125476
     - 0.4756 (-0.08 %)
     - 0.5150 (+0.02 %)
     - 591.38 (+1.46 mV)
     - 333.28 (+0.32 mV)
   * - Gear, 9.9 ps (reference), 85 C
     - 1582
     - 250747
     - 0.4867
     - 0.5243
     - 688.44
     - 310.89
   * - trapezoidal, trtol 7, 1 ns, 85 C
     - about 593
     - not recorded
     - 0.4870 (+0.06 %)
     - 0.5245 (+0.04 %)
     - 689.95 (+1.51 mV)
     - 311.69 (+0.79 mV)
   * - trapezoidal, trtol 3, 1 ns (chosen), 85 C
     - 727
     - 117255
     - 0.4867 (0.00 %)
     - 0.5240 (-0.06 %)
     - 689.35 (+0.91 mV)
     - 311.19 (+0.30 mV)

On the whole deck trtol 7 put split_mv 2.24 mV high at -40 C, past its bound, while trtol 3
kept every read's split within 1.62 mV of the reference at -40 C and within 1.02 mV at 85 C.
The deck therefore uses trapezoidal integration with trtol 3 and a 1 ns ceiling. A write is
timed here from the rise of wp, so the 2 % bound on write_ns is about 10 ps, and only the
charge tolerance of 1e-13 went past it. The trtol 7 CPU times are half of each two-sample
sign-off call, offset runs and extraction included.

Where the time points go
------------------------

One sample of the whole deck costs about 12.5 CPU-minutes through ``signoff sim`` (runs/mc.md,
89 calls), so the 200 samples of ``make mc`` take about 42 CPU-hours, against the 16 that the project
allows (4.8 CPU-minutes a sample). Lumped loads and the step settings above are the first two
attempts at that figure. The third was to find out whether the input and clock ramps, rather
than the circuit, set the number of time points.

The short deck above (18 cycles, seed 10001, ss, 1.08 V, -40 C, trtol 3, 1 ns ceiling) was run
again by hand with its time vector written out (``set filetype=ascii`` and ``write`` of one node after
the transient), written by ``gen_mc.deck`` at commit c1067d1 behind the models and cells of a ``make mc`` call
of commit 8ab871e, while seven other simulations shared the machine. It took 161 s of CPU:
5,405 accepted and 1,991 rejected time points, 28,695 Newton iterations, and 144.7 s of the
159 s of analysis loading the devices.

- Every cycle after the idle one holds 285 to 318 accepted points.
- 86 % of them lie between a rising edge and 6.75 ns after it. The steps stay between 2 and
  65 ps there, while the cells, the data lines, the sense amplifier and, after the clock
  falls at 5 ns, the precharge move. Only the last 2.2 ns before the next input change run
  up to the 1 ns ceiling.
- A cycle has ten ramp corners (the clock's rise and fall, and the inputs' changes at 1.0 ns
  before, 0.5 ns after and 5.25 ns after the edge). 15.4 % of the points lie within 50 ps after
  one of them, and some of those would be needed for the circuit's own edges.

Removing every ramp corner would therefore save at most about 15 %, and a sample would still
cost about 10.6 CPU-minutes. The cost is set by the devices that act in each cycle (the four
slices, the control with its eleven registers, the row decoder and the 31 cells) and by the
6.75 active nanoseconds of each of the 76 cycles, none of which can go. The 16 CPU-hour figure
is missed by a factor of about 2.6 on this deck.

Cut ahead of the retention rows
-------------------------------

With the retention mode's always-on devices in place, ``mc_rw`` ran from a supply ramp through
the periphery's power-up behind the header, then an idle cycle and the four judged cycles. Its
200 runs were the largest part of CI, and the retention rows still had to be paid for. One run of
the deck of commit 4bba582 at ss, 1.08 V, -40 C without mismatch, by hand with ``rusage all``,
shows where its CPU went:

.. list-table::
   :header-rows: 1

   * - Part of the run
     - Accepted time points
     - CPU s
   * - reading and expanding the deck
     - none
     - 2.8
   * - power-up and the idle cycle, up to the first write at 14 ns
     - 253
     - 4.3
   * - the four judged cycles, 14 to 54 ns
     - 1046 (246 to 276 a cycle)
     - 31.4
   * - whole run, with 6803 Newton iterations and 422 rejected time points
     - 1300
     - 38.5

Loading the devices took 33.4 s of the 36.6 s of analysis. The part up to 14 ns was timed by a
run stopped at 14 ns. Moving the first write to 7 ns, 1.6 ns after ret_hold falls at 85 C, saved
only 3 % of the iterations, because the power-up itself still took 995 of the 6596 iterations.

The deck now differs in three ways.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - The supply is up from the start, and the transient starts from the operating point (no
       ``uic``), with the 31 cells, the eight registers, the cycle flip-flop and the hold latch held
       by initial conditions. The first edge comes at 2 ns, and the idle cycle is gone. The run
       stops with an error when its operating point does not have vddp up and ret_hold low.
     - No simulated time goes into the power-up. A latch left free settles at mid-rail in the
       operating point, so each one is held. ``gshunt`` lets it converge in more samples, and
       the operating point is found by a short transient in every sample (below).
   * - The isolation copy (``isolation_slice3``) leaves out the gates of data pins 0 to 2 and the Q
       clamps of the three slices left out, with their pins' sources.
     - They drove nothing in the deck. 21 of the deck's 758 MOS devices go.
   * - Trapezoidal integration with trtol 10 in place of 4, with the 1 ns ceiling kept.
     - The chosen setting below, with about 26 % fewer transient iterations than trtol 4.

The registers start at zero, so the first write's address and data switch at its edge, as after an
access to another word. The power-up had left them holding ones at -40 C and zeros at 85 C, so the
first write of the old deck switched its address at 85 C only. With trtol 4 and no mismatch, the
new deck gives these figures against the deck of commit 4bba582:

.. list-table::
   :header-rows: 1

   * - Deck
     - Temperature
     - write_ns
     - read_split_mv
     - read_pre_mv
     - Newton iterations
   * - commit 4bba582
     - -40 C
     - 1.6872
     - 441.33
     - 309.54
     - 6803
   * - new deck, trtol 4
     - -40 C
     - 1.7087
     - 441.31
     - 309.54
     - 5852
   * - commit 4bba582
     - 85 C
     - 1.7716
     - 431.04
     - 261.54
     - 6327
   * - new deck, trtol 4
     - 85 C
     - 1.7717
     - 430.24
     - 261.32
     - 5729

write_ns rises by 21 ps at -40 C because its first write now switches the address. The other
figures move by under 1 mV. The new deck's iterations include its operating point's.

The settings were then compared with a Gear run of 10 ps on six decks of the new circuit at ss,
1.08 V: without mismatch at -40 and 85 C, and the two draws of ``signoff sim signoff/khaps.toml
mc_rw --corner ss --at vdd=1.08 --at temp=-40,85 --samples 2 --seed 7`` at each temperature. Each
run is the ``run.sp`` of that call run by hand as in Running a reference, with only its
``.options`` and ``tran`` lines changed, before the start check was added. The runs without
``noopiter`` differ from those with it only in the operating point's iterations. The iterations
are those of the transient, and the CPU times come from up to three runs at once beside other
work on the machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - Settings
     - CPU s
     - Iterations
     - Fails
     - write_ns
     - read_split_mv
     - read_pre_mv
   * - -40 C, no mismatch
     - Gear, 10 ps (reference)
     - 74
     - 12953
     - 0
     - 1.7063
     - 442.13
     - 309.49
   * - -40 C, no mismatch
     - trapezoidal, trtol 4
     - 33
     - 5707
     - 0
     - 1.7087 (+0.14 %)
     - 441.31 (-0.82 mV)
     - 309.54 (+0.05 mV)
   * - -40 C, no mismatch
     - trapezoidal, trtol 10
     - 24
     - 4185
     - 0
     - 1.7107 (+0.26 %)
     - 441.58 (-0.55 mV)
     - 309.85 (+0.36 mV)
   * - -40 C, no mismatch
     - trapezoidal, trtol 10, gshunt 1e-12 (chosen)
     - 29
     - 4150
     - 0
     - 1.7084 (+0.12 %)
     - 441.63 (-0.50 mV)
     - 309.86 (+0.37 mV)
   * - -40 C, no mismatch
     - trapezoidal, trtol 12
     - 22
     - 3976
     - 0
     - 1.7093 (+0.18 %)
     - 445.03 (+2.90 mV)
     - 310.56 (+1.07 mV)
   * - -40 C, seed 70001
     - Gear, 10 ps (reference)
     - 81
     - 13020
     - 0
     - 1.6871
     - 466.07
     - 341.05
   * - -40 C, seed 70001
     - trapezoidal, trtol 4
     - 30
     - 5851
     - 0
     - 1.6884 (+0.08 %)
     - 465.31 (-0.76 mV)
     - 341.07 (+0.02 mV)
   * - -40 C, seed 70001
     - trapezoidal, trtol 10
     - 26
     - 4326
     - 0
     - 1.6905 (+0.20 %)
     - 464.68 (-1.38 mV)
     - 341.23 (+0.17 mV)
   * - -40 C, seed 70001
     - trapezoidal, trtol 10, gshunt 1e-12 (chosen)
     - 26
     - 4308
     - 0
     - 1.6917 (+0.27 %)
     - 464.68 (-1.38 mV)
     - 341.23 (+0.17 mV)
   * - -40 C, seed 70001
     - trapezoidal, trtol 12
     - 24
     - 4063
     - 0
     - 1.6903 (+0.19 %)
     - 464.08 (-1.99 mV)
     - 341.41 (+0.36 mV)
   * - -40 C, seed 70002
     - Gear, 10 ps (reference)
     - 82
     - 13053
     - 0
     - 1.7292
     - 357.53
     - 333.97
   * - -40 C, seed 70002
     - trapezoidal, trtol 4
     - 41
     - 5961
     - 0
     - 1.7302 (+0.06 %)
     - 356.78 (-0.75 mV)
     - 333.99 (+0.02 mV)
   * - -40 C, seed 70002
     - trapezoidal, trtol 10
     - 27
     - 4361
     - 0
     - 1.7344 (+0.30 %)
     - 357.96 (+0.43 mV)
     - 334.58 (+0.61 mV)
   * - -40 C, seed 70002
     - trapezoidal, trtol 10, gshunt 1e-12 (chosen)
     - 30
     - 4307
     - 0
     - 1.7355 (+0.36 %)
     - 357.96 (+0.43 mV)
     - 334.58 (+0.61 mV)
   * - -40 C, seed 70002
     - trapezoidal, trtol 12
     - 20
     - 4045
     - 0
     - 1.7310 (+0.10 %)
     - 357.65 (+0.12 mV)
     - 334.45 (+0.48 mV)
   * - 85 C, no mismatch
     - Gear, 10 ps (reference)
     - 75
     - 12909
     - 0
     - 1.7684
     - 431.06
     - 261.32
   * - 85 C, no mismatch
     - trapezoidal, trtol 4
     - 28
     - 5377
     - 0
     - 1.7717 (+0.18 %)
     - 430.24 (-0.82 mV)
     - 261.32 (-0.00 mV)
   * - 85 C, no mismatch
     - trapezoidal, trtol 10
     - 26
     - 4003
     - 0
     - 1.7788 (+0.59 %)
     - 432.14 (+1.08 mV)
     - 262.00 (+0.67 mV)
   * - 85 C, no mismatch
     - trapezoidal, trtol 10, gshunt 1e-12 (chosen)
     - 24
     - 4001
     - 0
     - 1.7788 (+0.59 %)
     - 432.17 (+1.12 mV)
     - 262.08 (+0.75 mV)
   * - 85 C, no mismatch
     - trapezoidal, trtol 12
     - 21
     - 3739
     - 0
     - 1.7715 (+0.17 %)
     - 432.20 (+1.14 mV)
     - 262.39 (+1.07 mV)
   * - 85 C, seed 70001
     - Gear, 10 ps (reference)
     - 62
     - 12991
     - 0
     - 1.7502
     - 451.44
     - 286.18
   * - 85 C, seed 70001
     - trapezoidal, trtol 4
     - 28
     - 5516
     - 0
     - 1.7534 (+0.18 %)
     - 450.67 (-0.77 mV)
     - 286.19 (+0.01 mV)
   * - 85 C, seed 70001
     - trapezoidal, trtol 10
     - 23
     - 4028
     - 0
     - 1.7594 (+0.52 %)
     - 452.27 (+0.83 mV)
     - 286.76 (+0.58 mV)
   * - 85 C, seed 70001
     - trapezoidal, trtol 10, gshunt 1e-12 (chosen)
     - 31
     - 4037
     - 0
     - 1.7593 (+0.52 %)
     - 452.27 (+0.83 mV)
     - 286.76 (+0.58 mV)
   * - 85 C, seed 70001
     - trapezoidal, trtol 12
     - 21
     - 3801
     - 0
     - 1.7576 (+0.42 %)
     - 452.22 (+0.78 mV)
     - 287.02 (+0.84 mV)
   * - 85 C, seed 70002
     - Gear, 10 ps (reference)
     - 66
     - 12981
     - 0
     - 1.7890
     - 364.75
     - 279.02
   * - 85 C, seed 70002
     - trapezoidal, trtol 4
     - 28
     - 5434
     - 0
     - 1.7910 (+0.11 %)
     - 364.49 (-0.26 mV)
     - 279.16 (+0.13 mV)
   * - 85 C, seed 70002
     - trapezoidal, trtol 10
     - 24
     - 4053
     - 0
     - 1.7946 (+0.31 %)
     - 365.01 (+0.26 mV)
     - 279.60 (+0.57 mV)
   * - 85 C, seed 70002
     - trapezoidal, trtol 10, gshunt 1e-12 (chosen)
     - 27
     - 4036
     - 0
     - 1.7945 (+0.31 %)
     - 365.01 (+0.26 mV)
     - 279.60 (+0.57 mV)
   * - 85 C, seed 70002
     - trapezoidal, trtol 12
     - 24
     - 3822
     - 0
     - 1.7938 (+0.27 %)
     - 365.67 (+0.92 mV)
     - 279.81 (+0.78 mV)

Trtol 10 keeps every figure within its bound on all six decks, with gshunt as well: write_ns
within 0.59 %, read_split_mv within 1.38 mV and read_pre_mv within 0.75 mV. Trtol 12 puts
read_split_mv 2.90 mV high without mismatch at -40 C, so the deck takes trtol 10.

The whole row on the deck of commit 6724e52, ``signoff sim signoff/khaps.toml mc_rw --corner ss
--at vdd=1.08 --at temp=-40,85 --samples 100 -j 3``, found no operating point in sample 38 at
-40 C: dynamic and true gmin stepping, source stepping and the transient operating point all
failed. With ``gshunt=1e-12``, 1 pS from every node to ground, the operating points of all 200
samples converged, in 320 iterations on average. gshunt moves write_ns by at most 2.3 ps and the
splits by at most 0.08 mV on the six decks above, so the deck keeps it.

On the deck of commit 1a40a54, which has gshunt, the same call gave 0 failures in every one of
the 200 samples, and the row was met. write_ns ranged from 1.662 to 1.791 ns at -40 C and from
1.732 to 1.844 ns at 85 C, read_split_mv from 314 to 527 mV and from 330 to 508 mV, and
read_pre_mv from 208 to 392 mV and from 194 to 321 mV. The call took 5175 s of CPU (user and
system time, signoff's own included), 25.9 s a run, and 1741 s of wall time with three runs at
once.

The CPU times per run come from ``/usr/bin/time`` around ``signoff sim signoff/khaps.toml mc_rw
--corner ss --at vdd=1.08 --at temp=-40 --samples 10 --seed 7 -j 1``, run at once in copies of
commits 4bba582 and 566fb1d (the last CI run before the retention devices) and in the tree of
commit 1a40a54, while other simulations shared the machine. All three gave 0 failures in all ten
samples.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s for 10 runs
     - CPU s a run
   * - commit 566fb1d, before the retention devices
     - 313.0
     - 31.3
   * - commit 4bba582, with the retention devices
     - 406.9
     - 40.7
   * - commit 1a40a54
     - 276.9
     - 27.7

The cut takes 31.9 % off a run of the deck of 4bba582, and leaves a run 11.5 % cheaper than before
the retention devices. Two earlier pairs of the same calls on the new circuit, before gshunt, gave
34.3 % and 30.4 % less than 4bba582, so the saving measured this way moves by a few percent with
the other work on the machine. The Newton iterations without mismatch fell by 37 % at -40 C (6803
to 4286, 136 of them in the operating point) and by 33 % at 85 C (6327 to 4251, 250 in the
operating point). The operating point of a mismatch sample takes 320 iterations and about 3 s of
CPU on average, since each of its iterations costs about twice a transient one.

The planted fault ``write_pulse_driver_long_l`` reruns the model bench at all five corners on a
patched copy, and March C- fails there before the whole-macro read, which took about two thirds
of the bench's CPU. The bench now stops after printing march_fails when March C- fails on the
model (commit 6724e52). march_on_model fails as before, and model_agreement fails for want of its
figure, so a clean run whose March C- fails still fails both rows. A clean run still makes the
whole-macro read. On a clean copy of commit 6724e52 at tt it printed march_fails 0 and
access_error_pct 1.88 in 135.3 s of the bench's own CPU.

The fault's cost was measured with ``signoff sim signoff/khaps.toml model --corner tt,ss,ff,sf,fs
-j 1`` in two copies with the patch applied, one of commit 4bba582 and one of commit 6724e52. In
both, the wake time returned the model's default of 5.0 ns, because the wake block run is not
built on these commits. The copy of 4bba582 also took the isolation subcircuit and a RET source
into its reduced decks, without which its timing deck stops at once. Both copies printed 320
failing reads at every corner. The table gives the bench's own CPU line at each corner.

.. list-table::
   :header-rows: 1

   * - Copy
     - tt
     - ss
     - ff
     - sf
     - fs
     - Sum
   * - commit 4bba582
     - 120.6
     - 128.7
     - 145.3
     - 125.7
     - 144.4
     - 664.7
   * - commit 6724e52
     - 55.9
     - 44.4
     - 56.6
     - 53.0
     - 55.0
     - 264.9

Operating point by a short transient
------------------------------------

In the CI run of commit bbbd683, four of the 200 runs gave no value: samples 3, 10, 83 and 90
at -40 C found no operating point. Newton, dynamic and true gmin stepping, source stepping and
ngspice's own transient operating point (100 ns steps up to 10 us) all failed, with KLU reporting
a singular matrix. Run by hand on those decks, the sparse solver found the operating point of
samples 3, 10 and 83 but not of 90 with ``noopiter``, and of 90 only after 75 s of CPU without it.
An ``optran 0 0 0 100p 20n 0`` line before the ``tran`` skips Newton and both steppings and finds
the operating point by a 20 ns transient in 100 ps steps with the initial conditions held. It
converged in all four, and against Newton's operating point in samples 1, 3 and 83 (and against
the sparse solver's in 90) it moved write_ns by at most 3 ps and the splits by at most 0.2 mV.
The deck now takes that start in every sample. Its transient operating point takes about 850
Newton iterations, against about 320 for Newton's, which adds about 12 % to a run's 4301
transient iterations. A 5 ns transient took about 500 and moved the figures by at most 1 ps more
in samples 1, 83 and 90, but it was not run at 85 C, where the wake bench's t_wake is 7.04 ns at
ss (6.04 ns from RET's fall to ret_hold's fall), so the deck keeps 20 ns, which all 200 samples
passed.

The whole row on commit 81fe514, ``signoff sim signoff/khaps.toml mc_rw --corner ss --at
vdd=1.08 --at temp=-40,85 --samples 100 -j 6``, gave 0 failures in all 200 samples. write_ns
ranged from 1.662 to 1.748 ns at -40 C and from 1.731 to 1.811 ns at 85 C, read_split_mv from
294.2 to 505.3 mV and from 317.6 to 482.4 mV, and read_pre_mv from 205.3 to 407.0 mV and from
192.4 to 342.2 mV. The call took 7043 s of CPU (user and system time, signoff's own included),
35.2 s a run, with six runs at once beside two other simulations.
