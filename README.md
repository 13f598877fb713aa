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

The column slice is drawn (`layout/colslice.py`, 10.40 by 102.06 um, 1061.4 um2) and every bench simulates it from its extracted netlist (capacitance only). The rest of the macro is schematic, with the wire estimates of `spice/array.sp` and `spice/khaps.sp`. The figures below come from the CI run of commit c09f6c1 (`.ci/run` on a clean clone with an empty HOME), in which `signoff run` gave SIGNOFF PASS on both `signoff/colslice.toml` and `signoff/khaps.toml`. Every row of the specification was judged. Two items of the project stay open in `signoff/pending`, the full run of `make mc` and its cost (see Open items). `doc/datasheet.md` holds the same figures with their margins and plots.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| function_tt, wrong bits, whole macro | 0 | 0 bits | tt, 1.2 V, 27 C | extracted slice |
| function, wrong bits, whole macro | 0 | 0 bits at every corner | tt, ss, ff, sf, fs | extracted slice |
| access, clock to Q | at most 5 ns (stretch 4 ns) | worst 4.35 ns, least 2.70 ns; the stretch is missed at ss, 85 C | worst at ss, 1.08 V, 85 C | extracted slice |
| split at sae, the smaller of dl and dlb and the preamplifier's output over its gain | at least 48 mV | least 64.0 mV, greatest 114.1 mV | least at ss, 1.08 V, -40 C | extracted slice |
| energy per read | at most 5 pJ | 3.62 pJ | tt, 1.2 V | extracted slice |
| standby current | at most 1 uA | 0.964 uA | ff, 1.32 V, 85 C | extracted slice |
| offset sigma, 100 samples | at most 8 mV (stretch 5 mV) | worst 4.89 mV at ff, then 4.76 fs, 4.55 tt, 4.46 ss, 4.46 sf; the stretch is met | every process corner | extracted slice |
| offset sigma of the slice alone (`signoff/colslice.toml`), 100 samples | at most 8 mV (stretch 5 mV) | 4.55 mV | tt | extracted slice |
| mismatch_fails, 100 samples each | 0 | 0 of 200 | ss, 1.08 V, -40 and 85 C | extracted slice |
| address_tt, the project's row for wrong bits after walking the row and column address bits | 0 | 0 bits | tt | extracted slice |
| offset_systematic, the project's row for the offset without mismatch | -2 to 2 mV | -0.69 mV at tt, ss and sf, -1.16 mV at ff and fs | every corner | extracted slice |
| noise, the project's row for the input-referred noise, an estimate from `.noise` | at most 2 mV rms | 0.32 to 0.44 mV rms, worst at ff | every corner | extracted slice |
| split_margin_mv, the project's goal: least split less six times the root sum of the worst offset sigma and noise | at least 0 | 34.5 mV | worst of each | extracted slice |
| model_agreement, model access time against the transistor macro on the far word | at most 10 % | 0.23 % tt, 0.28 % ss, 0.52 % ff, 0.55 % sf, 0.28 % fs | every corner | model against extracted slice |
| march_on_model, March C- through `rtl/march_c.sv` on the model with the corner's block figures | 0 failures | 0 at every corner | every corner | model |
| bist_bench, the controller's self-checking bench around the model | 0 errors | 0 | no corner | model |
| bist_reset, controller outputs unknown after reset in Icarus | 0 | 0 | no corner | logic |
| bist_route, routing and antenna violations in the stock OpenROAD flow | 0 | 0 | sg13g2_stdcell | routed controller |
| bist_setup and bist_hold, worst slack at 100 MHz with a 5 % derate | at least 0 ns | setup 2.449 ns (slow), hold 0.151 ns (fast) | slow and fast Liberty | routed controller |

At typical (tt, 1.2 V, 27 C) the same run's `macro` bench printed access_ns 2.81 (Q rising 2.76, falling 2.81), split_mv 89.5 (89.5 at the preamplifier, 842.9 on dl and dlb), pre_lag_ns 0.85 and energy_pj 3.62. Across the 200 `mc_rw` samples at ss the far cell's write took 1.58 to 1.73 ns, the split on dl and dlb at sae was 574 to 800 mV, and the preamplifier's output at sae was 284 to 448 mV, all the right way.

The drawn slice is clean in the kit's DRC and matches its schematic in LVS. The project's own rule script (`layout/rules.py`) gave a worst LU.b distance of 9.57 um against 20 um and no wide-metal spacing violation, the closest being a 0.220 um space beside a wide Metal1 rail, exactly the rule. Its planted fault, `tests/faults/layout_missing_via.patch`, leaves out the via that joins the o1a load to its riser, and LVS fails on it.

![The drawn column slice, whole and in three close-ups](doc/colslice.png)

`doc/colslice.png` is written by `layout/colslice.py`. From the array edge at the top: precharge and equalise, the 4:1 mux, the write driver, the stage-one loads and input pair, the bias, the reference strips at both edges, the stage-two pair, the latch, the stage-two loads, and the hold latch and Q driver at the bottom.

