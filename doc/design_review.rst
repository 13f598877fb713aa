Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
review of the plan added cases C1 to C5. A review of the layout and simulation-cost plan added
L1 to L6, and a review of the schematic macro added D1 to D4. A review of the second sense timing
added S1 to S8, two findings from runs on the extracted slice added F1 and F2, and a review of the
array layout plan added A1 to A5 (all in the second table). A review of the retention mode added R1 to R6
in the third table, whose IDs are its own. Each finding below gives the failing case, its
severity, the fix, and the run that covers it. Where the covering run does not exist yet,
the row says so and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A replica wordline from the control starts early, so at ss the far cell is sensed with almost no split.
     - serious
     - A seventeenth driver in ``rowdec.sp`` passes the same predecode and driver gates as a row, drives a full-width replica row in ``array.sp``, and the replica column's four pulling cells hang on its far end, reached in the drawn array by a Metal2 strap.
     - ``macro`` split_mv and access_ns on the far word (row 15, column 3), every corner in ``signoff run``
   * - R2
     - Precharge returns while the far wordline is still high, and a write of 0 at sf, -40 C is undone by the equaliser.
     - serious
     - ``control.sp`` holds ``pch_b`` high until both the cycle flip-flop and the replica wordline (its port ``rwl_far``) have fallen.
     - ``macro`` errors after the far-word write and read at every corner; ``mc_rw`` writes at ss
   * - R3
     - A write fires the latch through sae, so Q changes in a write cycle.
     - moderate
     - sae is the replica detect gated by the registered read command; writes end on the same detect through wl_en.
     - ``macro`` counts any Q change in a judged write or idle cycle as an error, and the planted fault ``tests/faults/sae_without_read_gate.patch`` must fail function_tt
   * - R4
     - The self-test controller launches inputs on the sampling edge and breaks the 0.5 ns hold.
     - serious
     - ``rtl/march_c.sv`` launches CE, WE, A and D from falling-edge registers. The flow's constraints hold the macro's 1.0 ns setup and 0.5 ns hold at its outputs, and ``model/khaps.sv`` counts a setup or hold violation and captures that input as unknown.
     - row ``bist_hold`` (flow hold_slack_ns, slow and fast corners with a 5 % derate), and the ``bist`` bench's case that launches the inputs 0.2 ns after the rising edge, where the model must count violations and the March must not pass
   * - R5
     - The split is measured on the bitline, but the preamplifier sees the data line through the mux PMOS.
     - serious
     - split_mv is taken on dl and dlb at sae; the replica carries a copy of the mux, write driver and sense amplifier as its data-line load; mux PMOS 1.5 um.
     - ``macro`` split_dl_mv at every corner, both temperatures at 1.08 V
   * - R6
     - A resistor-referenced bias grows 2.3 times over the corners and puts the first-stage pair in triode at ff.
     - serious
     - First-stage load drop near 0.15 V at ss, inside 0.15 to 0.35 V at every corner.
     - ``offset`` prints drop1_mv, gain1 and both pair margins at every corner
   * - R7
     - The plan's CPU budgets were too low for signoff's shared runs.
     - serious
     - Budgets per bench; ``mc_rw`` trimmed to the row 15 decoder path with one reset cycle.
     - CPU time of each bench in the CI run, recorded in ``doc/cpu_time.rst`` (see D1)
   * - R8
     - The preamplifier bias needs about 0.8 ns to settle.
     - moderate
     - pae rises with the precharge release, straight from the cycle flip-flop.
     - ``macro`` access_ns and energy_pj
   * - R9
     - A minimum latch adds too much offset after a low first-stage gain.
     - moderate
     - Latch pairs of at least 0.25 um2, loads at least 1 um wide.
     - ``offset`` vos_mv sigma and offset_stretch
   * - R10
     - CLK to wl_en was budgeted below the clock buffer and register alone.
     - moderate
     - 0.85 ns budget.
     - ``macro`` access_ns at ss
   * - R11
     - ``mc_rw`` writes and reads only the far cell, so a weak cell elsewhere in the critical row or column escapes.
     - moderate
     - ``mc_rw`` checks that all 31 cells hold. ``make mc`` writes and reads back both values in all 19 words of row 15 and column 15 with all four slices, 100 samples at each temperature.
     - ``mc_rw`` in CI; ``make mc`` (``benches/gen_mc.py``), whose run is not complete yet and stays listed as ``mc_all_cells`` in ``signoff/pending`` (``runs/mc.md``)
   * - R12
     - Latches start anywhere, so the first read may give no Q edge.
     - moderate
     - Every bench ramps the supply from the array's initial condition, then runs idle cycles and one unmeasured read.
     - ``macro`` and the measurement tests (a read that must toggle and does not fails the run)
   * - C1
     - An address-wiring slip (ra5 wired to A4, or A1 to A0) loses half the words, and no row sees it, since the macro bench uses two addresses and checkerboards alias.
     - serious
     - The ``address`` bench writes each row's number into column 0 of all 16 rows and distinct words into the four columns of row 5, then reads all 19 back.
     - project row ``address_tt`` in ``signoff/khaps.toml``, now with walking ones and zeros over the row and column address bits (13 words)
   * - C2
     - The preamplifier lags the data-line ramp, so at sae the latch sees less than the data-line split.
     - moderate
     - split_mv is the smaller of the data-line split and the stage-two output at sae divided by the static gain of a biased copy of the amplifier in the bench. That figure first missed 48 mV at -40 C, so ``done`` is now held back after the replica detect (six stages since the slice was drawn), and the access budget in the README has an entry for the wait.
     - ``macro`` split_mv, split_dl_mv, split_pre_mv and pre_lag_ns at every corner
   * - C3
     - ``mc_rw`` reads and writes one of the 31 critical cells, so a failure rate of 0.1 % per cell escapes nine times in ten.
     - moderate
     - ``make mc`` writes and reads both values in all 31 cells with all four slices present, and prints the failures, the least write and read margins in sigmas and the offset sigma. ``mc_rw`` prints the far cell's write time and read splits beside its count.
     - ``make mc``, whose run is not complete yet and stays listed as ``mc_all_cells`` in ``signoff/pending`` (``runs/mc.md``)
   * - C4
     - No bench uses the extracted slice that the access, offset, mismatch and energy rows require, so routing asymmetry never shows.
     - serious
     - A configuration of kind analog for the drawn column slice, whose extracted netlist the benches include.
     - ``signoff/colslice.toml`` (DRC, LVS, extraction and the offset row on the extracted slice); the slice's ``layout`` key in ``signoff/khaps.toml`` puts the extracted netlist into every bench
   * - C5
     - Inputs that change at the falling edge give about 5 ns of setup and hold, so the published 1.0 ns and 0.5 ns are never tested.
     - serious
     - Every bench input holds its value only from 1.0 ns before to 0.5 ns after the rising edge, and its complement otherwise (``benches/gen_macro.py``).
     - ``macro``, ``address``, ``standby`` and ``mc_rw`` at every corner they run
   * - L1
     - Extraction flattens the slice and renumbers its devices, so the offset bench's device-parameter probes and the macro bench's raw-file names would fail on the extracted netlist.
     - serious
     - Every probed net is labelled in the top cell under its flattened name (``xsa_o1a``). The offset bench reads node voltages only and takes each pair's overdrive from a copy of the pair device set to the slice's voltages. The macro decks write the slice's nets under fixed vector names (``pre_a0``).
     - ``offset`` and ``macro`` on the extracted slice at every corner in ``signoff run``
   * - L2
     - Moving the reference resistor to rhigh breaks the load-to-reference ratio over the corners and puts the stage-two pair near triode at ff.
     - serious
     - The reference and the loads stay rppd, drawn as straight strips in series, and the slice is 102 um tall.
     - ``offset`` drop1_mv and pair margins at every corner, and ``make crossings`` (``runs/crossings.md``)
   * - L3
     - CI over its CPU budget, and step settings chosen against the macro's reference only.
     - serious
     - Structural cuts (one reset cycle, a 13-word address sequence, lumped loads in ``mc_rw``), then each deck's settings against a 10 ps Gear run of the same deck (``doc/bench_settings.rst``).
     - CPU per bench and the whole run's CPU and wall time in ``doc/cpu_time.rst``
   * - L4
     - Extracted wiring slows the preamplifier, untracked by the replica, and the split at sense enable falls.
     - moderate
     - With the drawn slice the split fell to 47.2 mV at tt, -40 C, 1.08 V. Two more hold-off stages at L = 0.75 um (``spice/control.sp``) restored it (``doc/design_notes.rst``).
     - ``macro`` split_mv and pre_lag_ns on the extracted slice at every corner
   * - L5
     - An ABBA order unbalances the drain areas of a pair and shifts its mean offset, which the sigma row does not judge.
     - moderate
     - AABBBBAA for the stage-one and latch pairs, crossed diffusions for stage two, mirrored routing. Extracted wiring on dl and dlb, o1a and o1b, o2a and o2b, set_b and reset_b differs by under 2 %.
     - project row ``offset_systematic`` (offset without mismatch on the extracted slice, every corner)
   * - L6
     - The control-line estimates in ``khaps.sp`` would count the slices' own Metal3 lines twice.
     - moderate
     - ``khaps.sp`` keeps 2 fF a line for the 10 um outside the slices. ``mc_rw`` adds the extracted wiring of the three slices that it leaves out.
     - ``macro`` access_ns and energy_pj on the extracted slice
   * - D1
     - CI took 210 CPU-minutes, over the 150 that the drawn slice leaves room for, and started its longest run last.
     - serious
     - Cuts of L3, benches listed longest run first in ``signoff/khaps.toml``.
     - ``doc/cpu_time.rst``, from the CI run
   * - D2
     - A write time or split that ``mc_rw`` cannot measure left a preset value instead of stopping the run.
     - moderate
     - Every measure is checked against its window and a failed one ends the run with an error. Pass and fail checks run on a 50 ps grid, so a sparse step cannot skip them.
     - copies of the deck with a misnamed node, run by hand, stop with an error (``doc/bench_settings.rst``)
   * - D3
     - The README spoke of the plan's budgets and carried measurement detail.
     - minor
     - The README is a user guide with the results. Benches and CPU time are in ``doc/benches.rst`` and ``doc/cpu_time.rst``.
     - none needed
   * - D4
     - Nothing estimated the sense amplifier's noise.
     - moderate
     - ``benches/noise.sp`` estimates the input-referred noise of the biased preamplifier from ``.noise``, and the goal ``split_margin_mv`` holds the worst split to six times the root sum of the worst offset sigma and that noise.
     - project row ``noise`` and goal ``split_margin_mv`` in ``signoff/khaps.toml``

