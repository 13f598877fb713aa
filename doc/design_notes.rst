Design failures
===============

Each note gives what failed, why, and what was changed. Figures name the run that gave them.

Macro operating point
---------------------

The first ``macro`` run at tt stopped after about 8 minutes of CPU time. ngspice's gmin and source stepping both failed to find an operating point, and the transient then aborted with "timestep too small" at the clock buffer. A macro with 13 flip-flops, four hold latches and 272 cross-coupled cells has no operating point that the solver can find from the array's initial conditions alone. Every generated bench now ramps VDD from 0 to its corner value in 1 ns and starts the transient with ``uic`` from the cells' initial conditions. The reset cycles then clear the control and the hold latches before anything is judged. With that change the first tt run gave 0 errors.

Five-terminal PMOS in the control
---------------------------------

The NOR2 that makes ``pae`` had its upper PMOS written with five nodes, so ngspice refused the netlist ("too many parameters for subcircuit type sg13_lv_pmos"). The stack now runs from VDD through ``ax`` to ``pae_n`` like the other NOR2 stacks.

Mismatch bench over its CPU budget
----------------------------------

The first ``mc_rw`` deck took about 90 s a run with eight runs in parallel, and 57 s alone at ss, against a 20 s budget, and it runs 200 times in CI. The deck was cut down to the row 15 decoder path (both predecoders, the row 15 driver and the replica path, with the other driver inputs lumped as capacitance), one idle cycle in place of the three reset cycles, and trapezoidal integration, which took 36 s against 49 s for Gear on the same deck. It is still over its budget.

Standby current above the limit
-------------------------------

``signoff sim signoff/khaps.toml standby --corner ff`` gave 1.087 uA against the 1 uA limit. The largest avoidable share was the control's output drivers, whose PMOS are off in standby at L = 0.13 um and leak about 4 nA/um at ff, 85 C. Those PMOS (clock buffer, pch_b, wl_en, pae, sae, wp and the column selects) now use L = 0.25 um at 1.5 times the width, which leaks about a sixth as much per device.

Preamplifier behind the data lines at sense enable
--------------------------------------------------

With the output split referred to the preamplifier's input (``split_pre_mv``, the stage-two output at sae divided by the static gain of a biased copy), ``signoff sim signoff/khaps.toml macro --corner tt`` gave 38.8 mV at -40 C and 1.08 V, and the ff corner gave 35.3 mV, against the 48 mV limit, while the data lines had split by over 450 mV. The bias needs about 0.8 ns from pae to settle, and the stage-two outputs only leave VDD about 0.3 ns before the replica trips, so the latch fired while the preamplifier was still rising. A lower stage-two gain alone (input pair W/L from 6 to 1.5 at the same area) left the figure at 41.6 mV. The fix holds ``done`` back by four inverters after the replica detect, three of them at L = 0.5 um, so sae, the cycle reset and the end of pae all move about 0.45 ns later. The same runs then gave 78.5 mV at tt, 78.4 mV at ff and 74.9 mV at ss (all at -40 C and 1.08 V), with the worst access time 3.34 ns at ss, 85 C.

Macro bench over its CPU budget
-------------------------------

The macro deck runs nine cycles (three of reset, six judged), and with Gear integration one run at tt took 243 s of wall time with six runs sharing eight cores. Trapezoidal integration took 187 s on the same deck in the same batch, and its figures agreed with Gear's within 1 mV of split and 0.1 % of access time and energy. ``gen_macro.py`` now writes every whole-macro deck with trapezoidal integration. The README gives the time of each bench in the CI run.

Mismatch bench with nothing analog beside its count
---------------------------------------------------

The CI run of commit 3bfbdae (``signoff run signoff/khaps.toml``) stopped the mismatch_fails row with an error: all 100 samples at ss, -40 C, 1.08 V printed the same failure count, 0, so nothing showed that mismatch reached the circuit. The deck printed only ``fails``. ``gen_mc_rw.py`` now also prints ``write_ns``, ``read_split_mv`` and ``read_pre_mv`` for the far cell, and the two writes go 0 to 1 and 1 to 0, so both flip the cell. In ``signoff sim signoff/khaps.toml mc_rw --corner tt`` on the deck of commit 1e5ed13, the 100 samples at -40 C spread read_pre_mv from 365 to 481 mV (sigma 23.8 mV) and write_ns from 1.223 to 1.298 ns, with 0 failures.