The input-referred noise of the biased preamplifier is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so `benches/noise.sp` runs `.noise` on the biased stage, integrates its output noise from 1 MHz to 100 GHz and refers it to the bitlines by the low-frequency gain. The whole macro at typical with the schematic slice, `make tt`, is recorded in `runs/tt.md` for commit 1e5ed13, before the slice was drawn. `make corners` wrote and read all four backgrounds over all 64 words at every corner with 0 errors in all 20 decks (`runs/corners.md`). Those decks simulate the schematic slice, at ss with the 8 um stage-one pair of commit e4a3ab3 and elsewhere with the 12 um pair of commit c54b9f9 (six fingers), all before the hold-off was lengthened, so their access times (worst 3.13 ns at ss) are not the extracted figures above. `runs/crossings.md` holds each bench on the extracted slice at the crossings of the specification's ranges, with no failure.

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
| bitcell | spice/bitcell.sp | bl blb wl vdd vss | 6T cell, cell ratio 2, pull-up ratio 0.5 by W/L. |
| array | spice/array.sp | bl0..15 blb0..15 wl0..15 rwl rwl_far vdd vss | 256 cells, wordline and bitline wire estimates, and the replica row from rwl to rwl_far. Typed out by spice/gen_array.py. |
| replica | spice/replica.sp | rwl pch_b rdl vdd vss | 16-cell replica column (four pull down), its precharge, and a copy of the mux, write driver and sense amplifier as the data-line load, the copy unbiased with a gate load in place of its pair's. |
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
| khaps | spice/khaps.sp | the macro ports | Top level with the control wire estimates outside the slices. |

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

The project's budget for a read at ss, 1.08 V, into 20 fF, against the stages of the far word's read (row 15) in `signoff sim signoff/khaps.toml macro --corner ss` on commit 5941a24, extracted slice, at 85 C, where the access time is longest. Each stage ends where its signal crosses half the supply.

| Stage | Budget | Measured |
|---|---|---|
| CLK buffer, register clock to output, predecode, wl_en | 0.85 ns | 0.86 ns |
| wordline driver and wordline to the far column | 0.45 ns | 0.51 ns |
| replica data line to mid-rail | 0.60 ns | 0.38 ns |
| replica detect, six hold-off stages and sense enable | 0.50 ns | 2.00 ns |
| latch, hold latch and Q driver into 20 fF | 0.70 ns | 0.53 ns (Q rising) |
| total | 3.10 ns | 4.27 ns (Q rising), 4.35 ns (Q falling) |

The hold-off is 1.5 ns over its entry. It waits for the drawn slice's preamplifier, which is slowest at -40 C, but its long-L inverters are slowest at 85 C, where the preamplifier needs the wait least (1.64 ns at -40 C in the same run). The read stays inside the 5.0 ns limit and misses the 4.0 ns stretch.

## Open items

`make mc` is built but its full run is not complete. Each sample writes and reads back both values in all 31 cells of row 15 and column 15 with all four slices, and costs about 12.5 CPU-minutes (13.0 at -40 C and 12.1 at 85 C, over the 89 sign-off calls recorded in `runs/mc.md`). The 200 samples therefore take about 42 CPU-hours, over the 16 that the project allows. The step settings, the lumped loads and a count of the deck's time points (`doc/bench_settings.rst`) leave no cut that closes that gap, so the cost stays as `mc_cost` in `signoff/pending`. `runs/mc.md` keeps the figures of the first 178 samples (90 at -40 C and 88 at 85 C, seeds of `SEED=1`), none with a failure. Their result files were lost, so they have no lines in `runs/mc_samples.tsv`. Commit `runs/mc_samples.tsv` as it grows, since `make mc` on any machine resumes from it and runs only the pairs that it lacks for the netlists in the tree. To run a pair again, delete its lines. The item stays as `mc_all_cells` in `signoff/pending` until a complete run records zero failures at both temperatures. `.ci/run` prints the pending list before it starts.

The access stretch (4.0 ns) is missed at ss, 85 C (4.35 ns), because the hold-off inverters are slowest when hot (see Access budget). It is a stretch row and gates nothing.

CI took 156.3 CPU-minutes and 1718 s of wall time on eight cores in the run above, within the 180 CPU-minutes that the project allows. Without the model bench, its planted fault and the flow, whose own printed CPU times are exact, the rest took 140.7 CPU-minutes, within its 150 (`doc/cpu_time.rst`).

The planted faults are `tests/faults/sae_without_read_gate.patch`, which ties the read input of the sae gate to VDD so that Q takes the written data in a write (function_tt must fail), `tests/faults/write_pulse_driver_long_l.patch`, which draws the write pulse's driver with ten times its channel length so that the far cell's write outlasts the pulse (march_on_model must fail), `tests/faults/march_c_down_element_numbering.patch`, which makes a down element of the March run the wrong way (bist_bench must fail), and `tests/faults/layout_missing_via.patch` (LVS of the slice must fail). All four failed as they must in the run above.
