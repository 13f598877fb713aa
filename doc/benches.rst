Benches
=======

Every transient bench is a plain ngspice deck in ``benches/``, and the model, the self-test
bench and the flow are command benches. ``signoff run signoff/khaps.toml`` runs
them at the corners of the specification. ``signoff run signoff/colslice.toml`` runs the
offset bench on the drawn slice alone, ``signoff/array.toml`` the far-cell read on the drawn
array, and ``signoff/testslice.toml`` a write and read through the test layout of one slice
under its four array columns. The whole-macro benches simulate the column slice and the array
from their extracted netlists (capacitance only). The rest of the macro stays schematic, with
the control wire estimates of ``spice/khaps.sp``. ``mc_rw`` and the model's reduced decks keep
schematic cells for row 15 and column 15 and lump the rest of the array, with the wire
capacitance taken from the array's extraction (``benches/gen_mc_rw.py``).

Stimulus
--------

Every bench feeds its inputs from PWL sources through 500 ohm with 100 ps edges. Each input
holds its value only from 1.0 ns before to 0.5 ns after the rising edge and is at its
complement otherwise, so the setup and hold times are exercised in every run. RET is held low through 500 ohm in every bench except the retention benches. A macro full of
latches has no operating point that ngspice can find, so each whole-macro run starts from the
array's initial condition with the supply ramping up in 1 ns, then runs one idle cycle and one
unmeasured read before anything is judged. The macro wakes from that power-up as it does from
retention, with its control and hold latches cleared, well before the first judged cycle.
``mc_rw`` is smaller and starts from its operating point with every latch held by initial
condition, the supply up and ret_hold low, and the run stops if either is not so. ngspice finds
that operating point by a 20 ns transient in 100 ps steps (``optran``), since Newton, gmin and
source stepping failed in four of the row's 200 samples.