Benches over their CPU budgets
------------------------------

In the CI run of commit 1e5ed13, ``macro`` took a median 209 s of CPU a run against its 150 s budget, ``standby`` 96 s against 60 s, and ``mc_rw`` a median 32 s against 20 s (the README of that commit). The whole macro costs about 23 s of CPU per 10 ns of simulated time with the kit's PSP103 models (the 209 s median over the deck's 94 ns), and ``macro`` simulates nine cycles: three to reset the control and hold latches and six that are judged. In the deck of one ``mc_rw`` run of ``signoff sim signoff/khaps.toml mc_rw --corner tt`` (-40 C, sample 1), run again by hand with ``rusage all`` added, 88 % of the analysis time went into loading the device equations: 1540 accepted time points, about 4.5 Newton iterations each, on 3218 equations. The 50 ps step ceiling alone sets 1080 points over the 54 ns deck. The cuts since made are one reset cycle ahead of the judged ones, a 13-word address sequence, the replica's held cells, its data-line copy and the unused decoder gates in ``mc_rw`` lumped as loads, and each deck's step settings chosen against a 10 ps Gear run of that deck (``doc/bench_settings.rst``). The standby tail stays at 40 ns, because its current is still falling there. Run alone at tt, ``macro`` then took 118 s, ``address`` 375 s, ``standby`` 47 s and ``mc_rw`` 23 s, which is still over its 20 s budget. The CPU time of each bench in CI is in ``doc/cpu_time.rst``.

Offset stretch missed at three corners
--------------------------------------

The CI run of commit 1e5ed13 gave an offset sigma of 5.37 mV at ff, 5.23 mV at fs and 5.07 mV at ss over 100 samples, against the 5 mV stretch. Three larger pairs were tried one at a time on the schematic, each with ``signoff sim signoff/khaps.toml offset --corner ff --samples 100`` on a copy of the project:

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma at ff (mV)
   * - none (commit 1e5ed13, CI)
     - 5.37
   * - stage-one pair 12 um (six 2 um fingers) at L = 0.25 um, W L 3 um2 a side
     - 4.83
   * - latch input pair 4 um and cross-coupled NMOS 3 um, twice the area
     - 5.08
   * - stage-two pair 2 um at L = 1.5 um, W L 3 um2 a side
     - 5.50

The stage-one pair dominates, so only that change was kept, drawn as four 3 um fingers a side. With it the same command gave 4.71 mV at fs and 4.63 mV at ss on the schematic. The larger pair adds gate capacitance to the data lines, so ``signoff sim signoff/khaps.toml macro --corner ss`` on the copy gave a split of 66.6 mV at -40 C (74.7 mV before) and an access time of 3.35 ns at 85 C (3.33 ns before). The slice stays 10.4 um wide.

Preamplifier slower on the drawn slice
--------------------------------------

With the extracted slice in the macro, ``signoff sim signoff/khaps.toml macro --corner tt`` gave a split at sense enable of 47.2 mV at -40 C and 1.08 V, under the 48 mV limit, with a preamplifier lag of 0.98 ns. On the same extracted slice the offset bench, which then fired sae 1.3 ns after pae, gave an offset sigma of 12.2 mV over 16 samples at ss against 4.9 mV for the schematic slice with the same seeds. A probe deck that stepped the input with the bias already settled showed why. The stage-one outputs of the drawn slice settle with a time constant of about 0.42 ns at ss, against 0.27 ns in the schematic, and the extracted netlist puts about 8 fF of wiring on each output and about 6 fF on each joint between the two strips of its load resistor, which would account for most of the difference. The latch then fired on a preamplifier that had reached about a fifth of its output, so the latch's own offset was divided by far less than the static gain.