Second sense timing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - pae reaches the replica crossing only about 0.7 ns after it rises at ss, while the bias and stage one take 1.2 to 1.9 ns to settle, so the latch fires on a preamplifier still rising.
     - serious
     - pae rises straight from the clock edge through an AOI of the buffered clock and the cycle flip-flop's master (``spice/control.sp``), 0.3 ns sooner at ss. The mirror units are a fifth of their former gate area and the reference is 72 um of rppd (``spice/senseamp.sp``, redrawn in ``layout/colslice.py``). No tail node is preset. Stage one's RC is left to the sense wait (S2).
     - ``benches/bias.sp`` (``signoff sim benches/datasheet.toml bias --corner ss`` and ``ff``), which prints both tail currents at the replica crossing against a slice biased throughout. The 5 % target is met at ss and missed at ff (``doc/design_notes.rst``, "Bias behind the replica at ff")
   * - S2
     - A wait that follows the preamplifier's RC over process but not temperature, set right at 85 C, gives about 32 mV at ss, -40 C.
     - serious
     - Sense enable waits for two stage-one loads of rppd charging a PMOS gate capacitor, sized at -40 C for at least 55 mV at ss and sf and for the split limit at ff, 1.32 V, -40 C with high-resistance rppd. The hot corners keep the excess.
     - ``macro`` split_mv at every corner and both temperatures at 1.08 V in ``signoff run``, and ``make crossings`` (``runs/crossings.md``)
   * - S3
     - Presetting the tail nodes with the pairs' gates at VDD draws each stage's working current in standby.
     - serious
     - Only the mirror's own devices change. The clamp still holds the mirror gate at VSS while pae is low, and the foot switch stays stacked under the tails.
     - rows ``leakage`` and ``leakage_after_write``, and the project row ``leakage_settled`` with 10 mismatch samples, all at ff
   * - S4
     - Four preamplifiers on for at least 1.3 ns and a biased replica copy make a read about 2.9 to 3.6 pJ.
     - serious
     - pae ends one stage after done, and the replica's copy of the sense amplifier has pae tied low.
     - ``macro`` energy_pj at tt, 1.2 V, 27 C
   * - S5
     - The access budget left out the detect inverter, the sae gate and driver, and Q falling.
     - moderate
     - The README's access budget is measured stage by stage at ss, 1.08 V, both temperatures.
     - ``macro`` access_ns at ss in ``signoff run``, and the README's access budget table
   * - S6
     - A copied preamplifier stage swings about two load drops below VDD and never crosses a logic threshold.
     - moderate
     - The wait uses an rppd and MOS-gate RC whose node swings rail to rail into an inverter, not a copied stage.
     - none needed
   * - S7
     - A pae ended by sae, which only reads fire, leaves four preamplifiers biased after a write and a stopped clock.
     - moderate
     - pae is cleared by done in every cycle. The standby deck ends one stop on a write.
     - row ``leakage_after_write`` and the after-write half of ``leakage_settled``
   * - S8
     - Half the load at twice the current raises the offset of stage two and the latch and doubles the bias energy.
     - moderate
     - The trade is not used. The loads and both input pairs are unchanged, and the reference is resized only to keep the stage-one drop at 0.15 V at ss with the new mirror.
     - ``offset`` and ``offset_stretch`` at every corner
   * - F1
     - The standby bench averaged 40 to 60 ns after the clock stops, while the current still falls, and a real die with mismatch leaks more than the mismatch-free circuit.
     - moderate
     - The locked row keeps its window. ``standby_settled`` runs each stop 400 ns in four 100 ns windows, requires the last two within 1 %, and judges 10 mismatch samples after a read and after a write.
     - project row ``leakage_settled`` at ff
   * - F2
     - The split figure's preamplifier part was taken for capped at 51.3 mV at ff, 1.32 V, -40 C with high-resistance rppd, inside the operating range and run by no bench.
     - moderate
     - On the extracted slice the fully steered stage two over the gain is 66 mV or more at every corner and supply. The 51.3 mV was the bias not yet up. The crossings gain that corner and the other MOS corners with the opposite rppd corner at -40 C and 1.32 V.
     - project row ``split_ceiling`` (``noise.ceiling_mv`` at both supplies and temperatures, every corner), and ``make crossings``
   * - A1
     - An extracted, flat array cannot be lumped, so ``mc_rw`` would cost about 60 s a run against 20 s, about 200 CPU-minutes for its 200 runs, on a CI budget of 180.
     - serious
     - ``mc_rw`` and ``make mc`` keep schematic cells for row 15 and column 15 and lump the rest, with the wire capacitance of each bitline, its coupling to its partner, the wordlines and the replica row and column taken from the drawn array's extraction. ``macro``, ``address``, ``standby``, ``standby_settled`` and the model's far-word read simulate the extracted array. The macro group's CPU time is measured before and after (``doc/cpu_time.rst``).
     - CPU per bench in CI against 180 CPU-minutes, and ``model_agreement``, which holds the reduced deck's timing to the whole macro with the extracted array
   * - A2
     - A mirrored cell swaps bl and blb in every other column and puts shared contacts on the row boundary, while the slice draws bl and blb in the same order in every column and its NWell starts at its top edge.
     - moderate
     - The cell draws its shared edge shapes whole, so no contact is left half drawn. The edge row carries substrate ties, keeps its N+ clear of the slice's NWell and crosses the odd columns' bitlines on Metal3, so that bl leaves at 2.6i + 0.97 um and blb at 2.6i + 1.63 um in every column.
     - DRC and LVS of the test layout of one slice under its four columns in ``signoff/testslice.toml``, and its write and read of the far cell
   * - A3
     - A test layout that holds both the slice and the array, listed in ``khaps.toml`` or ``colslice.toml``, is their parent and hides their layouts, so every extracted figure would fall back to the schematic without a failure.
     - moderate
     - The test layout has a configuration of its own, never included elsewhere, with the slice's three corners in its own limits file.
     - the notes of each ``signoff run`` of ``signoff/khaps.toml``, which name the cells simulated from their SPICE netlists, and the run folders' ``cells.spice``, which hold the extracted array and slice
   * - A4
     - A replica row drawn from the bitcell with its contacts kept is a seventeenth cell on every bitline pair and fights a read whenever it holds the opposite value.
     - moderate
     - The replica row is its own cell with the access gates only, their sources and drains on VSS.
     - LVS of the array against ``spice/array.sp`` in ``signoff/array.toml``
   * - A5
     - The replica column beside column 15 couples its fast fall into bitline 15, about 12 mV of the far cell's split for each fF, and about 5 fF for minimum-space Metal2 over the column.
     - moderate
     - A VSS shield line on Metal2 runs between column 15 and the replica column, which leaves 0.036 fF between bl15 and rbl in the extraction.
     - ``macro`` split_mv on the far word with the extracted array, and the array's row ``far_split`` with the replica row rising alongside

