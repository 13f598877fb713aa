# Khaps

Khaps is the array and read/write periphery of a 64-word by 4-bit synchronous SRAM macro on IHP SG13G2, the retention RAM of a microcontroller. It runs from 1.08 to 1.32 V with a 100 MHz clock over -40 to 85 C. Every block is a hand-written transistor netlist on the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices and its rppd resistors, simulated in ngspice. The column slice is drawn in KLayout from the kit's PCells and the 6T bitcell and array from plain shapes, and every bench simulates the slice from its extracted netlist and every whole-macro bench the array from its own.

The cells hold their data on the always-on supply VDD, and the rest of the periphery runs from a gated supply vddp behind a header. When you raise RET, the macro enters its retention mode: a footer opens the cells' source line vssa, which a clamp holds a few hundred millivolts above VSS, the header turns vddp off, and an always-on part of the macro isolates every input and holds every wordline and Q low (`doc/retention.rst`).

A read is sensed by a pre-amplified latch: two resistor-loaded common-source stages with NMOS input pairs, biased only while `pae` is high, ahead of a cross-coupled latch fired by `sae`. A replica bitline at the far end of a replica wordline starts the sense, so the data-line split tracks the far cell at every corner, and `sae` then waits for an rppd and MOS-gate copy of the preamplifier's stage time constant, so the preamplifier's output tracks its loads over process and the rppd corners. `pae` rises straight from the clock edge and falls one stage after the sense in reads and writes alike.