Two inverters at L = 0.75 um now follow the three L = 0.5 um hold-off stages in ``spice/control.sp``. At tt and 1.2 V they move sae from 1.22 ns to 1.78 ns after pae, in the same bench before and after. No run before the change was kept at ss. A first try at L = 1 um gave 66.1 mV of split at ss, -40 C but an access time of 4.80 ns at ss, 85 C. At L = 0.75 um the same runs gave 64.0 mV and 4.35 ns, and at tt, 1.2 V 89.5 mV and 2.81 ns. The macro then fires sae 2.4 ns after pae at ss, -40 C, 2.7 ns at ss, 85 C, and 1.8 ns at tt. The hold-off now takes 1.64 ns from the replica data line at mid-rail to sae at ss, -40 C and 2.00 ns at 85 C, because its long-L inverters slow down when hot while the preamplifier speeds up. A delay that tracks the preamplifier's bias would give back most of the 0.36 ns at 85 C; it is not built. With the offset bench firing sae 2.4 ns after pae, the slow corner's interval, the extracted slice gave 4.48 mV over 8 samples at ss, and 4.38 mV with the same seeds when each run started from the operating point with pae already high, so the preamplifier is settled at that corner's own timing. The offset bench now starts from that operating point, fires sae 0.1 ns in and resolves the offset to 0.5 mV inside a 60 mV window. That took 1.9 s of CPU a run against 3.1 s, and the macro's split_mv still carries the preamplifier's lag at every corner.

Slice nets unreachable in the macro's raw file
----------------------------------------------

The first macro run with the extracted slice stopped with "no writable vector found". The deck saved ``v(xdut.xslice0.xsa.o2a)``, which the flat extracted slice calls ``xsa_o2a``, and ``signoff`` renames such probes only on an instance at the top of the deck. ``benches/gen_macro.py`` now saves the nets under the name that each netlist uses and copies them into fixed vectors (``pre_a0`` and so on) before the raw file is written.

Sense wait set by gate delays
-----------------------------

The first copy of stage one's RC (commit e51b23b) was 35 um of rppd charging a 2 by 0.95 um NMOS
gate from the 0.3/0.6 um replica detector. Runs by hand of the macro deck, on the extracted
netlist of the previous drawing with the new mirror's sizes edited in, gave 61.6 mV and 3.40 ns
at ss, 1.08 V, -40 C but only 48.8 mV at ff, 1.32 V, -40 C with high-resistance rppd, where
the preamplifier's gain is 10.5 and it needs as long as at ss to reach 48 mV. The wait was
mostly gate delay: the weak detector driving the resistor, the inverter on the slow ramp and the
sae driver took 0.82 ns of it at ss against 0.42 ns at ff, so it shrank to 0.49 of its ss
length at ff while the preamplifier needed 0.92. The wait is now 70 um of rppd (two stage-one
loads) charging a PMOS gate, which stays inverted over the whole swing, from a 0.5/1.2 um
detector, with a wider detector inverter, done driver, sae gate and sae driver. Its ff length
is then 0.66 of its ss length. The split limit at that ff crossing sets the capacitor
(1 by 0.6 um), which leaves the access at ss, 1.08 V, 85 C at 3.31 ns (see the README).

Bias behind the replica at ff
-----------------------------

Earlier pae alone did not bring the tail currents within 5 % of their final value by the
replica crossing. In a standalone deck of the schematic sense amplifier, with pae stepped
through 500 ohm, the old mirror's tail currents needed 1.05 ns at ss and 0.70 ns at ff to come
within 5 %, against 1.08 ns and 0.45 ns from pae to the replica crossing once pae rose from the
clock edge, and the drawn slice adds wiring to the mirror gate. The mirror units were cut from
1 by 0.4 um to 0.5 by 0.2 um and the reference from 95 to 72 um of rppd, which keeps the stage
currents. The bias bench on commit 1a465e8 (``doc/datasheet.md``) then gives both tail
currents within 5 % at ss, 1.08 V, -40 C, but at ff, 1.32 V, 85 C stage one reaches 89.6 % and
stage two 96.1 % in the 0.49 ns from pae to the crossing. The mirror gate charges through the
reference resistor into about 30 fF of gates, resistor and wiring, and settles with a time
constant of about 0.11 ns there, judged from its waveform in that bench. A pulse that kicks the
mirror gate from the control would need a line and a device in every slice, and a larger
reference current would add to a read energy already at 2.97 pJ against the 3.0 pJ target, so
neither is built and the ff figure is listed as missed in the README.

