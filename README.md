# Khaps

Khaps is the array and read/write periphery of a 64-word by 4-bit synchronous SRAM macro on IHP SG13G2, the retention RAM of a microcontroller. It runs from 1.08 to 1.32 V with a 100 MHz clock over -40 to 85 C. Every block is a hand-written transistor netlist on the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices and its rppd resistors, simulated in ngspice. The column slice is drawn in KLayout from the kit's PCells, and every bench simulates it from its extracted netlist.

A read is sensed by a pre-amplified latch: two resistor-loaded common-source stages with NMOS input pairs, biased only while `pae` is high, ahead of a cross-coupled latch fired by `sae`. A replica bitline at the far end of a replica wordline times `sae`, so the data-line split at sense enable tracks the far cell at every corner.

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

Every figure below is from the schematic: no block is drawn or extracted yet. The rows come from the CI run of commit 1e5ed13 (`signoff run signoff/khaps.toml`, called by `.ci/run` on a clean clone), whose verdict was SIGNOFF OPEN with every failing item on the pending list.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_tt, wrong bits, whole macro | 0 | 0 bits | tt, 1.2 V, 27 C |
| function, wrong bits, whole macro | 0 | 0 bits at every corner | tt, ss, ff, sf, fs |
| access, clock to Q | at most 5 ns (stretch 4 ns) | worst 3.33 ns, least 2.10 ns; the stretch is met | worst at ss, 1.08 V, 85 C |
| split at sae, the smaller of dl and dlb and the preamplifier's output over its gain | at least 48 mV | least 74.7 mV, greatest 120.5 mV | least at ss, 1.08 V, -40 C |
| energy per read | at most 5 pJ | 3.00 pJ | tt, 1.2 V |
| standby current | at most 1 uA | 0.889 uA | ff, 1.32 V, 85 C |
| offset sigma, 100 samples | at most 8 mV (stretch 5 mV) | worst 5.37 mV at ff, then 5.23 fs, 5.07 ss, 4.95 tt, 4.93 sf; the stretch is missed at ff, fs and ss | every process corner |
| mismatch_fails, 100 samples each | 0 | 0 of 200 | ss, 1.08 V, -40 and 85 C |
| address_tt, the project's row for wrong bits after writing every row and one row's columns | 0 | 0 bits | tt |
| model_agreement, march_on_model, bist_bench, bist_reset, bist_route, bist_setup, bist_hold | as locked | not measured: the model, the March C- controller and its flow are not built yet | pending |

At typical (tt, 1.2 V, 27 C) the same run's `macro` bench printed access_ns 2.14 (Q rising 2.10, falling 2.14), split_mv 95.0 (95.0 at the preamplifier, 962.5 on dl and dlb), pre_lag_ns 0.51 and energy_pj 3.00. Across the 200 `mc_rw` samples at ss the far cell's write took 1.48 to 1.63 ns, and the preamplifier's output at sae was 305 to 448 mV the right way. `make tt` at the same commit wrote and read all four backgrounds over all 64 words with 0 errors, access 2.10 to 2.14 ns and split 94.9 to 95.2 mV (`runs/tt.md`).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout's Python module in `$PYTHON_EXE`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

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

While you work on one bench, run it alone at one corner with `signoff sim signoff/khaps.toml macro --corner tt -j 2`. The benches, their sequences and figures are described in `doc/benches.rst`, their step settings in `doc/bench_settings.rst`, and their CPU time in CI in `doc/cpu_time.rst`.

## Files