```
 CLK CE WE A[5:0] D[3:0]
  |   |  |   |      |
  v   v  v   v      v
 +---------------------+  pch_b wl_en pae sae wp   +---------------------------+
 | control.sp          |--------------------------->| colslice.sp x4            |
 | registers, cycle    |<-- rdl (replica.sp) -------| precharge x4, 4:1 mux,    |--> Q[3:0]
 | flip-flop, timing   |<-- rwl -------+            | write driver, sense amp   |
 +---------------------+               |            +---------------------------+
    | ra[5:2], wl_en                   |                 ^ bl/blb[15:0]
    v                                  |                 |
 +------------------+  wl[15:0]  +-----+-------------------+
 | rowdec.sp        |----------->| array.sp 16 x 16 6T,    |
 | predecode,       |  rwl       | replica row and column  |
 | 17 drivers       |----------->|                         |
 +------------------+            +-------------------------+

 always on, on VDD: isolation.sp (input gates, CLK's first stage, Q clamps), retention.sp
 (ret_hold, wake delay, switch drives, precharge buffer), switches.sp (vssa footer and clamp,
 vddp header), the wordline clamps in rowdec.sp and the cells of array.sp
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. The rising edge samples every input. |
| CE | input | Chip enable, active high. With CE low the cycle is idle and Q holds. |
| WE | input | Write enable, active high. Low with CE high is a read. |
| A5 to A0 | input | Address. A5 to A2 select the row, A1 and A0 the column in each slice. |
| D3 to D0 | input | Write data. |
| RET | input | Retention, active high, a level. While it is high no cycle starts, every other input is ignored, every cell keeps its data and Q is low (`doc/retention.rst`). |
| Q3 to Q0 | output | Read data, held until the next read. Q does not change in write or idle cycles. |
| VDD, VSS | supply | One supply, 1.08 to 1.32 V. |

Inputs have a setup time of 1.0 ns and a hold time of 0.5 ns. Each Q drives 20 fF. RET may rise only after an idle cycle, at least 10 ns after the rising edge of the last access, and a cycle may start at the first rising edge at least t_wake (at most 10 ns) after RET falls.

## Results

The column slice is drawn (`layout/colslice.py`, 10.40 by 102.06 um, 1061.4 um2), and so are the 6T bitcell (2.60 by 2.18 um, 5.668 um2) and the array of 16 by 16 cells with its replica row and column (`layout/array.py`, 47.11 by 40.15 um, 1891.3 um2). The whole-macro benches (`macro`, `address`, `standby`, `standby_settled`, `retention`, `retention_clk`, `wake` and the model's far-word read) simulate both from their extracted netlists (capacitance only), and the rest of the macro, the retention mode's blocks among it, is schematic, with the control wire estimates of `spice/khaps.sp`. `mc_rw` keeps schematic cells for row 15 and column 15 with the extracted slice and lumps the rest of the array with the wire capacitance of its extraction. The figures below come from the CI run of commit 95b7392 (`.ci/run` on a clean clone with an empty HOME), in which `signoff run` gave SIGNOFF PASS on `signoff/array.toml`, `signoff/colslice.toml`, `signoff/khaps.toml` and `signoff/testslice.toml`. Every row of the specification was judged, each with RET held low except the retention rows. The items that stay open in `signoff/pending` are the full run of `make mc` and its cost, four targets of the retention mode, three of the sense timing and CI's CPU budget (see Open items). `doc/datasheet.md` holds the same figures with their margins and plots.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| function_tt, wrong bits, whole macro | 0 | 0 bits | tt, 1.2 V, 27 C | extracted array and slice |
| function, wrong bits, whole macro | 0 | 0 bits at every corner | tt, ss, ff, sf, fs | extracted array and slice |
| access, clock to Q | at most 5 ns (stretch 4 ns) | worst 3.56 ns, least 2.32 ns; the stretch is met at every corner | worst at ss, 1.08 V, 85 C | extracted array and slice |
| split at sae, the smaller of dl and dlb and the preamplifier's output over its gain, on the far word with the replica column beside column 15 | at least 48 mV | least 57.2 mV, greatest 91.2 mV | least at ss, 1.08 V, -40 C | extracted array and slice |
| energy per read | at most 5 pJ | 3.12 pJ | tt, 1.2 V | extracted array and slice |
| standby current after a read | at most 1 uA | 0.934 uA | ff, 1.32 V, 85 C | extracted array and slice |
| offset sigma, 100 samples | at most 8 mV (stretch 5 mV) | worst 4.35 mV at ff, then 4.17 fs, 3.96 tt, 3.93 sf, 3.90 ss; the stretch is met | every process corner | extracted slice |
| offset sigma of the slice alone (`signoff/colslice.toml`), 100 samples | at most 8 mV (stretch 5 mV) | 3.96 mV | tt | extracted slice |
| mismatch_fails, 100 samples each | 0 | 0 of 200 | ss, 1.08 V, -40 and 85 C | extracted slice, array lumped from its extraction |
| address_tt, the project's row for wrong bits after walking the row and column address bits | 0 | 0 bits | tt | extracted array and slice |
| leakage_after_write, the project's row for standby after a write, the locked row's window | at most 1 uA | 0.906 uA | ff, 1.32 V, 85 C | extracted array and slice |
| leakage_settled, the project's row for settled standby with mismatch, after a read and after a write, last two 100 ns windows within 1 % | at most 1 uA in every sample | 0.893 to 0.924 uA over 10 samples | ff, 1.32 V, 85 C | extracted array and slice |
| offset_systematic, the project's row for the offset without mismatch | -2 to 2 mV | -0.69 mV at tt, ss and sf, -1.16 mV at ff and fs | every corner | extracted slice |
| noise, the project's row for the input-referred noise, an estimate from `.noise` | at most 2 mV rms | 0.32 to 0.44 mV rms, worst at ff | every corner | extracted slice |
| split_ceiling, the project's row for the fully steered stage-two output over the gain | at least 55 mV | least 70.6 mV | every corner at 1.08 and 1.32 V, -40 and 85 C, least at ss, 1.08 V, -40 C | extracted slice |
| split_margin_mv, the project's goal: least split less six times the root sum of the worst offset sigma and noise | at least 0 | 30.9 mV | worst of each | extracted array and slice |
| model_agreement, model access time against the transistor macro on the far word | at most 10 % | 2.18 % tt, 1.91 % ss, 2.32 % ff, 1.98 % sf, 2.12 % fs | every corner | model against extracted array and slice |
| march_on_model, March C- with its retention step through `rtl/march_c.sv` on the model with the corner's block figures | 0 failures | 0 at every corner | every corner | model |
| bist_bench, the controller's self-checking bench around the model | 0 errors | 0 | no corner | model |
| bist_reset, controller outputs unknown after reset in Icarus | 0 | 0 | no corner | logic |
| bist_route, routing and antenna violations in the stock OpenROAD flow | 0 | 0 | sg13g2_stdcell | routed controller |
| bist_setup and bist_hold, worst slack at 100 MHz with a 5 % derate | at least 0 ns | setup 2.716 ns (slow), hold 0.139 ns (fast) | slow and fast Liberty | routed controller |
| retention_leak, the project's row for the retention current over VDD and every input, inputs high, DC retention state | at most 0.25 uA in every sample | 0.215 to 0.221 uA over 10 samples | ff, 1.32 V, 85 C | extracted array and slice |
| retention_clk, the same with CLK running at 100 MHz | at most 0.25 uA | 0.223 uA | ff, 1.32 V, 85 C | extracted array and slice |
| vssa_floor, the project's row for vssa in the whole macro's retention state under mismatch | at least 250 mV in every sample | 300 to 334 mV over 10 samples | ff, 1.32 V, 85 C | extracted array and slice |
| vssa_retention, the project's row for vssa in the retention state of the array and its switches | at most 450 mV | 266 to 362 mV | every corner at -40 and 85 C, most at sf, 85 C | extracted array |
| retention_margin and retention_margin_hot, the project's rows for the hold margin of a cell under mismatch with vssa at 450 mV | at least 50 mV in every sample | least 206.5 mV (sf, -40 C), 236.5 mV at ss, 85 C | ss and sf, 1.08 V, -40 C, 100 samples each; ss, 1.08 V, 85 C, 100 samples | schematic cell |
| retention_hold, the project's row for cells that lost their data through the hold, the wake and the first read | 0 | 0 of 256 | every corner at 1.08 V, -40 and 85 C | extracted array and slice |
| wake_read, wrong bits in the first read after the wake, and Q not low before it | 0 | 0 | every corner at 1.08 V, -40 and 85 C | extracted array and slice |
| wake_access, access of the first read after the wake | at most 5 ns | worst 3.48 ns | ss, 1.08 V, 85 C | extracted array and slice |
| wake_time, RET's fall to ret_hold's fall plus the 1 ns setup | at most 10 ns | worst 7.04 ns from a start before vddp has collapsed, least 4.57 ns | worst at ss, 1.08 V, 85 C | extracted array and slice |
| inrush and inrush_cold, peak current from VDD at the wake | at most 5 mA | 3.12 mA at ff, 1.32 V, 85 C; 1.31 mA at ss, 1.08 V, -40 C | ff; ss, -40 C | extracted array and slice |
| vssa_bounce, the project's row for vssa's rise in the far word's reads through the footer | at most 20 mV | 16.0 mV at -40 C, 17.9 mV at 85 C | ss, 1.08 V | extracted array and slice |
| far_split (`signoff/array.toml`), the project's row for the data-line split of the far cell and the cell below it 0.4 ns after the wordline's mid-rise | at least 135 mV | 162.1 mV at ss, 313.0 mV at tt, 471.5 mV at ff | tt, ss (1.08 V, -40 C), ff (1.32 V, 85 C) | extracted array, schematic periphery |
| testslice_rw (`signoff/testslice.toml`), the project's row for wrong bits of the far cell read, written to its complement and read back through the slice | 0 | 0 at every corner | tt, ss, ff | extracted test layout |

At typical (tt, 1.2 V, 27 C) the same run's `macro` bench printed access_ns 2.32 (Q rising 2.28, falling 2.32), split_mv 75.5 (75.5 at the preamplifier, 546.2 on dl and dlb), pre_lag_ns 0.54 and energy_pj 3.12. Across the 200 `mc_rw` samples at ss the far cell's write crossed half VDD 1.66 to 1.81 ns after the clock edge, the split on dl and dlb at sae was 305 to 517 mV, and the preamplifier's output at sae was 195 to 410 mV, all the right way. Against the run of 89a8087, before the retention mode, the footer, the header, the clock's NOR and the larger sense-wait capacitor add 0.22 ns to the worst access time (3.34 to 3.56 ns) and take 0.7 mV from the least split (57.9 to 57.2 mV), and energy per read rises from 2.91 to 3.12 pJ. Their shares of the energy were not separated.

### Retention mode

The mode's targets, each from the CI run of 95b7392 unless the row names another run (`doc/retention.rst`):

| Figure | Target | Result |
|---|---|---|
| retention current with mismatch at ff, 1.32 V, 85 C, every sample, VDD and inputs | at most 0.2 uA (goal 0.1 uA; the row allows 0.25 uA) | 0.215 to 0.221 uA over 10 samples, 0.223 uA with CLK running; missed (Open items) |
| vssa in the retention state, every corner | between the 250 mV floor and the 450 mV ceiling | 266 to 362 mV on the array and its switches at every corner, -40 and 85 C; 300 to 334 mV in the whole macro under mismatch at ff |
| cell hold margin at the 450 mV ceiling, 100 samples each | at least 50 mV in every sample | least 206.5 mV at sf, -40 C; 236.5 mV at ss, 85 C |
| lost cells through retention and wake, first read after t_wake, at the access row's corners | 0 lost, read correct, access at most 5.0 ns, Q low before it, t_wake at most 10 ns | 0 lost, 0 wrong bits, Q low, access at most 3.48 ns, t_wake at most 7.04 ns from a start before vddp has collapsed |
| vssa rise during a far-row read, ss, 1.08 V, both temperatures | at most 20 mV | 16.0 mV at -40 C, 17.9 mV at 85 C |
| inrush at the wake, ff, 1.32 V, 85 C and ss, 1.08 V, -40 C | at most 5 mA | 3.12 mA and 1.31 mA |
| access at ss, 1.08 V, 85 C in normal mode, footer and header in the path | at most 3.45 ns | 3.56 ns; missed (Open items) |
| settled standby with mismatch in normal mode at ff, 1.32 V, 85 C, the mode's devices included | at most 0.8 uA | 0.893 to 0.924 uA; missed (Open items) |
| split at ff, 1.32 V, -40 C with high-resistance rppd | at least 55 mV | 49.2 mV (`runs/crossings.md`, commit 95b7392); missed (Open items) |

The breakdown of the standby current and of the periphery's supply in a read, which sized the header, is in `doc/breakdown.rst`, made on the design before the mode. The review's faults R1 to R6 and the rows that cover them are in `doc/design_review.rst`.

### Sense timing

The figures that the sense timing aims at, each from the CI run of 95b7392 with the extracted array unless the row names another run:

| Figure | Target | Result |
|---|---|---|
| access at ss, 1.08 V, -40 and 85 C | at most 3.3 ns | 3.47 ns at -40 C, 3.56 ns at 85 C with the retention mode's footer and header; missed (Open items) |
| split at ss and sf, 1.08 V, -40 C | at least 55 mV | 57.2 mV at ss, 60.1 mV at sf |
| split at every corner | at least 48 mV | least 57.2 mV |
| split at the crossings of `make crossings` | at least 48 mV | least 49.2 mV at ff with high-resistance rppd, 1.32 V, -40 C (`runs/crossings.md`, commit 95b7392) |
| ceiling, the steered stage-two output over the gain | at least 55 mV | least 70.6 mV at the corners, 66.9 mV at the crossings (`runs/crossings.md`, commit 81fe514) |
| energy per read at tt, 1.2 V | at most 3.0 pJ | 3.12 pJ; missed (Open items) |
| standby at ff, 1.32 V, 85 C on the locked row's bench | at most 0.964 uA after a read and after a write | 0.934 uA after a read, 0.906 uA after a write |
| settled standby with mismatch at ff, 1.32 V, 85 C | at most 1 uA in every sample | 0.893 to 0.924 uA |
| offset sigma at every corner | at most 5 mV | worst 4.35 mV at ff |
| split_margin goal, mc_rw failures, wrong bits at every corner | at least 0, 0 of 200, 0 | 30.9 mV, 0, 0 |
| tail currents at the replica crossing (bias bench of `make datasheet` on commits 1974bc9 and 8980977, whose circuit is that of 95b7392, `doc/datasheet.md`) | within 5 % of final at ss, -40 C and ff | ss 94.9 % (stage one) and 95.7 %; ff 87.7 % and 93.5 %; missed at both (Open items) |
| write pulse after the replica detect, ss and sf, 1.08 V, -40 C (CI run of dc7eb93, schematic array) | at least 1.5 times the slowest write | wp falls 1.79 ns after the replica data line crosses mid-rail at ss and 1.48 ns at sf, in the macro bench's write cycles, against 0.81 ns, 1.5 times the slowest write of any cell at -40 C in the samples that `runs/mc_first_178.md` summarises (0.54 ns from the rise of wp, whose timing is unchanged); not measured again on the extracted array or the retention mode's design |

The drawn slice, the drawn array and the test layout are clean in the kit's DRC and match their schematics in LVS (79 devices and 25 ports in the slice, 1664 devices and 54 ports in the array, 463 devices and 34 ports in the test layout, CI run of 95b7392). The project's own rule script (`layout/rules.py`) gave a worst LU.b distance of 9.57 um on the slice and 9.08 um on the array and on the test layout, against 20 um, and no wide-metal spacing violation. The closest space is exactly its rule on each, 0.220 um beside a wide Metal1 rail in the slice and beside the wide source-line strap in the array. Its planted fault, `tests/faults/layout_missing_via.patch`, leaves out the via that joins the o1a load to its riser in the slice, and LVS fails on it.

![The drawn column slice, whole and in three close-ups](doc/colslice.png)

`doc/colslice.png` is written by `layout/colslice.py`. From the array edge at the top: precharge and equalise, the 4:1 mux, the write driver, the stage-one loads and input pair, the bias, the reference strips at both edges, the stage-two pair, the latch, the stage-two loads, and the hold latch and Q driver at the bottom.

![The drawn array, whole and a close-up of its cells](doc/array.png)

`doc/array.png` is written by `layout/array.py`. The bitcell is drawn from plain shapes under the kit's logic rules, with its diffusions in horizontal strips and the wells in stripes shared by pairs of rows. Mirrored neighbours share the bitline contacts, the vssa and vdd contacts on the column edges and the well ties, and the cell draws its edge shapes whole, so the edge row has no half contacts to complete. The bitlines run on Metal2 at 0.2 um inside the array and leave the edge row at 0.29 um in the slice's order, crossing over on Metal3 in the odd columns. The wordlines run on Metal1 from the left edge. Substrate tie rows lie about 18.5 um apart. The replica row sits above row 15 with the access gates only, a VSS shield on Metal2 separates column 15 from the replica column, whose bitlines rbl and rblb lie at 43.57 and 44.23 um, and rwl reaches the four pulling replica cells down a Metal2 strap on the right. The cells' source line vssa runs on Metal2 at every column edge to its own strap, and `spice/khaps.sp` joins it to VSS through the footer of `spice/switches.sp`. The test layout (`layout/testslice.py`, `signoff/testslice.toml`) places the slice under four columns drawn by the same code, and its own row writes and reads the far cell through the join.

The input-referred noise of the biased preamplifier is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so `benches/noise.sp` runs `.noise` on the biased stage, integrates its output noise from 1 MHz to 100 GHz and refers it to the bitlines by the low-frequency gain. The whole macro at typical, `make tt`, with the slice and the array from `make pex`'s extraction, is recorded in `runs/tt.md` for commit 20c0e51, before the retention mode: 0 errors in all four backgrounds over all 64 words, access at most 2.19 ns. `make corners` also takes the extracted slice and array now, and has not been run on them. `make corners` wrote and read all four backgrounds over all 64 words at every corner with 0 errors in all 20 decks (`runs/corners.md`). Those decks simulate the schematic slice and array, at ss with the 8 um stage-one pair of commit e4a3ab3 and elsewhere with the 12 um pair of commit c54b9f9 (six fingers), all with the earlier sense timing, so their access times (worst 3.13 ns at ss) are not the extracted figures above. `runs/crossings.md` holds each bench on the extracted slice and array at the crossings of the specification's ranges, on commits 81fe514 and 95b7392: no wrong bit, no mc_rw failure and no lost cell, every split above 48 mV, vssa's rise over the project's 20 mV at the fast-NMOS crossings' 1.08 V points (a row that CI judges at ss only), and no retention operating point at the three slow crossings.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

```
make tt      # the whole macro at typical: four backgrounds over all 64 words, recorded in runs/tt.md
make test    # regenerated netlists, the drawn blocks and their rule check, the unit tests, then signoff run on every configuration
```

`make test` is what `.ci/run` calls. It regenerates the typed-out netlists and decks and fails if they differ from the committed ones, draws the slice, the array and the test layout into `build/layout/`, runs the project's rule script on each and pytest, then `signoff run` on `signoff/array.toml`, `signoff/colslice.toml`, `signoff/khaps.toml` and `signoff/testslice.toml`. The other targets:

| Target | What it does | Record |
|---|---|---|
| `make tt` | `make pex`, then four decks in parallel, one for each background (all 0, all 1, checkerboard, inverse checkerboard), extracted slice and array | `runs/tt.md` |
| `make corners` | the same four decks at every corner of `signoff/khaps.toml`, one deck a core (`JOBS=N`), from a copy of the netlists; a deck with a result is not run again | `runs/corners.md` |
| `make crossings` | each bench once, without mismatch, at the crossings in `benches/crossings.toml`, the retention benches among them | `runs/crossings.md` |
| `make breakdown` | the settled standby at ff block by block and the periphery's supply in a read at ss, on the design before the retention mode (`doc/breakdown.rst`) | `doc/breakdown.rst` |
| `make layout` | draws the slice, the array and the test layout of one slice under four array columns, with `doc/colslice.png` and `doc/array.png`, runs the kit's DRC and LVS on each through `signoff`, then `layout/rules.py` | printed |
| `make pex` | `make layout`, then `signoff extract` of the slice and the array into `build/extracted/` | printed |
| `make model` | the model bench at typical: block figures, March C- on the model, and the far-word read on the model and on the transistor macro (`doc/model.rst`) | printed |
| `make bist` | the controller's bench around the model, its reset test, then the stock OpenROAD flow (`doc/bist.rst`) | printed |
| `make mc SEED=1` | fixed-seed mismatch on row 15 and column 15 with all four slices, at ss, 1.08 V, -40 and 85 C, 100 samples each, `JOBS=N` at once; each finished sample adds a line to `runs/mc_samples.tsv`, and a pair whose two samples that record holds for the current netlists is not run again | `runs/mc.md` |
| `make record RUN=DIR` | copies the figures, verdicts and offset samples of the last `signoff run` in the checkout `DIR` into `runs/signoff/` | `runs/signoff/` |
| `make datasheet` | `doc/datasheet.md` and its plots from the records in `runs/`, with the tail currents at the replica crossing simulated at ss and ff | `doc/datasheet.md` |

While you work on one bench, run it alone at one corner with `signoff sim signoff/khaps.toml macro --corner tt -j 2`. The benches, their sequences and figures are described in `doc/benches.rst`, their step settings in `doc/bench_settings.rst`, and their CPU time in CI in `doc/cpu_time.rst`. The retention mode is described in `doc/retention.rst`.

## Files

| Block | File | Ports | Content |
|---|---|---|---|
| bitcell | spice/bitcell.sp | bl blb wl vdd vssa vss | 6T cell, cell ratio 2, pull-up ratio 0.5 by W/L, pull-downs on the source line vssa, junctions of the drawn cell. |
| refcell | spice/refcell.sp | bl blb wl vdd vssa vss | Replica bitcell, the bitcell with qb strapped to VDD, so that an open access device pulls bl. |
| array | spice/array.sp | bl0..15 blb0..15 wl0..15 rwl rbl rblb vdd vssa vss | 256 cells, the replica row (access gates only, on rwl) and the 16-cell replica column (the four next to the replica row on rwl). Typed out by spice/gen_array.py, drawn by layout/array.py. |
| replica | spice/replica.sp | rbl rblb pch_b rdl vdd vss | The replica column's periphery: its precharge, and a copy of the mux, write driver and sense amplifier as the data-line load, the copy unbiased with a gate load in place of its pair's. |
| predecode | spice/predecode.sp | a0 a1 en p0..p3 vdd vss | Static 2-to-4 predecoder, NAND3 with en next to the output. |
| wldriver | spice/wldriver.sp | pa pb wl vdd vss | NAND2 and wordline inverter. |
| rowdec | spice/rowdec.sp | ra2..5 wl_en ret_hold wl0..15 rwl vdd vss | Predecoders, 16 drivers, the seventeenth replica driver, and an always-on clamp on each of the 17 wordlines. |
| precharge | spice/precharge.sp | bl blb pch_b vdd | Two PMOS to VDD and an equaliser. |
| colmux | spice/colmux.sp | bl0..3 blb0..3 cs0..3 cs0_b..cs3_b dl dlb vdd vss | 4:1 transmission gates. |
| writedrv | spice/writedrv.sp | dl dlb d wp vdd vss | NMOS pull-down stacks gated by the data and wp. |
| senseamp | spice/senseamp.sp | dl dlb pae sae ret_hold q vdd vss | Resistor-referenced mirror, two-stage preamplifier, latch, hold latch with its reset from ret_hold, and Q driver. |
| colslice | spice/colslice.sp | bl0..3 blb0..3 pch_b cs0..3 cs0_b..cs3_b wp d pae sae ret_hold q vdd vss | Four precharge units, mux, write driver and sense amplifier. Drawn by layout/colslice.py. |
| testslice | spice/testslice.sp | pch_b cs0..3 cs0_b..cs3_b wp d pae sae ret_hold q wl0..15 vdd vssa vss | Test layout of one slice under its four array columns (spice/array4.sp), checked in `signoff/testslice.toml` alone. Placed by layout/testslice.py. |
| dff | spice/dff.sp | d clk q vdd vss | Static transmission-gate master-slave flip-flop. |
| control | spice/control.sp | clk_b ce we a0..5 d0..3 ret_hold ra2..5 d_reg0..3 cs0..3 cs0_b..cs3_b rdl rwl_far pch_n wl_en pae sae wp vdd vss | Clock buffer after the always-on first stage, input registers, self-resetting cycle flip-flop cleared by ret_hold, precharge release, wordline enable, preamplifier enable from the clock edge, replica detect, the RC sense wait, sense enable for reads outside retention and write pulse, column select. |
| retention | spice/retention.sp | ret vddp pch_n ret_hold foot_on head_small_b head_main_b pch_b vdd vss | Always-on retention control: ret_hold and its wake delay, the footer and header gate drives, and the precharge line's buffer. |
| switches | spice/switches.sp | foot_on head_small_b head_main_b vssa vddp vdd vss | Footer and diode clamp on the cells' source line, small header stack and main header of the gated supply vddp. |
| isogate | spice/isogate.sp | in hold out vdd vss | Always-on input isolation gate, output low while hold is high. |
| isolation | spice/isolation.sp | clk ce we a0..5 d0..3 ret_hold clk_b ce_i we_i a0_i..a5_i d0_i..d3_i q0..3 vdd vss | The clock's first stage as a NOR with ret_hold, an isolation gate on every other input, and a Q clamp on each output. |
| khaps | spice/khaps.sp | the macro ports | Top level with the control wire estimates outside the slices. The array is on VDD with its source line vssa behind the footer, the rest of the periphery on vddp behind the header. |

| Part | File | Content |
|---|---|---|
| model | model/khaps.sv | Real-number SystemVerilog model of the macro, with the macro's ports, a setup and hold check, and seven block figures as parameters (`doc/model.rst`). |
| model bench | benches/model.py | Measures the block figures at a corner, runs March C- and a far-word read on the model, and the same read on the transistor macro. |
| self-test | rtl/march_c.sv | March C- controller, synthesisable, launching the macro inputs from falling-edge registers (`doc/bist.rst`). |
| self-test benches | tests/bist/ | The controller around the model with planted stuck cells and a late-launch case, and its reset test. |
| flow | flow/ | One script and its configuration, constraints and reports for the stock OpenROAD flow on sg13g2_stdcell. |

Every file in `spice/` is hand-written except `array.sp` and `array4.sp` (the four columns of the test layout), which `spice/gen_array.py` types out. The bench decks `benches/macro.sp`, `address.sp`, `standby.sp`, `standby_settled.sp` and `mc_rw.sp`, and their vector files, are written by `benches/gen_macro.py` and `benches/gen_mc_rw.py`, `benches/gen_mc.py` writes `mc.sp` for `make mc`, `benches/gen_bias.py` writes the bias deck `benches/bias.sp` from the macro deck, `benches/gen_array_read.py` writes the array's deck `array_read.sp`, `benches/gen_testslice_rw.py` the test layout's deck `testslice_rw.sp`, `benches/gen_retention.py` the retention decks `retention.sp`, `retention_clk.sp`, `retention_vssa.sp`, `retention_margin.sp` and `wake.sp`, `benches/gen_breakdown.py` the breakdown decks `breakdown_standby.sp` and `breakdown_read.sp`, and `benches/gen_corners.py` writes the decks of `make corners`. `benches/offset.sp` and `benches/noise.sp` are hand-written. `benches/measure_macro.py` measures the macro and address runs. `layout/colslice.py` draws the slice, `layout/array.py` the bitcell, the array and the four columns of the test layout, `layout/testslice.py` places the slice under those four columns, and `layout/rules.py` measures two of the kit's rules on each (`doc/layout_rules.rst`). `tests/` holds the tests of the scripts and the planted faults.

## Cycle

At the rising clock edge the registers capture the inputs. When the cycle flip-flop's master holds CE high, `pae` rises straight from the buffered clock, and the cycle flip-flop sets `act`, which releases precharge (`pch_b` high) and keeps `pae` up after CLK falls. `wl_en` follows four stages after `act`, once the row address has settled in the predecoders. The selected wordline and the replica wordline rise through identical gates. When the replica data line `rdl` falls through mid-rail, the detector drives 70 um of rppd into a PMOS gate capacitor, a copy of the time constant of the preamplifier's rppd loads and the gates that they drive, and the inverter on that node raises `done`. In a read, `done` and the registered read command fire `sae`, and the latch sets the hold latch and Q. One stage after `done`, `pae` falls in reads and writes alike, so the preamplifiers draw current only around the sense. Three stages after `done` the cycle flip-flop is cleared, which ends `wl_en` and the write pulse `wp`. Precharge returns once the replica wordline has fallen.

The copy's delay is flat over temperature while the preamplifier is slowest cold, so the wait is sized at -40 C and the hot corners keep a larger split.

## Access budget

The project's budget for a read at ss, 1.08 V, into 20 fF, against the stages of the far word's read (row 15, Q falling) in the `macro` decks of the CI run of dc7eb93 at ss, run again with the control's detect, done and sae_n nodes saved and nothing else changed. Each stage ends where its signal crosses half the supply.

| Stage | Budget | -40 C | 85 C |
|---|---|---|---|
| CLK buffer, register clock to output, predecode, wl_en | 0.85 ns | 0.86 ns | 0.88 ns |
| wordline driver and wordline, to the far end of the replica row | 0.50 ns | 0.50 ns | 0.53 ns |
| replica data line to mid-rail and the detect | 0.42 ns | 0.55 ns | 0.56 ns |
| preamplifier wait, the RC copy, to done | 0.80 ns | 0.52 ns | 0.50 ns |
| sae gate and driver | 0.12 ns | 0.26 ns | 0.28 ns |
| latch, hold latch and Q driver, Q falling | 0.61 ns | 0.56 ns | 0.57 ns |
| total | 3.30 ns | 3.25 ns | 3.31 ns |

The wait is shorter than its entry and the detect and the sae driver longer. The wait is sized by the split at ff, 1.32 V, -40 C with high-resistance rppd, where the preamplifier's gain is highest, not by the budget (`doc/design_notes.rst`). The sae driver charges the sae line and four latch tails across the slices.

## Open items

The retention mode misses four of its targets, each after the attempts in `doc/retention.rst`, "Targets", and each stays in `signoff/pending`. The project's rows and the specification's are met. The retention current at ff, 1.32 V, 85 C under mismatch is 0.215 to 0.221 uA against the 0.2 uA target and the 0.1 uA goal (`retention_current_target`); about 0.12 uA of it is the array's own leakage and about 0.06 uA the off header. The access time at ss, 1.08 V, 85 C with the footer and header in the path is 3.56 ns against 3.45 ns (`access_header_target`), 3.53 ns before the sense-wait capacitor grew for the split at the high-gain crossing; a 2000 um header trial gave 3.42 ns at about ten times the retention current. Settled standby under mismatch in normal mode is 0.893 to 0.924 uA against 0.8 uA (`standby_trim_target`), after the PMOS trims of `doc/retention.rst`, "Normal standby", which brought the figure back to that before the mode but not under it; about 0.37 uA of it is the array's own leakage. The split at ff, 1.32 V, -40 C with high-resistance rppd is 49.2 mV against 55 mV (`split_crossing_target`), with the sense wait's capacitor grown from 0.6 to 0.7 um2 after it had fallen to 47.6 mV, under the 48 mV limit (`doc/design_notes.rst`, "Split under its limit at the high-gain crossing"), and after three circuit attempts in `doc/design_notes.rst`, "Split at the high-gain crossing", each of which cost access time: a skewed detector gave 55.4 mV and 3.74 ns, a wider detector NMOS 54.0 mV and 3.65 ns, and the skewed detector with a larger wait capacitor 54.2 mV and 3.70 ns.

The sense timing's own targets of 3.3 ns for access at ss, 1.08 V and 3.0 pJ for energy per read at tt are missed with the retention mode in the path: 3.47 ns at -40 C and 3.56 ns at 85 C (3.27 and 3.34 ns before the mode, CI run of 89a8087), and 3.12 pJ (2.91 pJ before). The specification's rows, 5.0 ns with its 4.0 ns stretch and 5 pJ, are met.

The whole macro's retention operating point does not converge at ss, 1.08 V, -40 C, so the `retention` and `retention_clk` benches run at ff, where their rows are judged, and at the other corners where they converge. The vssa ceiling is judged at every corner on the array and its switches alone (`doc/design_review.rst`, R4), the datasheet leaves the retention current at ss out, and `retention_clk` gives no value at the slow crossings of `make crossings`. A 20 ns transient operating point converges there but leaves the state unsettled (0.027 uA after 20 ns in 100 ps steps, 0.081 uA after 2 ns in 10 ps steps, run by hand at ss), so it is not used for these benches.

CI took more than the 180 CPU-minutes that the project allows (`ci_cpu_budget`, `doc/cpu_time.rst`). The CI run of 95b7392 took 285.9 CPU-minutes (283 min 28 s of user time and 2 min 29 s of system time) and 3142 s of wall time on eight cores, with `make crossings JOBS=3` beside it, which would take about 143 minutes on two cores, past the 120 after which a CI run stops. The CI run of 171abdb, whose benches differ only in the sense-wait capacitor, took 252.6 CPU-minutes with `make crossings JOBS=2` beside it, so the same work varied by about 13 % between two runs on this machine. Part of the growth over the 169.9 CPU-minutes of the run of 89a8087 appears to come from the machine rather than the design: a copy of commit 566fb1d, the last before the mode, took 638 s of user time for its `macro` run at tt with its two 1.08 V points, run beside the same call on the tree of bbbd683 (700 s), where the same three runs of commit 177b4d1 had taken 481 s in the side-by-side of `doc/cpu_time.rst`. The mode's own benches (`retention`, `retention_clk`, `retention_vssa`, `retention_margin`, `wake` and the planted fault on isolation) took about 22 CPU-minutes in each of the two runs. `mc_rw` was cut by about a third per run before the mode's rows were added (`doc/bench_settings.rst`, "Cut ahead of the retention rows"), its new start from a transient operating point adds about 12 % of its iterations back, and no further cut was measured.

`make mc` runs on the final design, with the loads of the drawn array lumped into `benches/mc.sp` (`doc/bench_settings.rst`). Each sample writes and reads back both values in all 31 cells of row 15 and column 15 with all four slices. Its netlists changed with the retention mode, so none of the 86 samples in `runs/mc_samples.tsv` (netlist hash d917c520ff38, 42 at -40 C and 44 at 85 C, seeds of `SEED=1`, none with a failure) carry over, and no sample has run on the present netlists. `runs/mc.md` is written from the record. A sample cost about 12.1 CPU-minutes on the earlier netlists, so the 200 samples take about 40 CPU-hours, over the 16 that the project allows. The step settings, the lumped loads and a count of the deck's time points (`doc/bench_settings.rst`) leave no cut that closes that gap, so the cost stays as `mc_cost` in `signoff/pending`. `runs/mc_first_178.md` keeps the figures of the 178 samples run on the earlier sense timing. Commit `runs/mc_samples.tsv` as it grows, since `make mc` on any machine resumes from it and runs only the pairs that it lacks for the netlists in the tree. To run a pair again, delete its lines. The item stays as `mc_all_cells` in `signoff/pending` until all 200 samples are recorded for one hash with zero failures. `.ci/run` prints the pending list before it starts.

`make tt` and `make corners` have not been run on the retention mode's design, and `make breakdown` describes the design before the mode, whose breakdown sized the header (`doc/breakdown.rst`).

The tail currents are not within 5 % of their final value at the replica crossing at ff, and with the retention mode no longer at ss either. The bias bench of `make datasheet` on commits 1974bc9 and 8980977, whose circuit is that of 95b7392, gives 87.7 % for stage one and 93.5 % for stage two at ff, 1.32 V, 85 C, where pae rises only 0.53 ns before the crossing, and 94.9 % and 95.7 % at ss, 1.08 V, -40 C (`doc/datasheet.md`), against 90.8 % and 97.0 % at ff and 97.1 % and 98.6 % at ss before the mode (commit c7afb6e). The cause of the drop with the mode was not measured, and no change has been tried. The mirror gate settles with a time constant of about 0.11 ns at ff on the drawn slice. The changes made are pae from the clock edge and mirror units of a fifth the gate area with a shorter reference, and the figures above are for both together. The wait copies stage one's RC, so the split row, not the bias, decides when sae fires. A kick on the mirror gate from the control is not built (`doc/design_notes.rst`, "Bias behind the replica at ff"). At ff the split is 91.0 mV at 85 C and 63.8 mV at -40 C (1.08 V, CI run of 95b7392), so the shortfall does not reach the split row.

The least stage-one drop, 143.8 mV at ss with low-resistance rppd (`runs/crossings.md`), is under the 150 mV that the plan aims at, and the smaller mirror spreads the stage-one drop under mismatch, so the least stage-one pair margin over 100 samples at ff is about 31 mV (`doc/design_notes.rst`). Neither is a row, and the offset rows hold.

The planted faults are `tests/faults/sae_without_read_gate.patch`, which ties the read input of the sae gate to VDD so that Q takes the written data in a write (function_tt must fail), `tests/faults/write_pulse_driver_long_l.patch`, which draws the write pulse's driver with ten times its channel length so that the far cell's write outlasts the pulse (march_on_model must fail), `tests/faults/march_c_down_element_numbering.patch`, which makes a down element of the March run the wrong way (bist_bench must fail), `tests/faults/data_input_without_isolation.patch`, which leaves D0 without its always-on isolation gate so that D0 held high feeds the collapsed periphery through its register's input (retention_clk must fail), and `tests/faults/layout_missing_via.patch` (LVS of the slice must fail). All five failed as they must in the run of 95b7392.

The limits files of the array and the test layout, `signoff/array.limits.toml` and `signoff/testslice.limits.toml`, hold the slice's three corners and are not in the lock yet, so `signoff` notes that their limits are the configurations' own. Their rows, `far_split` and `testslice_rw`, are the project's.
