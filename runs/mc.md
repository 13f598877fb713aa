# make mc

Written by `benches/summarise_mc.py` from `runs/mc_samples.tsv`, the last step of `make mc`. The section on the first 178 samples is copied from `runs/mc_first_178.md`.

The run writes and reads back both values in every cell of row 15 and column 15 (31 cells, the 19 words 3, 7, ..., 59 and 60 to 63) under fixed-seed mismatch, at ss, 1.08 V, -40 and 85 C. The deck `benches/mc.sp` is written by `benches/gen_mc.py`. All four column slices are present and extracted from the drawn layout, and the control, the row decoder, the replica and the 31 cells are transistors. The other 225 cells, the replica cells held off and the replica decoder's unused outputs are lumped loads. After one idle cycle and one unjudged read of word 63, every word is written with the complement of its starting data, all 19 are read back, then every word is written back and read again, 78 cycles at 100 MHz. Every input holds its value only from 1.0 ns before to 0.5 ns after the rising edge.

Each pair of samples is one `signoff sim benches/mc.toml mc offset --corner ss --at vdd=1.08 --at temp=T --samples 2 --seed X -j 1` call, because the command takes no fewer than two samples. Sign-off gives them ngspice seeds X0001 and X0002, and SEED=1 runs X from 1 to 50. The same seeds are used at both temperatures. The offset bench (`benches/offset.sp`) runs in the same call with the same seeds, but on a deck of its own with one slice, so its mismatch draws are a separate draw with the same seeds, not those of the mc deck's slices. The call judges the configuration's offset rows on its two offset samples alone, so it exits 1 when those two lie far apart. The record takes no verdict from that exit and gives the offset sigma over all samples below. The deck integrates with the trapezoidal rule, trtol 3 and a 1 ns step ceiling, which `doc/bench_settings.rst` compares with a 10 ps Gear reference.

## Record

Each sample that finishes adds one line to `runs/mc_samples.tsv`, with its seed, temperature, source commit, netlist hash and figures. `make mc` runs a pair again only when the record lacks one of its two samples for the netlists as they are, so a run on another machine resumes from the committed record. The hash covers `benches/mc.sp`, `benches/offset.sp`, `layout/colslice.py`, `spice/bitcell.sp`, `spice/colmux.sp`, `spice/colslice.sp`, `spice/control.sp`, `spice/dff.sp`, `spice/precharge.sp`, `spice/predecode.sp`, `spice/senseamp.sp`, `spice/wldriver.sp` and `spice/writedrv.sp`.

The netlists of this page have the hash `d917c520ff38`. The record holds 86 lines for them, and 0 lines of other netlists.

Source commit of the samples: 0200886, 12ca235, 1c899b2, 4d0d6fc, 51a6f09, 5a3d3d2, 6e9f488, 7e27d46, 886b09b, 95065e5, b21fdae, b70ec79, b863c67, cc44cf3.

## Failures

A wrong bit is a judged output that is not at its expected level throughout the window from 0.4 to 0.1 ns before the next rising edge. A cell has lost its data when its level at the end of a cycle that does not write it differs from its level at the end of the cycle before. A write fails when its cell does not cross half VDD between the rise and the fall of wp, or does not hold the new value at the end of the cycle.

114 of 200 samples are missing.

| Temperature | Samples done | Missing | Runs that stopped | Failing samples | Wrong bits read back | Cells that lost data | Writes that did not flip in the pulse |
|---|---|---|---|---|---|---|---|
| -40 C | 42 of 100 | 58 | 0 | 0 | 0 | 0 | 0 |
| 85 C | 44 of 100 | 56 | 0 | 0 | 0 | 0 | 0 |

## Margins

Each figure is the worst of one sample, and the table gives its worst, mean and sigma over the samples. A write is timed from the rise of wp to the cell's crossing of half VDD, and fails when that crossing comes no earlier than the fall of wp, so its distance is the mean of the least margin (the pulse's width less the write time, in the same write of the same sample) over its sigma. A read fails when the data-line split at sae is smaller than the sense amplifier's offset, so that distance is the mean split less the mean offset's magnitude, over the root sum of the split's and the offset's sigmas. The preamplifier's output split at sae fails at zero, and the latch's own offset behind it is not measured here. Splits are signed, so a split the wrong way is negative.