Stage-one drop spread with the short mirror
-------------------------------------------

The smaller mirror units match worse. Over 100 offset samples at ff on the drawn slice the
least stage-one pair margin fell from 73 mV to 31 mV and the largest stage-one drop rose to
345 mV, against 50 mV and 350 mV in the plan, which the plan sets for the circuit without
mismatch. Without mismatch the margin is 78 mV at ff and the drop 0.15 V at ss and 0.30 V at
ff (``signoff sim signoff/khaps.toml offset --corner ff,ss --samples 0`` with the 72 um
reference). The offset rows are unaffected.

Replica copy without bias
-------------------------

With its pae tied low, the replica's copy of the sense amplifier loads the replica data line
with about 11.3 fF over a 0.6 V fall at ss against 14.3 fF when biased, because the input
pair's channel no longer follows the gate. A 0.6 by 0.45 um NMOS gate on ``rdl`` makes up the
difference within 5 % at ss and ff in a standalone deck of the two copies. In ``mc_rw`` the
replica data-line load was then lumped at 22 fF, which put sae within 4 ps of the schematic
replica column at ss, 1.08 V, -40 and 85 C. With the drawn array it is 19 fF (below).

Split at the high-gain crossing
-------------------------------

At ff, 1.32 V, -40 C with high-resistance rppd the previous timing gave a split at sense
enable of 52.5 mV, which looked like a cap set by stage two's swing over the gain (10.4). The
fully steered stage two over the same gain is 68 mV on the drawn slice at that corner in a
static deck, and the preamplifier's output had reached 30 mV only 0.62 ns after the replica
crossing, because its bias had had about 0.45 ns from pae. The split there is therefore set by
the bias and the wait, not by a ceiling. The noise bench now prints the steered ceiling at
every corner and both supplies (project row ``split_ceiling``).

Lumped replica load behind the drawn array
------------------------------------------

With the array's extraction in the macro and its figures in the lumped decks, the model bench
at ss (``signoff sim signoff/khaps.toml model --corner ss``) gave a model agreement of
0.83 %, against 0.31 % before. The reduced deck fired sae 2.744 ns after the clock edge at
ss, 1.08 V, -40 C, while the macro's raw file of the same corner gave 2.710 to 2.720 ns over
its four reads, and at 85 C 2.799 ns against 2.774 to 2.779 ns. The 22 fF data-line load of
the replica copy had been set against the schematic replica column, and the drawn column's
extraction changes what the rest of the lumped path must make up. Tying the replica bitline's
coupling to VDD instead of the floating rblb moved sae by only 11 ps, so the coupling was not
the cause. ``DATA_LINE_COPY_FF`` in ``benches/gen_mc_rw.py`` is now 19 fF, which gives 2.715 ns
at -40 C and 2.772 ns at 85 C in the same reduced deck, within 5 ps of the macro.

Bitline coupling in the drawn array
-----------------------------------

