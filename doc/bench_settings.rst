Bench settings
==============

Each transient bench deck sets its own integration method, step ceiling and truncation
tolerance in its ``.options`` and ``tran`` lines. ``benches/gen_macro.py`` keeps them for the
``macro``, ``address`` and ``standby`` decks in ``SETTINGS``, and ``benches/gen_mc_rw.py``
writes those of ``mc_rw``. The sign-off configuration adds ``reltol=1e-4 klu`` to every
bench. A setting is taken only after a reference run of the same deck, with Gear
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
     - leak_ua within 2 %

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
     - reset of two cycles, then 40 ns with the clock stopped (64 ns)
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

The standby figure is the supply current averaged over the last 20 ns of the run. After the
clock stops, the current keeps falling for a few hundred nanoseconds while leakage settles
the internal nodes, so a shorter tail gives a higher figure. The table gives the average over
the 20 ns that end a given time after the clock stops, at ff, 1.32 V, 85 C, from one run
with a 300 ns tail (Gear, 500 ps ceiling).

.. list-table::
   :header-rows: 1

   * - Window ends after the clock stops
     - Supply current
     - Above the 300 ns value
   * - 25 ns
     - 0.960 uA
     - 13.1 %
   * - 35 ns
     - 0.914 uA
     - 7.7 %
   * - 45 ns (the deck's window)
     - 0.893 uA
     - 5.2 %
   * - 60 ns
     - 0.876 uA
     - 3.2 %
   * - 100 ns
     - 0.859 uA
     - 1.2 %
   * - 200 ns
     - 0.850 uA
     - 0.2 %
   * - 300 ns
     - 0.849 uA
     - 0

The deck keeps its 40 ns tail after the last cycle, so its window still ends 45 ns after the
clock stops and the figure stays about 5 % above the settled current. A shorter tail would
raise the figure further, and a settled one would need about 200 ns. With Gear and a 500 ps
ceiling the tail costs about 0.1 s of CPU for each nanosecond, so its length is not what
sets the deck's time.

With trapezoidal integration the supply current rings from one time point to the next by
about 28 uA at ff once the clock stops, and the 20 ns average of 0.9 uA rests on the
cancellation of that ringing over 400 points. Gear does not ring, which is why the standby
deck uses it.

Reference and candidate runs
----------------------------

Every run below was made on the deck as it stands now, apart from its settings line, with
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