| Figure | Temperature | Worst | Mean | Sigma | Sigmas from failure |
|---|---|---|---|---|---|
| far cell write (ns) | -40 C | 0.490 | 0.470 | 0.011 |  |
| far cell write (ns) | 85 C | 0.509 | 0.489 | 0.011 |  |
| slowest write of any cell (ns) | -40 C | 0.517 | 0.493 | 0.011 |  |
| slowest write of any cell (ns) | 85 C | 0.537 | 0.510 | 0.010 |  |
| narrowest write pulse (ns) | -40 C | 2.329 | 2.380 | 0.026 |  |
| narrowest write pulse (ns) | 85 C | 2.338 | 2.385 | 0.024 |  |
| far cell write margin (ns) | -40 C | 1.863 | 1.914 | 0.029 | 66.4 |
| far cell write margin (ns) | 85 C | 1.850 | 1.900 | 0.025 | 74.7 |
| least write margin of any cell (ns) | -40 C | 1.834 | 1.890 | 0.028 | 67.0 |
| least write margin of any cell (ns) | 85 C | 1.825 | 1.877 | 0.025 | 75.2 |
| split on dl and dlb at sae (mV) | -40 C | 290.3 | 332.0 | 19.8 | 16.5 |
| split on dl and dlb at sae (mV) | 85 C | 308.3 | 343.4 | 17.1 | 19.2 |
| preamplifier output split at sae (mV) | -40 C | 211.2 | 271.3 | 31.1 | 8.7 |
| preamplifier output split at sae (mV) | 85 C | 193.8 | 232.9 | 20.5 | 11.4 |

## Sense offset

| Temperature | Offset runs | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| -40 C | 42 | -0.30 | 3.84 |
| 85 C | 44 | -0.91 | 4.98 |

## CPU time

The 86 samples took 17.35 CPU-hours, counting half of each sign-off call's user plus system time to each of its two samples. A call's time covers every process that it waited for: the extraction of the slice, both mc runs and the three offset runs. That is 12.11 CPU-minutes a sample.

- At -40 C, 42 samples took 12.65 CPU-minutes each on average.
- At 85 C, 44 samples took 11.58 CPU-minutes each on average.

## The first 178 samples

The first run of `make mc SEED=1` finished 178 of its 200 samples, 90 at -40 C and 88 at 85 C, on commits 156caab and 8ab871e, before the record existed. Their result files were lost with the machine that ran them, so `runs/mc_samples.tsv` has no line for them and only the figures below remain. The netlists of both commits have the hash `90cfaa1a0251` under the record's rule. The run stopped at 178 because the sense timing then changed (pae from the clock edge and sense enable after the RC copy), and all 200 samples are to run once on the final design.

None of the 178 samples failed.

| Temperature | Samples done | Missing | Runs that stopped | Failing samples | Wrong bits read back | Cells that lost data | Writes that did not flip in the pulse |
|---|---|---|---|---|---|---|---|
| -40 C | 90 of 100 | 10 | 0 | 0 | 0 | 0 | 0 |
| 85 C | 88 of 100 | 12 | 0 | 0 | 0 | 0 | 0 |

The margins and the sense offset follow the definitions above.

| Figure | Temperature | Worst | Mean | Sigma | Sigmas from failure |
|---|---|---|---|---|---|
| far cell write (ns) | -40 C | 0.513 | 0.478 | 0.012 |  |
| far cell write (ns) | 85 C | 0.520 | 0.489 | 0.011 |  |
| slowest write of any cell (ns) | -40 C | 0.537 | 0.502 | 0.012 |  |
| slowest write of any cell (ns) | 85 C | 0.546 | 0.513 | 0.011 |  |
| narrowest write pulse (ns) | -40 C | 2.777 | 2.839 | 0.023 |  |
| narrowest write pulse (ns) | 85 C | 3.147 | 3.205 | 0.023 |  |
| far cell write margin (ns) | -40 C | 2.308 | 2.367 | 0.026 | 92.0 |
| far cell write margin (ns) | 85 C | 2.669 | 2.722 | 0.025 | 108.0 |
| least write margin of any cell (ns) | -40 C | 2.272 | 2.340 | 0.025 | 93.8 |
| least write margin of any cell (ns) | 85 C | 2.632 | 2.694 | 0.024 | 112.5 |
| split on dl and dlb at sae (mV) | -40 C | 496.9 | 600.9 | 27.5 | 21.5 |
| split on dl and dlb at sae (mV) | 85 C | 624.5 | 689.4 | 17.7 | 37.3 |
| preamplifier output split at sae (mV) | -40 C | 291.6 | 342.3 | 16.2 | 21.1 |
| preamplifier output split at sae (mV) | 85 C | 279.4 | 317.1 | 11.3 | 28.0 |

| Temperature | Offset runs | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| -40 C | 90 | -1.02 | 4.17 |
| 85 C | 88 | -2.24 | 5.01 |

The 89 sign-off calls that finished took 37.18 CPU-hours, user plus system time of each call and every process it waited for. That is 12.53 CPU-minutes a sample, 12.99 at -40 C over 45 calls and 12.07 at 85 C over 44 calls.