| Block | File | Ports | Content |
|---|---|---|---|
| bitcell | spice/bitcell.sp | bl blb wl vdd vss | 6T cell, cell ratio 2, pull-up ratio 0.5 by W/L. |
| array | spice/array.sp | bl0..15 blb0..15 wl0..15 rwl rwl_far vdd vss | 256 cells, wordline and bitline wire estimates, and the replica row from rwl to rwl_far. Typed out by spice/gen_array.py. |
| replica | spice/replica.sp | rwl pch_b pae rdl vdd vss | 16-cell replica column (four pull down), its precharge, and a copy of the mux, write driver and sense amplifier as the data-line load. |
| predecode | spice/predecode.sp | a0 a1 en p0..p3 vdd vss | Static 2-to-4 predecoder, NAND3 with en next to the output. |
| wldriver | spice/wldriver.sp | pa pb wl vdd vss | NAND2 and wordline inverter. |
| rowdec | spice/rowdec.sp | ra2..5 wl_en wl0..15 rwl vdd vss | Predecoders, 16 drivers, and the seventeenth replica driver. |
| precharge | spice/precharge.sp | bl blb pch_b vdd | Two PMOS to VDD and an equaliser. |
| colmux | spice/colmux.sp | bl0..3 blb0..3 cs0..3 cs0_b..cs3_b dl dlb vdd vss | 4:1 transmission gates. |
| writedrv | spice/writedrv.sp | dl dlb d wp vdd vss | NMOS pull-down stacks gated by the data and wp. |
| senseamp | spice/senseamp.sp | dl dlb pae sae q vdd vss | Two-stage preamplifier, latch, hold latch and Q driver. |
| colslice | spice/colslice.sp | bl0..3 blb0..3 pch_b cs0..3 cs0_b..cs3_b wp d pae sae q vdd vss | Four precharge units, mux, write driver and sense amplifier. Drawn by layout/colslice.py. |
| dff | spice/dff.sp | d clk q vdd vss | Static transmission-gate master-slave flip-flop. |
| control | spice/control.sp | clk ce we a0..5 d0..3 ra2..5 d_reg0..3 cs0..3 cs0_b..cs3_b rdl rwl_far pch_b wl_en pae sae wp vdd vss | Clock buffer, input registers, self-resetting cycle flip-flop, precharge release, wordline and preamplifier enables, replica detect, sense enable and write pulse, column select. |
| khaps | spice/khaps.sp | the macro ports | Top level with the control wire estimates outside the slices. |

Every file in `spice/` is hand-written except `array.sp`. The bench decks `benches/macro.sp`, `address.sp`, `standby.sp` and `mc_rw.sp`, and their vector files, are written by `benches/gen_macro.py` and `benches/gen_mc_rw.py`, and `benches/gen_corners.py` writes the decks of `make corners`. `benches/offset.sp` and `benches/noise.sp` are hand-written. `benches/measure_macro.py` measures the macro and address runs. `layout/colslice.py` draws the slice and `layout/rules.py` measures two of the kit's rules on it (`doc/layout_rules.rst`). `tests/` holds the tests of both scripts and the planted faults.

## Cycle

At the rising clock edge the registers capture the inputs, and with CE high the cycle flip-flop sets `act`. That releases precharge (`pch_b` high) and raises `pae`, then `wl_en` four stages later, after the row address has settled in the predecoders. The selected wordline and the replica wordline rise through identical gates. When the replica data line `rdl` falls through mid-rail, the detect starts six more inverter stages, three at L = 0.5 um and two at L = 0.75 um, and then `done` rises. That wait lets the preamplifier's bias and both of its stages settle, so the latch starts from the amplified split and not from one still rising. In a read, `done` and the registered read command fire `sae`, and the latch sets the hold latch and Q. Three stages after `done`, the cycle flip-flop is cleared, which ends `wl_en` and the write pulse `wp` and then `pae`. Precharge returns once `rwl_far` has fallen.

## Access budget

The plan's budget for a read at ss, 1.08 V, into 20 fF, and the stage that the settled preamplifier adds:

| Stage | Budget |
|---|---|
| CLK buffer, register clock to output, predecode, wl_en | 0.85 ns |
| wordline driver and wordline to the far column | 0.45 ns |
| data-line development to 48 mV through the mux, replica detect | 0.60 ns |
| preamplifier settling, four stages from the replica detect to `done` | 0.50 ns |
| latch regeneration | 0.30 ns |
| hold latch and Q driver into 20 fF | 0.40 ns |
| total | 3.10 ns |

The same CI run measured 3.33 ns at ss, 85 C, 1.08 V (the worst case, with 0.58 ns of preamplifier lag, pre_lag_ns), and 3.12 ns at ss, -40 C, where pre_lag_ns was 0.68 ns, its worst. The first is 0.23 ns over the 3.10 ns sum above; both are inside the 5.0 ns limit and the 4.0 ns stretch. The measurement is from the schematic, so the slice's wiring is not in it yet.