.. list-table::
   :header-rows: 1
   :widths: 10 25 40 25

   * - Bench
     - Circuit
     - Sequence
     - Prints
   * - macro
     - whole macro, checkerboard at the start
     - an idle cycle and a read of word 0, then write 1111 to word 63, read it, write 1111 to word 0, write 0000 to word 63, read it, read word 0
     - errors, access_ns, split_mv, split_dl_mv, split_pre_mv, pre_lag_ns, energy_pj, and vssa_bounce_mv, the source line's highest level in the reads of word 63
   * - address
     - whole macro
     - walking ones and zeros over A5 to A2 in column 0 (ten rows, each holding its row number) and over A1 and A0 in row 0 (three words), every word distinct, all 13 read back
     - errors and the same figures
   * - standby
     - whole macro
     - an idle cycle and one read of word 0, the clock stopped low for 40 ns, then a write of 1111 to word 0 and the clock stopped low for 40 ns again
     - leak_ua and leak_write_ua, the supply current averaged over the last 20 ns of each stop
   * - standby_settled
     - whole macro, under mismatch
     - the standby sequence with each stop 400 ns long, cut into four 100 ns windows
     - leak_ua, the higher of leak_read_ua and leak_write_ua (each the last window's mean), and drift_read_pct and drift_write_pct
   * - offset
     - one column slice
     - static differential on bitline pair 0, from the operating point with pae high, sae 0.1 ns in; bisection to 0.5 mV inside a 60 mV window
     - vos_mv, gain1, drop1_mv, margin1_mv, margin2_mv
   * - noise
     - one column slice, preamplifier biased
     - ``.noise`` from bitline 0 to the stage-two outputs, 1 MHz to 100 GHz, then an operating point with a 300 mV split on the pair
     - noise_mv, gain_pre, ceiling_mv
   * - retention
     - whole macro with RET and every input high, the pattern after the standby bench's write held by ``.ic`` on each cell's high node in the operating point
     - the operating point, then 10 ns; the run stops if a cell lost its value or vssa moved by more than 1 mV
     - leak_ua, the current of VDD and every input source averaged over the last 5 ns, vssa_mv and vddp_mv at the operating point
   * - retention_clk
     - as retention, CLK running at 100 MHz
     - the operating point, then three clock periods
     - leak_ua, averaged over the last two periods
   * - retention_vssa
     - the array and its switches, footer off, wordlines low, bitlines floating
     - the operating point with the checkerboard held, then 2 ns
     - vssa_mv
   * - retention_margin
     - one cell with its loop opened by a noise source at each inverter's input, vssa at the 450 mV ceiling, bitlines at vssa, under mismatch
     - DC sweeps of the noise from 0.6 to -0.6 V and back, each from a state that the sweep's start forces
     - margin_mv, the smaller noise that flips the cell from either stored value
   * - wake
     - whole macro started by initial conditions 1 ns before RET falls (vssa at the 450 mV ceiling, vddp at 0 V, the always-on control's high nodes set but not the main header's drive up_b), inverse checkerboard. This is not a settled retention: at RET's fall vddp has not yet collapsed as it does in a long retention
     - RET falls at 1 ns, CE high and A at word 63 throughout, the first rising edge at 11 ns, 10 ns after RET's fall
     - t_wake_ns (RET's fall to ret_hold's fall, plus 1 ns setup), errors (Q not low before the read, wrong bits after it), access_ns, lost_cells over all 256 cells at RET's fall and at the end, inrush_ma (the supply's peak before the read)
   * - bias
     - whole macro and a second drawn slice biased throughout, whose selected pair follows bitlines 15; outside CI (``benches/datasheet.toml``)
     - an idle cycle and two reads of word 63
     - lead_ns, tail1_pct, tail2_pct
   * - mc_rw
     - row 15 and column 15 cells, slice 3, replica, row 15 decoder path and the control, other columns lumped
     - from its operating point, the first edge at 2 ns, on the far cell (row 15, column 15), which starts at 0, write 1, read it, write 0, read it; then every one of the 31 cells must hold its data
     - fails, write_ns, read_split_mv, read_pre_mv
   * - model
     - command ``benches/model.py``: two reduced decks of the ``mc_rw`` circuit, the offset deck without mismatch, the model in Icarus, and the whole macro
     - block figures at the corner, March C- on the model through ``rtl/march_c.sv``, then a read of word 63 on the model and on the transistor macro (``doc/model.rst``)
     - access_error_pct, march_fails and the seven block figures
   * - array_read (``signoff/array.toml``)
     - the extracted array with schematic precharge on every column, the four slices' mux, write driver and sense amplifier (pae high) as load, the replica periphery, and wordline drivers for rows 15, 14 and the replica row
     - from a checkerboard, precharge released, then row 15 and later row 14 read with the replica row rising alongside; column 15's cells hold opposite values
     - split_far_mv, split_near_mv and split_mv, the smaller, each the data-line split 0.4 ns after the wordline's mid-rise at its driver
   * - testslice_rw (``signoff/testslice.toml``)
     - the extracted test layout, one slice under its four array columns
     - from a checkerboard, a read of the far cell (row 15, column 3), a write of its complement and a read back, with sources at the control's typical timing
     - errors and the read's data-line split at sae
   * - bist
     - command ``tests/bist/run.py``, no corners: the controller around the model in Icarus
     - March C- on the model as built, with stuck cells planted by a wrapper in the bench, and with inputs launched inside the hold window; a reset test (``doc/bist.rst``)
     - errors, unknown_outputs
   * - flow
     - command ``flow/run.py``, no corners: the controller through the stock OpenROAD flow for sg13g2_stdcell
     - synthesis, placement, clock tree, routing, then timing at the slow and fast corners with a 5 % derate at 100 MHz
     - route_violations, setup_slack_ns, hold_slack_ns

Figures
-------

``split_mv`` is the smaller of the data-line split at sae and the stage-two output at sae
divided by the static gain of a second, always-biased sense amplifier in the bench
(``split_pre_mv``). The figure therefore includes the preamplifier's lag behind a ramping data
line. ``pre_lag_ns`` is the worst time by which that input-referred output reaches 48 mV after
the data lines do.

The offset bench starts each run from the operating point with pae high, so sae fires on a
settled preamplifier at every corner. The macro's ``split_mv`` carries the preamplifier's lag
at every corner, and the split row holds it to 48 mV, so the latch never fires on a
preamplifier that has not amplified the split. The pair margins are read from
node voltages only, since the extracted slice renumbers its devices. Four copies of the pair
devices in the deck are set to the slice's gate, drain and source voltages in a second
operating point, and give the overdrive that each margin subtracts.