Review of the retention mode
----------------------------

Every row and planted fault named in the last column was judged in the CI run of commit 95b7392,
which met each of them. R5's CPU budget was not met in that run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every input but CLK reaches a diffusion in the gated periphery, so an input held at 1.32 V forward-biases into the collapsed vddp at ff, 85 C and powers the periphery from the pin, and a running CLK switches the clock tree. A bench that averages only the VDD source sees none of it.
     - serious
     - ``spice/isolation.sp`` puts an always-on gate (``spice/isogate.sp``) on CE, WE, A and D that holds its output low while ret_hold is high, and the clock's first stage is an always-on NOR with ret_hold. The retention benches add up the currents of VDD and every input source, with every input high and, in ``retention_clk``, with CLK running.
     - rows ``retention_leak`` and ``retention_clk``, and the planted fault ``tests/faults/data_input_without_isolation.patch``, which leaves D0 without its gate and must fail ``retention_clk``
   * - R2
     - A Q clamp released with RET lets the unreset hold latch power up on its own, so Q rises before the first read. A clamp strong enough to hold Q against the Q driver would leak about 44 nA in normal standby.
     - serious
     - ``xm_ret`` in ``spice/senseamp.sp`` resets the hold latch from ret_hold (a new port of the slice, redrawn and checked again), so the Q driver holds Q low, and a minimum always-on NMOS on each Q holds it while vddp is down. The wake's first version still showed Q high before the read: the replica data line sits low while the bitlines come back, done rose and fired sae, and the latch's write overpowered the reset. ret_hold now also blocks the read command in ``spice/control.sp``.
     - rows ``wake_read`` (Q low before the first read, then the read) and ``retention_hold``, at the access row's corners
   * - R3
     - An sg13_hv_pmos header is not allowed, and one thin-oxide device of 25 ohm leaks 0.35 uA at L = 0.13 um at ff, 85 C.
     - serious
     - The header is built from sg13_lv_pmos at L = 0.25 um, sized on the measured access growth. Its on gate draws gate current in normal mode (about 0.41 nA per um2 at ff, 85 C), and a stack of two needs four times the gate area for the same resistance while it cuts the off current only about twice at L = 0.25 um, so the main header is one device and the small one a stack (``doc/retention.rst``, "Header").
     - rows ``retention_leak``, ``leakage`` and ``leakage_settled``, and ``macro`` access_ns at ss, 1.08 V, both temperatures
   * - R4
     - A diode clamp only sinks, so vssa takes about 0.6 ms to settle at ss, -40 C, beyond a transient's reach.
     - serious
     - The retention state is the whole macro's operating point with RET high and each cell's high node held by ``.ic`` (``.nodeset`` let the operating point fall into a state with every cell collapsed). The deck then runs 10 ns and stops if a cell lost its value or vssa moved by more than 1 mV. It converges at ff, where the current and the floor are judged, and not at ss, -40 C, so the ceiling is judged at every corner on the DC state of the array and its switches alone, which gave the same vssa within 0.1 mV as the whole macro's operating point with vddp held at ss and sf, -40 C. The wake bench starts 1 ns before RET falls with vssa at the row's 450 mV ceiling and vddp not yet collapsed, so a wake after a longer retention, from a lower vddp, takes longer than its t_wake. The hold margin is taken at the same ceiling.
     - rows ``vssa_floor``, ``vssa_retention``, ``retention_margin``, ``retention_margin_hot``, ``retention_hold``
   * - R5
     - The mode's rows as first planned would add at least 57 CPU-minutes to a CI run that already used 165 of its 180.
     - serious
     - The DC benches cost seconds at most corners, the wake runs once at each of the access row's points, the mode's fault reruns one run, and the cut that pays for them is named and measured before they were added (``doc/cpu_time.rst``).
     - the CI run's CPU time per bench in ``doc/cpu_time.rst``: the run of 95b7392 took 285.9 CPU-minutes, over the 180, and the item stays open as ``ci_cpu_budget``
   * - R6
     - A 25 mV droop on vddp slows each stage at ss, 1.08 V by 3 to 4 %, about 0.1 ns on the whole access path.
     - minor
     - The header is sized on the measured access growth at ss, 1.08 V, 85 C against its retention leakage (``doc/retention.rst``, "Header").
     - ``macro`` access_ns at ss, 1.08 V, -40 and 85 C