## Benches

Every bench feeds its inputs from PWL sources through 500 ohm with 100 ps edges. Each input holds its value only from 1.0 ns before to 0.5 ns after the rising edge and is at its complement otherwise, so the setup and hold times are exercised in every run. A macro full of latches has no operating point that ngspice can find, so each run starts from the array's initial condition with the supply ramping up in 1 ns, then runs idle cycles and one unmeasured read before anything is judged.

| Bench | Circuit | Sequence | Prints |
|---|---|---|---|
| macro | whole macro, checkerboard at the start | two idle cycles, a read of word 0, then write 1111 to word 63, read it, write 1111 to word 0, write 0000 to word 63, read it, read word 0 | errors, access_ns, split_mv, split_dl_mv, split_pre_mv, pre_lag_ns, energy_pj |
| address | whole macro | each row's number into column 0 of all 16 rows, distinct words into columns 1 to 3 of row 5, all 19 read back | errors and the same figures |
| standby | whole macro | a reset and one read, then the clock stopped low for 40 ns | leak_ua, the supply current averaged over the last 20 ns |
| offset | one column slice | static differential on bitline pair 0, bisection to 0.25 mV | vos_mv, gain1, drop1_mv, margin1_mv, margin2_mv |
| mc_rw | row 15 and column 15 cells, slice 3, replica, row 15 decoder path and the control, other columns lumped | one idle cycle, then on the far cell (row 15, column 15), which starts at 0, write 1, read it, write 0, read it; then every one of the 31 cells must hold its data | fails; write_ns, the slowest write from the clock edge to the far cell's node at half VDD; read_split_mv and read_pre_mv, the smallest split at sae on dl and dlb and at the preamplifier's stage-two output, signed so that a split the wrong way is negative |

`split_mv` is the smaller of the data-line split at sae and the stage-two output at sae divided by the static gain of a second, always-biased sense amplifier in the bench (`split_pre_mv`). The figure therefore includes the preamplifier's lag behind a ramping data line. `pre_lag_ns` is the worst time by which that input-referred output reaches 48 mV after the data lines do.

### CPU time in CI

In the CI run of commit 1e5ed13 the CPU time (user plus system) of every ngspice process was read from `/proc` every 2 s, so each figure is at most 2 s short. Eight runs shared the machine's eight logical cores, and `make tt` ran beside them at the lowest priority. The spec check took 2387 s of wall time and the planted fault 199 s.

| Bench | Runs | CPU per run | Plan's budget |
|---|---|---|---|
| macro | 15, and 1 for the planted fault | median 209 s, at most 224 s | 150 s, over |
| standby | 1 | 96 s | 60 s, over |
| offset | 500 | at most 3 s in the 372 runs that were sampled; sample 1 at tt and at ff, run again by hand with `/usr/bin/time`, took 2.2 s and 2.9 s | 3 s, met |
| mc_rw | 200 | median 32 s, at most 46 s | 20 s, over |
| address | 1 | 865 s | none, the project's own row |

Run again by hand one at a time with `/usr/bin/time` on an otherwise idle machine, the same decks took 186.5 s (`macro` at tt), 161.7 s (`macro` at ss, 85 C), 85.2 s (`standby` at ff) and 42.0 s (`mc_rw` at ss, -40 C, sample 1, which took 40 s in CI), so sharing the cores added little. Three benches are over the plan's budgets, listed as `cpu_budgets` in `signoff/pending`, and the whole run is over the 30 minutes that CI aims at. See `doc/design_notes.rst`, "Benches over their CPU budgets".

## Not built yet

The column slice layout and its extraction, the real-number model, the March C- controller and its flow are not built yet. Their rows, and three of the four planted faults, are listed in `signoff/pending`, which `.ci/run` prints. A row that is built but not met goes there too; in the CI run of commit 1e5ed13 there was none. The offset stretch, missed at three corners, is a stretch row, which `signoff` notes and does not fail. The one planted fault that exists, `tests/faults/sae_without_read_gate.patch`, ties the read input of the sae gate to VDD, so Q takes the written data in a write, and `signoff run` checks that function_tt fails on it.