``ceiling_mv`` is the stage-two output with both stages fully steered by a 300 mV split,
divided by the same low-frequency gain. It is the most that ``split_pre_mv`` can reach however
long sae waits, and the project row ``split_ceiling`` holds it to 55 mV at every corner, at
both supplies and both temperatures.

The bias bench probes the tail currents of the far word's slice with copies of one mirror unit
whose gate, source and drain follow the slice's bias, foot and tail nodes through unity
buffers, so the probes draw nothing from the slice. Each is compared with the same probe on a
slice biased throughout, whose selected bitlines follow bitlines 15, so both see the same input
common mode. It prints each tail current at the replica crossing as a percentage of that final
current, and the time from pae at mid-rail to the crossing.

``noise_mv`` is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the deck runs ``.noise`` on the biased preamplifier, integrates the
stage-two output noise from 1 MHz to 100 GHz and refers it to the bitline pair by the
low-frequency gain. The configuration holds the worst split at sense enable to six times the
root sum of the worst offset sigma and that noise (goal ``split_margin_mv``).

Standby current
---------------

The standby deck ends its first stop on a read and its second on a write, so a sense enable
that stays high after a write shows up as well. Four preamplifiers left biased draw about
0.48 mA, hundreds of times the 1 uA limit. No input moves inside either window, because
each input keeps the level that it takes after the last edge until 1 ns before the next one.
The read window is the same 20 ns that the specification's leakage row has always judged.

When the clock stops, the supply current keeps falling for a few hundred nanoseconds while
leakage settles the internal nodes, so the 20 ns window 45 ns after the clock stops reads
high (``doc/bench_settings.rst``). ``standby_settled`` therefore lets each stop run 400 ns
and averages the supply over four equal 100 ns windows. Its figures are the last window's
means. The deck compares the last two windows of each stop and stops with an error when they
differ by more than 1 %, since a tail that is still falling does not give a settled figure.
It also stops when Q does not hold word 0's data at the end of the first stop, or when word
0 does not hold 1111 at the end of the second. Both standby decks stop when the transient
ends before their last window. An unsettled or broken sample therefore fails its row and is
never counted as a pass.

The settled row runs 10 mismatch samples at ff, 1.32 V, 85 C, which ``signoff sim`` seeds
1 to 10. Mismatch raises the settled current, because subthreshold leakage grows faster than
linearly with a threshold shift. These are the figures of ``signoff sim signoff/khaps.toml standby --corner
ff`` and of the same command for ``standby_settled`` with ``--samples 0`` and
``--samples 10``, at commit a940c99:

.. list-table::
   :header-rows: 1

   * - Run
     - After the read
     - After the write
     - Last two windows apart
   * - standby, no mismatch
     - 0.9635 uA
     - 0.9379 uA
     - one window each
   * - standby_settled, no mismatch
     - 0.8575 uA
     - 0.8555 uA
     - 0.37 % and 0.28 %
   * - standby_settled, 10 samples
     - 0.9046 to 0.9456 uA
     - 0.9015 to 0.9418 uA
     - 0.33 to 0.36 % and 0.25 to 0.26 %

Those runs came before pae started from the clock edge and ended one stage after done. In the
CI run of commit dc7eb93 the same rows gave 0.915 uA after the read and 0.889 uA after the
write on the standby deck, and 0.876 to 0.903 uA over the 10 settled samples.

``mc_rw`` stops with an error when a write time, a sense-enable time or a split cannot be
measured, because a failed ``meas`` keeps its old value.

Names of probed nets
--------------------

The extracted slice is flat, so a net inside its sense amplifier is ``xsa_o2a`` where the
schematic has ``xsa.o2a``. Each whole-macro deck reads the slice's nets after the transient
into fixed vector names (``dl0``, ``dlb0``, ``pre_a0``, ``pre_b0`` and so on) and writes those
to its raw file, so ``benches/measure_macro.py`` reads the same names from the schematic decks
of ``make tt`` and ``make corners`` and from the extracted decks of ``signoff``. The labels in
``layout/colslice.py`` carry the flattened names, so the nets stay reachable on an extracted
netlist.

Step settings
-------------

Each deck's integration method and step ceiling were chosen against a 10 ps Gear reference of
that deck, as recorded in ``doc/bench_settings.rst``. Those comparisons were made with the
schematic slice. They were not repeated with the extracted slice, whose netlist adds
capacitors but no faster nodes.
