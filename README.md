# Khaps

Khaps is the array and read/write periphery of a 64-word by 4-bit synchronous SRAM macro on IHP SG13G2, the retention RAM of a microcontroller. It runs from 1.08 to 1.32 V with a 100 MHz clock over -40 to 85 C. Every block is a hand-written transistor netlist on the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices and its rppd resistors, simulated in ngspice.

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

RESULTS_TABLE

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

```
make tt      # the whole macro at typical: four backgrounds over all 64 words, recorded in runs/tt.md
make test    # regenerated netlists, the unit tests, then signoff run on every configuration
```

`make tt` runs four decks in parallel, one for each background (all 0, all 1, checkerboard, inverse checkerboard), and writes `runs/tt.md`. `make test` is what `.ci/run` calls. It first regenerates the typed-out netlists and decks and fails if they differ from the committed ones, then runs pytest and `signoff run signoff/khaps.toml`. While you work on one bench, run it alone at one corner with `signoff sim signoff/khaps.toml macro --corner tt`.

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
| colslice | spice/colslice.sp | bl0..3 blb0..3 pch_b cs0..3 cs0_b..cs3_b wp d pae sae q vdd vss | Four precharge units, mux, write driver and sense amplifier. |
| dff | spice/dff.sp | d clk q vdd vss | Static transmission-gate master-slave flip-flop. |
| control | spice/control.sp | clk ce we a0..5 d0..3 ra2..5 d_reg0..3 cs0..3 cs0_b..cs3_b rdl rwl_far pch_b wl_en pae sae wp vdd vss | Clock buffer, input registers, self-resetting cycle flip-flop, precharge release, wordline and preamplifier enables, replica detect, sense enable and write pulse, column select. |
| khaps | spice/khaps.sp | the macro ports | Top level with control wire estimates. |

Every file in `spice/` is hand-written except `array.sp`. The bench decks `benches/macro.sp`, `address.sp`, `standby.sp` and `mc_rw.sp`, and their vector files, are written by `benches/gen_macro.py` and `benches/gen_mc_rw.py`; `benches/offset.sp` is hand-written. `benches/measure_macro.py` measures the macro and address runs, and `tests/` holds its tests.

## Cycle

At the rising clock edge the registers capture the inputs, and with CE high the cycle flip-flop sets `act`. That releases precharge (`pch_b` high) and raises `pae` at once, then `wl_en` four stages later, after the row address has settled in the predecoders. The selected wordline and the replica wordline rise through identical gates. When the replica data line `rdl` falls through mid-rail, the detect starts four more inverter stages, three of them at L = 0.5 um, and then `done` rises. That wait lets the preamplifier's bias and both of its stages settle, so the latch starts from the amplified split and not from one still rising. In a read, `done` and the registered read command fire `sae`, and the latch sets the hold latch and Q. Three stages after `done`, the cycle flip-flop is cleared, which ends `wl_en` and the write pulse `wp` and then `pae`. Precharge returns once `rwl_far` has fallen.

## Benches

Every bench feeds its inputs from PWL sources through 500 ohm with 100 ps edges. Each input holds its value only from 1.0 ns before to 0.5 ns after the rising edge and is at its complement otherwise, so the setup and hold times are exercised in every run. A macro full of latches has no operating point that ngspice can find, so each run starts from the array's initial condition with the supply ramping up in 1 ns, then runs idle cycles and one unmeasured read before anything is judged.

| Bench | Circuit | Sequence | Prints |
|---|---|---|---|
| macro | whole macro, checkerboard at the start | two idle cycles, a read of word 0, then write 1111 to word 63, read it, write 1111 to word 0, write 0000 to word 63, read it, read word 0 | errors, access_ns, split_mv, split_dl_mv, split_pre_mv, pre_lag_ns, energy_pj |
| address | whole macro | each row's number into column 0 of all 16 rows, distinct words into columns 1 to 3 of row 5, all 19 read back | errors and the same figures |
| standby | whole macro | a reset and one read, then the clock stopped low for 40 ns | leak_ua, the supply current averaged over the last 20 ns |
| offset | one column slice | static differential on bitline pair 0, bisection to 0.25 mV | vos_mv, gain1, drop1_mv, margin1_mv, margin2_mv |
| mc_rw | row 15 and column 15 cells, slice 3, replica, row 15 decoder path and the control, other columns lumped | one idle cycle, then write and read 0 and 1 on the far cell (row 15, column 15), then every one of the 31 cells must hold its data | fails |

`split_mv` is the smaller of the data-line split at sae and the stage-two output at sae divided by the static gain of a second, always-biased sense amplifier in the bench (`split_pre_mv`). The figure therefore includes the preamplifier's lag behind a ramping data line. `pre_lag_ns` is the worst time by which that input-referred output reaches 48 mV after the data lines do.

## Not built yet

The column slice layout and its extraction, the real-number model, the March C- controller and its flow are not built yet. Their rows, and three of the four planted faults, are listed in `signoff/pending`, which `.ci/run` prints. So are the rows that are built but not met. The one planted fault that exists, `tests/faults/sae_without_read_gate.patch`, ties the read input of the sae gate to VDD, so Q takes the written data in a write, and `signoff run` checks that function_tt fails on it.
