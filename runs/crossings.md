# make crossings

Each bench was run once without mismatch, outside CI, at the crossings of the specification's ranges in `benches/crossings.toml`, with `make crossings JOBS=3` on commit dc7eb93. The column slice is the extracted one. The macro bench also runs at 1.08 V and both ends of the temperature range at each crossing, because its access and split rows ask for them, and the noise bench runs at both supplies and both temperatures for the project's `split_ceiling` row. Every call exited 0, no wrong bit was read, no mc_rw run failed and no row was missed.

| Crossing | Devices, rppd | Supply, temperature |
|---|---|---|
| ss_cold_high | ss, wcs | 1.32 V, -40 C |
| ff_hot_low | ff, bcs | 1.08 V, 85 C |
| ss_res_low | ss, bcs | 1.08 V, -40 C |
| ff_res_high | ff, wcs | 1.32 V, 85 C |
| ss_res_low_cold_high | ss, bcs | 1.32 V, -40 C |
| ff_res_high_cold_high | ff, wcs | 1.32 V, -40 C |
| sf_res_low_cold_high | sf, bcs | 1.32 V, -40 C |
| fs_res_high_cold_high | fs, wcs | 1.32 V, -40 C |

## Column slice (offset and noise)

The ceiling is the fully steered stage-two output over the preamplifier's gain at the crossing's own supply and temperature.

| Crossing | Offset without mismatch (mV) | Stage-one gain | Stage-one drop (mV) | Stage-one margin (mV) | Stage-two margin (mV) | Noise (mV rms) | Ceiling (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | -0.69 | 4.07 | 245.3 | 290.8 | 287.1 | 0.27 | 72.3 |
| ff_hot_low | -1.63 | 2.56 | 208.8 | 156.4 | 146.7 | 0.51 | 119.8 |
| ss_res_low | -0.69 | 2.94 | 138.9 | 381.8 | 318.6 | 0.37 | 76.9 |
| ff_res_high | -1.16 | 2.69 | 326.9 | 56.5 | 131.5 | 0.42 | 107.7 |
| ss_res_low_cold_high | -0.69 | 3.78 | 229.6 | 306.9 | 295.4 | 0.29 | 81.5 |
| ff_res_high_cold_high | -0.69 | 4.33 | 313.1 | 129.0 | 179.2 | 0.24 | 67.2 |
| sf_res_low_cold_high | -0.69 | 3.86 | 247.3 | 266.3 | 267.6 | 0.28 | 81.7 |
| fs_res_high_cold_high | -0.69 | 4.24 | 292.1 | 174.3 | 206.7 | 0.25 | 70.6 |

The smallest pair margin is 56.5 mV, at ff devices with high-resistance rppd and 85 C, where the stage-one drop is largest (326.9 mV). The smallest stage-one drop is 138.9 mV, at ss devices with low-resistance rppd and 1.08 V, under the 150 mV that the plan aims at, so the stage-one gain there is 2.94. The smallest ceiling is 67.2 mV, at ff devices with high-resistance rppd, -40 C and 1.32 V, where the preamplifier's gain is highest.

## Whole macro (macro)

| Crossing | Supply, temperature | Errors | Access (ns) | Split (mV) | Preamplifier lag (ns) | Energy per read (pJ) |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.32 V, -40 C | 0 | 2.04 | 56.6 | 0.65 | 3.46 |
| ss_cold_high | 1.08 V, -40 C | 0 | 3.25 | 60.5 | 0.72 | 2.39 |
| ss_cold_high | 1.08 V, 85 C | 0 | 3.31 | 91.4 | 0.57 | 2.43 |
| ff_hot_low | 1.08 V, 85 C | 0 | 2.22 | 95.7 | 0.43 | 2.52 |
| ff_hot_low | 1.08 V, -40 C | 0 | 2.17 | 66.3 | 0.50 | 2.46 |
| ss_res_low | 1.08 V, -40 C | 0 | 3.19 | 66.6 | 0.55 | 2.45 |
| ss_res_low | 1.08 V, 85 C | 0 | 3.25 | 98.8 | 0.47 | 2.49 |
| ff_res_high | 1.32 V, 85 C | 0 | 1.69 | 91.5 | 0.45 | 3.68 |
| ff_res_high | 1.08 V, -40 C | 0 | 2.22 | 57.6 | 0.66 | 2.41 |
| ff_res_high | 1.08 V, 85 C | 0 | 2.28 | 85.0 | 0.53 | 2.46 |
| ss_res_low_cold_high | 1.32 V, -40 C | 0 | 1.99 | 66.7 | 0.49 | 3.53 |
| ff_res_high_cold_high | 1.32 V, -40 C | 0 | 1.56 | 50.3 | 0.61 | 3.57 |
| sf_res_low_cold_high | 1.32 V, -40 C | 0 | 1.77 | 64.8 | 0.49 | 3.55 |
| sf_res_low_cold_high | 1.08 V, -40 C | 0 | 2.69 | 67.2 | 0.54 | 2.43 |
| sf_res_low_cold_high | 1.08 V, 85 C | 0 | 2.73 | 97.4 | 0.46 | 2.47 |
| fs_res_high_cold_high | 1.32 V, -40 C | 0 | 1.76 | 53.9 | 0.61 | 3.50 |
| fs_res_high_cold_high | 1.08 V, -40 C | 0 | 2.62 | 61.0 | 0.65 | 2.41 |
| fs_res_high_cold_high | 1.08 V, 85 C | 0 | 2.68 | 90.2 | 0.52 | 2.46 |

The 1.08 V runs of ss_res_low_cold_high and ff_res_high_cold_high are the same circuits as those of ss_res_low and ff_res_high, and gave the same figures, so they are not repeated. The smallest split is 50.3 mV, at ff devices with high-resistance rppd, -40 C and 1.32 V, against the 48 mV limit. There the preamplifier's gain is 10.8 and the wait, which shortens with the fast devices, sets the figure (`doc/design_notes.rst`, "Sense wait set by gate delays"). The worst access time is 3.31 ns, at ss, 1.08 V, 85 C.

## Critical row and column (mc_rw)

| Crossing | Failures | Far-cell write from the clock edge (ns) | Split on dl and dlb at sae (mV) | Preamplifier output at sae (mV) |
|---|---|---|---|---|
| ss_cold_high | 0 | 1.00 | 671.6 | 493.7 |
| ff_hot_low | 0 | 1.14 | 501.4 | 317.1 |
| ss_res_low | 0 | 1.64 | 434.4 | 294.2 |
| ff_res_high | 0 | 0.82 | 676.0 | 431.6 |
| ss_res_low_cold_high | 0 | 1.00 | 623.9 | 482.0 |
| ff_res_high_cold_high | 0 | 0.74 | 748.8 | 535.5 |
| sf_res_low_cold_high | 0 | 0.88 | 630.4 | 494.3 |
| fs_res_high_cold_high | 0 | 0.85 | 747.3 | 543.7 |

The far-cell write time is the later of the two writes, from the clock edge to the cell node crossing half VDD.