Each bitline of the drawn array carries 8.9 fF of wiring, of which 4.0 fF couples it to its
partner, because both run on Metal2 0.66 um apart over the whole column. In a read the falling
line pulls its floating partner down through that coupling, so the split grows more slowly
than the wire to ground alone would give. The bitlines inside the array are therefore drawn at
the Metal2 minimum of 0.2 um and widen to 0.29 um only in the edge row. With the extracted
array the macro's split at ss, 1.08 V, -40 C fell from 60.5 mV (CI run of dc7eb93) to
57.9 mV (CI run of 89a8087), and the split at the ff, 1.32 V, -40 C crossing with
high-resistance rppd from 50.3 mV to 49.1 mV (``signoff sim benches/crossings.toml macro
--corner ff_res_high_cold_high --samples 0`` on commit 245632f, whose uncommitted changes
touched only the array's own bench). The lumped decks keep the
coupling as a capacitor between the pair.

Retention state that the operating point could not find
-------------------------------------------------------

The first retention deck held the cells' pattern by ``.nodeset`` in an operating point of the
whole macro with RET high. At ff, 1.32 V, 85 C ngspice's direct iteration failed, gmin stepping
took over, and the point it returned had every cell collapsed (q and qb both at 1.068 V) with
vssa at 0.735 V. The hints of ``.nodeset`` are dropped once the solver falls back to gmin
stepping, and the collapsed state is a solution too, because a diode clamp only sinks. Holding
each cell's high node by ``.ic`` in the operating point that starts a transient kept the
pattern, with vssa at 0.259 V. The same deck did not converge at ss, -40 C, with the high nodes
held and vddp free, through gmin stepping, source stepping and ngspice's transient operating
point alike, and with the options gmin, rshunt, pivtol, itl1 and the sparse solver tried one at a
time, each run by hand on the wake and retention decks of that corner's failed runs. With vddp held as well it
converged, and gave vssa of 315.04 mV at ss, -40 C and 309.81 mV at sf, -40 C, the same within
0.1 mV as the array and its switches alone (315.05 and 309.82 mV) and whatever vddp it was held at
(0, 0.18 or 0.3 V at sf). Held at 0.03 V it failed again at ss, -40 C. The whole macro's state is
therefore taken at ff, where it converges with vddp free, and the vssa ceiling at every corner on
the array and its switches alone (``retention_vssa``). The wake bench starts from a state set by
``.ic`` with vssa at the ceiling, which needs no operating point.

Bitlines leaking into the collapsed supply
------------------------------------------

With the precharge buffer in the control, on vddp, the precharge gates fell with vddp in
retention and the precharge stayed half on. The bitlines sat at 52 mV, near the collapsed vddp,
and every cell that held a 1 leaked into them through its off access device at full drain
voltage. ``signoff sim`` of the retention deck at ff gave 0.228 uA. The buffer of ``pch_b`` now
sits in ``spice/retention.sp`` on the always-on supply, so in retention it holds the precharge
gates at VDD and the bitlines float up to the level that the cells' leakage sets. The same deck
then gave 0.208 uA. Bitlines held at VDD from the always-on supply with the precharge and the mux
on VDD wells were tried first and gave 0.330 uA, because the mux then carried VDD onto the data
lines, whose preamplifier input gates then carry gate current with their channels at the collapsed
supply (a lone sg13_lv_nmos draws about 3.8 nA per um2 with 1.32 V on its gate at ff, 85 C).

Sense enable during the wake
----------------------------

In the first wake run at ff, 1.32 V, 85 C, Q rose to VDD before the first read. As vddp came
up, the replica data line was still low from retention, so the replica detect saw a finished
read, done rose, and sae fired about 4 ns after RET's fall. The latch then wrote the hold latch
through its 2 um write device against the 0.9 um reset. ret_hold now blocks the read command
in ``spice/control.sp`` (rd is a NOR of we_r and ret_hold), so sae cannot fire before ret_hold
falls, and the same run gave Q low until the read and the read correct.

Wake over 10 ns
---------------

The first wake at tt took 10.1 ns from RET's fall to ret_hold's fall plus the setup. The small
header stack (two 4 um devices at L = 0.5 um) took 3.8 ns to bring vddp to half of VDD with a
peak supply current of only 1.5 mA, and ret_hold fell 0.5 ns before the bitlines were restored.
The small stack is now two 10 um devices. With it the wake takes at most 6.9 ns (ss, 1.08 V,
85 C) and the supply's peak is at most 3.4 mA (ff, 1.32 V, 85 C), in ``signoff sim
signoff/khaps.toml wake`` on commit f1fef7d.

Header sized on three kinds of current
--------------------------------------

The plan sized the header as two long-L PMOS in series and assumed that the stack cuts the off
current several times. At ff, 1.32 V, 85 C, with vddp at 50 mV, the stack cut it 3.6 times at
L = 0.13 um, 2.1 times at L = 0.25 um and 1.9 times at L = 0.5 um, while it needs twice the width
of each device, four times the gate area, for the same on resistance. The on header's gate draws
about 0.41 nA per um2 of gate current at ff, 85 C in normal mode, which counts against the 1 uA
leakage row. With a first header of two 100 um devices at L = 0.5 um the mode added 0.54 ns to the access
time at ss, 1.08 V, 85 C (schematic slice, extracted array, run by hand on a copy). The main header is therefore one device at
L = 0.25 um, sized on the access time against its off current in retention (``doc/retention.rst``,
"Header").

Split at the high-gain crossing
-------------------------------

The split at ff, 1.32 V, -40 C with high-resistance rppd stays at 48.6 mV against the 55 mV
that the cold 1.08 V corners reach, in ``signoff sim benches/crossings.toml macro --corner
ff_res_high_cold_high`` on commit f1fef7d. Three changes were tried on copies, each run at that
crossing and with ``signoff sim signoff/khaps.toml macro --corner ss --at vdd=1.08 --at
temp=85,-40``. A detector skewed to trip near VDD less the PMOS threshold should lengthen the wait
at the high supply, where the gain is highest. With its NMOS at 0.3 um and its PMOS at 3 um it
gave 55.4 mV at the crossing but 3.74 ns of access at ss, 85 C (3.53 ns before). With the NMOS at
0.6 um it gave 54.0 mV and 3.65 ns, and the first skew with the wait capacitor cut to 0.75 um gave
54.2 mV and 3.70 ns. The skew lengthened the wait by more at ss than at the crossing, so it does
not follow the gain, and the design keeps its detector.

Column written twice after a leakage trim
-----------------------------------------

The CI run of commit 1aa3e53 failed ``address_tt``: word 0 read 1010, the data of word 1, and
word 2 read 1100, the data of word 3. Each corrupted word had been written just before a write
to the next column of the same row. The column-select NAND pull-ups had been lengthened from
L = 0.13 to 0.25 um to cut their standby leakage, which halved the drive that deselects the last
column when the address changes, so the last column's pass gates were still open when the next
write pulse pulled the data line. The ``macro`` bench writes the far and near words alone and
did not show it. The pull-ups are back at L = 0.13 um.

Precharge buffer fed from the collapsed supply
----------------------------------------------

At the crossing sf, 1.32 V, -40 C, ``make crossings`` on commit 5212034 gave a retention current
of 0.417 uA with CLK running, against 0.215 uA at ff, 85 C. There the fast header leaks more than
the slow periphery, vddp floats to a partial level, and so does pch_n, the control's output into
the always-on precharge buffer, whose inverter then drew crossing current. The buffer is now a
NAND of pch_n and RET's complement, whose stack is off in retention, and the same call gave
0.011 uA. RET's complement rises at the wake's start, so the precharge turns on as vddp comes up,
as before.

Split under its limit at the high-gain crossing
-----------------------------------------------

``make crossings JOBS=2`` on commit 81fe514 gave a split of 47.6 mV at ff, 1.32 V, -40 C with
high-resistance rppd, under the 48 mV limit, where commit f1fef7d had given 48.6 mV. The locked
split row judges only 1.08 V, so CI did not see it. Copies of commit 9de6f38, whose circuit is that
of 81fe514, run at the crossing alone (``signoff sim benches/crossings.toml macro --corner ff_res_high_cold_high --at vdd=1.32
--at temp=-40``) gave 47.9 mV with the precharge buffer back as an inverter and 47.8 mV with the
column-select pull-ups back at L = 0.25 um, so the NAND's larger load on pch_n and the faster
column select took 0.27 and 0.16 mV, and the other 0.5 mV since f1fef7d was not traced to a
change. The wait capacitor, sized for 48 mV at that crossing, is now 0.7 um2 in place of
0.6 um2. Run the same way, 0.65 um2 gave 48.6 mV and 0.7 um2 49.2 mV at the crossing, and
3.545 ns and 3.557 ns of access at ss, 1.08 V, 85 C against 3.532 ns.
