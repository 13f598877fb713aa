# Khaps

Khaps is the array and read/write periphery of a 64-word by 4-bit synchronous SRAM macro on IHP SG13G2, the retention RAM of a microcontroller. It runs from 1.08 to 1.32 V with a 100 MHz clock over -40 to 85 C. Every block is a hand-written transistor netlist on the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices and its rppd resistors, simulated in ngspice. The column slice is drawn in KLayout from the kit's PCells, and every bench simulates it from its extracted netlist.

A read is sensed by a pre-amplified latch: two resistor-loaded common-source stages with NMOS input pairs, biased only while `pae` is high, ahead of a cross-coupled latch fired by `sae`. A replica bitline at the far end of a replica wordline starts the sense, so the data-line split tracks the far cell at every corner, and `sae` then waits for an rppd and MOS-gate copy of the preamplifier's stage time constant, so the preamplifier's output tracks its loads over process and the rppd corners. `pae` rises straight from the clock edge and falls one stage after the sense in reads and writes alike.

```
 CLK CE WE A[5:0] D[3:0]
  |   |  |   |      |
  v   v  v   v      v
 +---------------------+  pch_b wl_en pae sae wp   +---------------------------+
 | control.sp          |--------------------------->| colslice.sp x4            |
 | registers, cycle    |<-- rdl (replica.sp) -------| precharge x4, 4:1 mux,    |--> Q[3:0]
 | flip-flop, timing   |<-- rwl_far ---+            | write driver, sense amp   |
 +---------------------+               |            +---------------------------+
    | ra[5:2], wl_en                   |                 ^ bl/blb[15:0]
    v                                  |                 |
 +------------------+  wl[15:0]  +-----+-------------------+
 | rowdec.sp        |----------->| array.sp 16 x 16 6T,    |
 | predecode,       |  rwl       | replica row to rwl_far  |
 | 17 drivers       |----------->|                         |
 +------------------+            +-------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. The rising edge samples every input. |
| CE | input | Chip enable, active high. With CE low the cycle is idle and Q holds. |
| WE | input | Write enable, active high. Low with CE high is a read. |
| A5 to A0 | input | Address. A5 to A2 select the row, A1 and A0 the column in each slice. |
| D3 to D0 | input | Write data. |
| Q3 to Q0 | output | Read data, held until the next read. Q does not change in write or idle cycles. |
| VDD, VSS | supply | One supply, 1.08 to 1.32 V. |

Inputs have a setup time of 1.0 ns and a hold time of 0.5 ns. Each Q drives 20 fF.

## Results

The column slice is drawn (`layout/colslice.py`, 10.40 by 102.06 um, 1061.4 um2) and every bench simulates it from its extracted netlist (capacitance only). The rest of the macro is schematic, with the wire estimates of `spice/array.sp` and `spice/khaps.sp`. The figures below come from the CI run of commit dc7eb93 (`.ci/run` on a clean clone with an empty HOME), in which `signoff run` gave SIGNOFF PASS on both `signoff/colslice.toml` and `signoff/khaps.toml`. Every row of the specification was judged. Two items of the project stay open in `signoff/pending`, the full run of `make mc` and its cost (see Open items). `doc/datasheet.md` holds the same figures with their margins and plots.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| function_tt, wrong bits, whole macro | 0 | 0 bits | tt, 1.2 V, 27 C | extracted slice |
| function, wrong bits, whole macro | 0 | 0 bits at every corner | tt, ss, ff, sf, fs | extracted slice |
| access, clock to Q | at most 5 ns (stretch 4 ns) | worst 3.31 ns, least 2.17 ns; the stretch is met at every corner | worst at ss, 1.08 V, 85 C | extracted slice |
| split at sae, the smaller of dl and dlb and the preamplifier's output over its gain | at least 48 mV | least 60.5 mV, greatest 95.7 mV | least at ss, 1.08 V, -40 C | extracted slice |
| energy per read | at most 5 pJ | 2.97 pJ | tt, 1.2 V | extracted slice |
| standby current after a read | at most 1 uA | 0.915 uA | ff, 1.32 V, 85 C | extracted slice |
| offset sigma, 100 samples | at most 8 mV (stretch 5 mV) | worst 4.95 mV at ff, then 4.74 fs, 4.43 tt, 4.34 sf, 4.32 ss; the stretch is met | every process corner | extracted slice |
| offset sigma of the slice alone (`signoff/colslice.toml`), 100 samples | at most 8 mV (stretch 5 mV) | 4.43 mV | tt | extracted slice |
| mismatch_fails, 100 samples each | 0 | 0 of 200 | ss, 1.08 V, -40 and 85 C | extracted slice |
| address_tt, the project's row for wrong bits after walking the row and column address bits | 0 | 0 bits | tt | extracted slice |
| leakage_after_write, the project's row for standby after a write, the locked row's window | at most 1 uA | 0.889 uA | ff, 1.32 V, 85 C | extracted slice |
| leakage_settled, the project's row for settled standby with mismatch, after a read and after a write, last two 100 ns windows within 1 % | at most 1 uA in every sample | 0.876 to 0.903 uA over 10 samples | ff, 1.32 V, 85 C | extracted slice |
| offset_systematic, the project's row for the offset without mismatch | -2 to 2 mV | -0.69 mV at tt, ss and sf, -1.16 mV at ff and fs | every corner | extracted slice |
| noise, the project's row for the input-referred noise, an estimate from `.noise` | at most 2 mV rms | 0.33 to 0.44 mV rms, worst at ff | every corner | extracted slice |
| split_ceiling, the project's row for the fully steered stage-two output over the gain | at least 55 mV | least 70.5 mV | every corner at 1.08 and 1.32 V, -40 and 85 C, least at ss, 1.08 V, -40 C | extracted slice |
| split_margin_mv, the project's goal: least split less six times the root sum of the worst offset sigma and noise | at least 0 | 30.7 mV | worst of each | extracted slice |
| model_agreement, model access time against the transistor macro on the far word | at most 10 % | 0.01 % tt, 0.31 % ss, 0.50 % ff, 0.23 % sf, 0.11 % fs | every corner | model against extracted slice |
| march_on_model, March C- through `rtl/march_c.sv` on the model with the corner's block figures | 0 failures | 0 at every corner | every corner | model |
| bist_bench, the controller's self-checking bench around the model | 0 errors | 0 | no corner | model |
| bist_reset, controller outputs unknown after reset in Icarus | 0 | 0 | no corner | logic |
| bist_route, routing and antenna violations in the stock OpenROAD flow | 0 | 0 | sg13g2_stdcell | routed controller |
| bist_setup and bist_hold, worst slack at 100 MHz with a 5 % derate | at least 0 ns | setup 2.449 ns (slow), hold 0.151 ns (fast) | slow and fast Liberty | routed controller |

At typical (tt, 1.2 V, 27 C) the same run's `macro` bench printed access_ns 2.17 (Q rising 2.11, falling 2.17), split_mv 78.1 (78.1 at the preamplifier, 575.3 on dl and dlb), pre_lag_ns 0.50 and energy_pj 2.97. Across the 200 `mc_rw` samples at ss the far cell's write crossed half VDD 1.59 to 1.73 ns after the clock edge, the split on dl and dlb at sae was 345 to 546 mV, and the preamplifier's output at sae was 225 to 429 mV, all the right way.

### Sense timing

The figures that the present sense timing aims at, each from the CI run of dc7eb93 unless the row names another run:

| Figure | Target | Result |
|---|---|---|
| access at ss, 1.08 V, -40 and 85 C | at most 3.3 ns | 3.25 ns at -40 C, 3.31 ns at 85 C; missed by 0.01 ns after the attempts in Open items |
| split at ss and sf, 1.08 V, -40 C | at least 55 mV | 60.5 mV at ss, 63.5 mV at sf |
| split at every corner | at least 48 mV | least 60.5 mV |
| split at the crossings of `make crossings` | at least 48 mV | least 50.3 mV, at ff with high-resistance rppd, 1.32 V, -40 C (`runs/crossings.md`, commit dc7eb93) |
| ceiling, the steered stage-two output over the gain | at least 55 mV | least 70.5 mV at the corners, 67.2 mV at the crossings |
| energy per read at tt, 1.2 V | at most 3.0 pJ | 2.97 pJ |
| standby at ff, 1.32 V, 85 C on the locked row's bench | at most 0.964 uA after a read and after a write | 0.915 uA after a read, 0.889 uA after a write |
| settled standby with mismatch at ff, 1.32 V, 85 C | at most 1 uA in every sample | 0.876 to 0.903 uA |
| offset sigma at every corner | at most 5 mV | worst 4.95 mV at ff |
| split_margin goal, mc_rw failures, wrong bits at every corner and crossing | at least 0, 0 of 200, 0 | 30.7 mV, 0, 0 |
| tail currents at the replica crossing (bias bench, commit 1a465e8) | within 5 % of final at ss, -40 C and ff | ss 96.6 % and 98.2 %; ff 89.6 % (stage one) and 96.1 %, missed (Open items) |
| write pulse after the replica detect, ss and sf, 1.08 V, -40 C | at least 1.5 times the slowest write | wp falls 1.79 ns after the replica data line crosses mid-rail at ss and 1.48 ns at sf, in the macro bench's write cycles, against 0.81 ns, 1.5 times the slowest write of any cell at -40 C in `runs/mc.md` (0.54 ns from the rise of wp, whose timing is unchanged) |

The drawn slice is clean in the kit's DRC and matches its schematic in LVS. The project's own rule script (`layout/rules.py`) gave a worst LU.b distance of 9.57 um against 20 um and no wide-metal spacing violation, the closest being a 0.220 um space beside a wide Metal1 rail, exactly the rule. Its planted fault, `tests/faults/layout_missing_via.patch`, leaves out the via that joins the o1a load to its riser, and LVS fails on it.

![The drawn column slice, whole and in three close-ups](doc/colslice.png)

`doc/colslice.png` is written by `layout/colslice.py`. From the array edge at the top: precharge and equalise, the 4:1 mux, the write driver, the stage-one loads and input pair, the bias, the reference strips at both edges, the stage-two pair, the latch, the stage-two loads, and the hold latch and Q driver at the bottom.

The input-referred noise of the biased preamplifier is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so `benches/noise.sp` runs `.noise` on the biased stage, integrates its output noise from 1 MHz to 100 GHz and refers it to the bitlines by the low-frequency gain. The whole macro at typical with the schematic slice, `make tt`, is recorded in `runs/tt.md` for commit 57367fd, whose tree held uncommitted documentation edits only: 0 errors in all four backgrounds over all 64 words, access at most 2.09 ns. `make corners` wrote and read all four backgrounds over all 64 words at every corner with 0 errors in all 20 decks (`runs/corners.md`). Those decks simulate the schematic slice, at ss with the 8 um stage-one pair of commit e4a3ab3 and elsewhere with the 12 um pair of commit c54b9f9 (six fingers), all with the earlier sense timing, so their access times (worst 3.13 ns at ss) are not the extracted figures above, and `make corners` has not been run on the present timing. `runs/crossings.md` holds each bench on the extracted slice at the crossings of the specification's ranges, on commit dc7eb93, with no failure.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

```
make tt      # the whole macro at typical: four backgrounds over all 64 words, recorded in runs/tt.md
make test    # regenerated netlists, the drawn slice and its rule check, the unit tests, then signoff run on every configuration
```

`make test` is what `.ci/run` calls. It regenerates the typed-out netlists and decks and fails if they differ from the committed ones, draws the slice into `build/layout/colslice.gds`, runs the project's rule script on it and pytest, then `signoff run` on `signoff/colslice.toml` and `signoff/khaps.toml`. The other targets:

| Target | What it does | Record |
|---|---|---|
| `make tt` | four decks in parallel, one for each background (all 0, all 1, checkerboard, inverse checkerboard), schematic slice | `runs/tt.md` |
| `make corners` | the same four decks at every corner of `signoff/khaps.toml`, one deck a core (`JOBS=N`), from a copy of the netlists; a deck with a result is not run again | `runs/corners.md` |
| `make crossings` | each bench once, without mismatch, at the crossings in `benches/crossings.toml` | `runs/crossings.md` |
| `make layout` | draws the slice and `doc/colslice.png`, runs the kit's DRC and LVS through `signoff`, then `layout/rules.py` | printed |
| `make pex` | `make layout`, then `signoff extract` of the slice into `build/extracted/colslice.spice` | printed |
| `make model` | the model bench at typical: block figures, March C- on the model, and the far-word read on the model and on the transistor macro (`doc/model.rst`) | printed |
| `make bist` | the controller's bench around the model, its reset test, then the stock OpenROAD flow (`doc/bist.rst`) | printed |
| `make mc SEED=1` | fixed-seed mismatch on row 15 and column 15 with all four slices, at ss, 1.08 V, -40 and 85 C, 100 samples each, `JOBS=N` at once; each finished sample adds a line to `runs/mc_samples.tsv`, and a pair whose two samples that record holds for the current netlists is not run again | `runs/mc.md` |
| `make record RUN=DIR` | copies the figures, verdicts and offset samples of the last `signoff run` in the checkout `DIR` into `runs/signoff/` | `runs/signoff/` |
| `make datasheet` | `doc/datasheet.md` and its plots from the records in `runs/`, with the tail currents at the replica crossing simulated at ss and ff | `doc/datasheet.md` |

While you work on one bench, run it alone at one corner with `signoff sim signoff/khaps.toml macro --corner tt -j 2`. The benches, their sequences and figures are described in `doc/benches.rst`, their step settings in `doc/bench_settings.rst`, and their CPU time in CI in `doc/cpu_time.rst`.

## Files

| Block | File | Ports | Content |
|---|---|---|---|
| bitcell | spice/bitcell.sp | bl blb wl vdd vssa vss | 6T cell, cell ratio 2, pull-up ratio 0.5 by W/L, pull-downs on the source line vssa, junctions of the drawn cell. |
| refcell | spice/refcell.sp | bl blb wl vdd vssa vss | Replica bitcell, the bitcell with qb strapped to VDD, so that an open access device pulls bl. |
| array | spice/array.sp | bl0..15 blb0..15 wl0..15 rwl rbl rblb vdd vssa vss | 256 cells, the replica row (access gates only, on rwl) and the 16-cell replica column (the four next to the replica row on rwl). Typed out by spice/gen_array.py, drawn by layout/array.py. |
| replica | spice/replica.sp | rbl rblb pch_b rdl vdd vss | The replica column's periphery: its precharge, and a copy of the mux, write driver and sense amplifier as the data-line load, the copy unbiased with a gate load in place of its pair's. |
| predecode | spice/predecode.sp | a0 a1 en p0..p3 vdd vss | Static 2-to-4 predecoder, NAND3 with en next to the output. |
| wldriver | spice/wldriver.sp | pa pb wl vdd vss | NAND2 and wordline inverter. |
| rowdec | spice/rowdec.sp | ra2..5 wl_en wl0..15 rwl vdd vss | Predecoders, 16 drivers, and the seventeenth replica driver. |
| precharge | spice/precharge.sp | bl blb pch_b vdd | Two PMOS to VDD and an equaliser. |
| colmux | spice/colmux.sp | bl0..3 blb0..3 cs0..3 cs0_b..cs3_b dl dlb vdd vss | 4:1 transmission gates. |
| writedrv | spice/writedrv.sp | dl dlb d wp vdd vss | NMOS pull-down stacks gated by the data and wp. |
| senseamp | spice/senseamp.sp | dl dlb pae sae q vdd vss | Resistor-referenced mirror, two-stage preamplifier, latch, hold latch and Q driver. |
| colslice | spice/colslice.sp | bl0..3 blb0..3 pch_b cs0..3 cs0_b..cs3_b wp d pae sae q vdd vss | Four precharge units, mux, write driver and sense amplifier. Drawn by layout/colslice.py. |
| dff | spice/dff.sp | d clk q vdd vss | Static transmission-gate master-slave flip-flop. |
| control | spice/control.sp | clk ce we a0..5 d0..3 ra2..5 d_reg0..3 cs0..3 cs0_b..cs3_b rdl rwl_far pch_b wl_en pae sae wp vdd vss | Clock buffer, input registers, self-resetting cycle flip-flop, precharge release, wordline enable, preamplifier enable from the clock edge, replica detect, the RC sense wait, sense enable and write pulse, column select. |
| khaps | spice/khaps.sp | the macro ports | Top level with the control wire estimates outside the slices. It ties the array's vssa to VSS. |

| Part | File | Content |
|---|---|---|
| model | model/khaps.sv | Real-number SystemVerilog model of the macro, with the macro's ports, a setup and hold check, and seven block figures as parameters (`doc/model.rst`). |
| model bench | benches/model.py | Measures the block figures at a corner, runs March C- and a far-word read on the model, and the same read on the transistor macro. |
| self-test | rtl/march_c.sv | March C- controller, synthesisable, launching the macro inputs from falling-edge registers (`doc/bist.rst`). |
| self-test benches | tests/bist/ | The controller around the model with planted stuck cells and a late-launch case, and its reset test. |
| flow | flow/ | One script and its configuration, constraints and reports for the stock OpenROAD flow on sg13g2_stdcell. |

Every file in `spice/` is hand-written except `array.sp`. The bench decks `benches/macro.sp`, `address.sp`, `standby.sp`, `standby_settled.sp` and `mc_rw.sp`, and their vector files, are written by `benches/gen_macro.py` and `benches/gen_mc_rw.py`, `benches/gen_bias.py` writes the bias deck `benches/bias.sp` from the macro deck, and `benches/gen_corners.py` writes the decks of `make corners`. `benches/offset.sp` and `benches/noise.sp` are hand-written. `benches/measure_macro.py` measures the macro and address runs. `layout/colslice.py` draws the slice and `layout/rules.py` measures two of the kit's rules on it (`doc/layout_rules.rst`). `tests/` holds the tests of both scripts and the planted faults.

## Cycle

At the rising clock edge the registers capture the inputs. When the cycle flip-flop's master holds CE high, `pae` rises straight from the buffered clock, and the cycle flip-flop sets `act`, which releases precharge (`pch_b` high) and keeps `pae` up after CLK falls. `wl_en` follows four stages after `act`, once the row address has settled in the predecoders. The selected wordline and the replica wordline rise through identical gates. When the replica data line `rdl` falls through mid-rail, the detector drives 70 um of rppd into a PMOS gate capacitor, a copy of the time constant of the preamplifier's rppd loads and the gates that they drive, and the inverter on that node raises `done`. In a read, `done` and the registered read command fire `sae`, and the latch sets the hold latch and Q. One stage after `done`, `pae` falls in reads and writes alike, so the preamplifiers draw current only around the sense. Three stages after `done` the cycle flip-flop is cleared, which ends `wl_en` and the write pulse `wp`. Precharge returns once `rwl_far` has fallen.

The copy's delay is flat over temperature while the preamplifier is slowest cold, so the wait is sized at -40 C and the hot corners keep a larger split.

## Access budget

The project's budget for a read at ss, 1.08 V, into 20 fF, against the stages of the far word's read (row 15, Q falling) in the `macro` decks of the CI run of dc7eb93 at ss, run again with the control's detect, done and sae_n nodes saved and nothing else changed. Each stage ends where its signal crosses half the supply.

| Stage | Budget | -40 C | 85 C |
|---|---|---|---|
| CLK buffer, register clock to output, predecode, wl_en | 0.85 ns | 0.86 ns | 0.88 ns |
| wordline driver and wordline, to the far end of the replica row (rwl_far) | 0.50 ns | 0.50 ns | 0.53 ns |
| replica data line to mid-rail and the detect | 0.42 ns | 0.55 ns | 0.56 ns |
| preamplifier wait, the RC copy, to done | 0.80 ns | 0.52 ns | 0.50 ns |
| sae gate and driver | 0.12 ns | 0.26 ns | 0.28 ns |
| latch, hold latch and Q driver, Q falling | 0.61 ns | 0.56 ns | 0.57 ns |
| total | 3.30 ns | 3.25 ns | 3.31 ns |

The wait is shorter than its entry and the detect and the sae driver longer. The wait is sized by the split at ff, 1.32 V, -40 C with high-resistance rppd, where the preamplifier's gain is highest, not by the budget (`doc/design_notes.rst`). The sae driver charges the sae line and four latch tails across the slices.

## Open items

`make mc` is built but its full run is not complete. Each sample writes and reads back both values in all 31 cells of row 15 and column 15 with all four slices, and costs about 12.5 CPU-minutes (13.0 at -40 C and 12.1 at 85 C, over the 89 sign-off calls recorded in `runs/mc.md`). The 200 samples therefore take about 42 CPU-hours, over the 16 that the project allows. The step settings, the lumped loads and a count of the deck's time points (`doc/bench_settings.rst`) leave no cut that closes that gap, so the cost stays as `mc_cost` in `signoff/pending`. `runs/mc.md` keeps the figures of the first 178 samples (90 at -40 C and 88 at 85 C, seeds of `SEED=1`), none with a failure. Their result files were lost, so they have no lines in `runs/mc_samples.tsv`. Commit `runs/mc_samples.tsv` as it grows, since `make mc` on any machine resumes from it and runs only the pairs that it lacks for the netlists in the tree. To run a pair again, delete its lines. The item stays as `mc_all_cells` in `signoff/pending` until a complete run records zero failures at both temperatures. `.ci/run` prints the pending list before it starts.

The tail currents are not within 5 % of their final value at the replica crossing at ff. The bias bench gives 89.6 % for stage one and 96.1 % for stage two at ff, 1.32 V, 85 C, where pae rises only 0.49 ns before the crossing, and 96.6 % and 98.2 % at ss, 1.08 V, -40 C (`doc/datasheet.md`). The mirror gate settles with a time constant of about 0.11 ns at ff on the drawn slice. The changes made are pae from the clock edge and mirror units of a fifth the gate area with a shorter reference, and the figures above are for both together. The wait copies stage one's RC, so the split row, not the bias, decides when sae fires. A kick on the mirror gate from the control is not built (`doc/design_notes.rst`, "Bias behind the replica at ff"). At ff the split is 95.7 mV at 85 C and 66.3 mV at -40 C, so the shortfall does not reach the split row.

The access target of the sense timing, 3.3 ns at ss, 1.08 V, is missed at 85 C by 0.01 ns (3.31 ns). The attempts, each run by hand with the macro deck on a copy of the project at ss and at ff, 1.32 V, -40 C with high-resistance rppd (the first on the previous drawing's extracted netlist with the new mirror sizes edited in), were a wait of gate delays after a small RC (3.40 ns at -40 C and 48.8 mV at the ff crossing), a wait dominated by 70 um of rppd and a PMOS gate with a stronger detector and sae path (3.26 ns at -40 C and 3.33 ns at 85 C with a 0.7 um2 capacitor), and a smaller capacitor, which reached 3.28 ns at 85 C but left 48.6 mV at the ff crossing. The kept capacitor (0.6 um2) leaves 50.3 mV there (`doc/design_notes.rst`, "Sense wait set by gate delays"). The specification's access row (5.0 ns) and its stretch (4.0 ns) are met at every corner.

The least stage-one drop, 138.9 mV at ss with low-resistance rppd (`runs/crossings.md`), is under the 150 mV that the plan aims at, and the smaller mirror spreads the stage-one drop under mismatch, so the least stage-one pair margin over 100 samples at ff is about 31 mV (`doc/design_notes.rst`). Neither is a row, and the offset rows hold.

CI took 168.7 CPU-minutes (167 min 26 s of user time and 1 min 17 s of system time) and 2071 s of wall time on eight cores in the run above, within the 180 CPU-minutes that the project allows. The model bench printed 460.6 s of CPU, the same bench on its planted fault's copy 444.3 s and the flow 87 s, which leaves about 152 CPU-minutes for the rest of CI (`doc/cpu_time.rst`). CI on commit f3dc337, which changes only comments in the netlists after dc7eb93, passed again with the same figures in 168.1 CPU-minutes and 2298 s of wall time.

The planted faults are `tests/faults/sae_without_read_gate.patch`, which ties the read input of the sae gate to VDD so that Q takes the written data in a write (function_tt must fail), `tests/faults/write_pulse_driver_long_l.patch`, which draws the write pulse's driver with ten times its channel length so that the far cell's write outlasts the pulse (march_on_model must fail), `tests/faults/march_c_down_element_numbering.patch`, which makes a down element of the March run the wrong way (bist_bench must fail), and `tests/faults/layout_missing_via.patch` (LVS of the slice must fail). All four failed as they must in the run above.
