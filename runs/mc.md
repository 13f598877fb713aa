# make mc

Written by `benches/summarise_mc.py` from the result files in `build/mc`, the last step of `make mc`.

The run writes and reads back both values in every cell of row 15 and column 15 (31 cells, the 19 words 3, 7, ..., 59 and 60 to 63) under fixed-seed mismatch, at ss, 1.08 V, -40 and 85 C. The deck `benches/mc.sp` is written by `benches/gen_mc.py`. All four column slices are present and extracted from the drawn layout, and the control, the row decoder, the replica and the 31 cells are transistors. The other 225 cells, the replica cells held off and the replica decoder's unused outputs are lumped loads. After one idle cycle and one unjudged read of word 63, every word is written with the complement of its starting data, all 19 are read back, then every word is written back and read again, 78 cycles at 100 MHz. Every input holds its value only from 1.0 ns before to 0.5 ns after the rising edge.

Each sample is one `signoff sim benches/mc.toml mc offset --corner ss --at vdd=1.08 --at temp=T --samples 2 --seed X -j 1` call, which runs two samples, because the command takes no fewer. Sign-off gives them ngspice seeds X0001 and X0002, and SEED=1 runs X from 1 to 50. The same seeds are used at both temperatures. The offset bench (`benches/offset.sp`) runs in the same call with the same seeds, but on a deck of its own with one slice, so its mismatch draws are a separate draw with the same seeds, not those of the mc deck's slices. The call judges the configuration's offset rows on its two offset samples alone, so it exits 1 when those two lie far apart. The record takes no verdict from that exit and gives the offset sigma over all samples below. A pair runs again whole on the next `make mc` when either of its samples has no result file, for example after an interruption. The deck integrates with the trapezoidal rule, trtol 3 and a 1 ns step ceiling, which `doc/bench_settings.rst` compares with a 10 ps Gear reference.

Source commit of the samples: 156caab, 8ab871e.

## Failures

A wrong bit is a judged output that is not at its expected level throughout the window from 0.4 to 0.1 ns before the next rising edge. A cell has lost its data when its level at the end of a cycle that does not write it differs from its level at the end of the cycle before. A write fails when its cell does not cross half VDD between the rise and the fall of wp, or does not hold the new value at the end of the cycle.

22 of 200 samples are missing.

| Temperature | Samples done | Missing | Runs that stopped | Failing samples | Wrong bits read back | Cells that lost data | Writes that did not flip in the pulse |
|---|---|---|---|---|---|---|---|
| -40 C | 90 of 100 | 10 | 0 | 0 | 0 | 0 | 0 |
| 85 C | 88 of 100 | 12 | 0 | 0 | 0 | 0 | 0 |

## Margins

Each figure is the worst of one sample, and the table gives its worst, mean and sigma over the samples. A write is timed from the rise of wp to the cell's crossing of half VDD, and fails when that crossing comes no earlier than the fall of wp, so its distance is the mean of the least margin (the pulse's width less the write time, in the same write of the same sample) over its sigma. A read fails when the data-line split at sae is smaller than the sense amplifier's offset, so that distance is the mean split less the mean offset's magnitude, over the root sum of the split's and the offset's sigmas. The preamplifier's output split at sae fails at zero, and the latch's own offset behind it is not measured here. Splits are signed, so a split the wrong way is negative.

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

## Sense offset

| Temperature | Offset runs | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| -40 C | 90 | -1.02 | 4.17 |
| 85 C | 88 | -2.24 | 5.01 |

## CPU time

The 89 calls that finished took 37.18 CPU-hours (user plus system time of each sign-off call and every process it waited for: the extraction of the slice, both mc runs and the three offset runs). That is 12.53 CPU-minutes a sample.

- At -40 C, 45 calls took 12.99 CPU-minutes a sample.
- At 85 C, 44 calls took 12.07 CPU-minutes a sample.
