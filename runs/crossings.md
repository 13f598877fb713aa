# make crossings

Each bench was run once without mismatch, outside CI, at the crossings of the specification's ranges in `benches/crossings.toml`, with `make crossings JOBS=3` on commit 5941a24 (macro, mc_rw and noise) and with `signoff sim benches/crossings.toml offset --corner NAME --samples 0` on commit 98ce93e (offset, after its deck changed). The column slice is the extracted one. The macro bench also runs at 1.08 V and both ends of the temperature range at each crossing, because its access and split rows ask for them. Nothing failed and no row was missed, except the access stretch, which is a stretch row.

| Crossing | Devices, rppd | Supply, temperature |
|---|---|---|
| ss_cold_high | ss, wcs | 1.32 V, -40 C |
| ff_hot_low | ff, bcs | 1.08 V, 85 C |
| ss_res_low | ss, bcs | 1.08 V, -40 C |
| ff_res_high | ff, wcs | 1.32 V, 85 C |

## Column slice (offset and noise)

| Crossing | Offset without mismatch (mV) | Stage-one gain | Stage-one drop (mV) | Stage-one margin (mV) | Stage-two margin (mV) | Noise (mV rms) |
|---|---|---|---|---|---|---|
| ss_cold_high | -0.69 | 4.06 | 244.7 | 291.4 | 283.3 | 0.27 |
| ff_hot_low | -1.63 | 2.53 | 203.4 | 162.1 | 135.6 | 0.51 |
| ss_res_low | -0.69 | 3.08 | 150.9 | 369.2 | 310.8 | 0.36 |
| ff_res_high | -1.16 | 2.85 | 300.5 | 83.0 | 115.9 | 0.41 |

The smallest pair margin is 83 mV, at ff devices with high-resistance rppd, where the stage-one drop is largest (300.5 mV).

## Whole macro (macro)

| Crossing | Supply, temperature | Errors | Access (ns) | Split (mV) | Preamplifier lag (ns) | Energy per read (pJ) |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.32 V, -40 C | 0 | 2.49 | 59.7 | 1.02 | 4.00 |
| ss_cold_high | 1.08 V, -40 C | 0 | 3.93 | 64.0 | 1.21 | 2.92 |
| ss_cold_high | 1.08 V, 85 C | 0 | 4.35 | 105.1 | 1.02 | 3.14 |
| ff_hot_low | 1.08 V, 85 C | 0 | 3.05 | 114.1 | 0.74 | 3.23 |
| ff_hot_low | 1.08 V, -40 C | 0 | 2.70 | 71.7 | 0.83 | 3.00 |
| ss_res_low | 1.08 V, -40 C | 0 | 3.93 | 71.1 | 0.97 | 3.10 |
| ss_res_low | 1.08 V, 85 C | 0 | 4.36 | 111.9 | 0.86 | 3.33 |
| ff_res_high | 1.32 V, 85 C | 0 | 2.27 | 102.6 | 0.77 | 4.36 |
| ff_res_high | 1.08 V, -40 C | 0 | 2.70 | 60.9 | 1.02 | 2.83 |
| ff_res_high | 1.08 V, 85 C | 0 | 3.05 | 102.2 | 0.88 | 3.05 |

The lowest split, 59.7 mV, is at ss devices, -40 C and the high supply, above the 48 mV limit.

## Critical row and column (mc_rw, no mismatch)

| Crossing | Failures | Far-cell write (ns) | Split on dl (mV) | Split at the preamplifier (mV) |
|---|---|---|---|---|
| ss_cold_high | 0 | 0.99 | 931.2 | 517.7 |
| ff_hot_low | 0 | 1.13 | 777.2 | 380.5 |
| ss_res_low | 0 | 1.62 | 717.9 | 342.7 |
| ff_res_high | 0 | 0.81 | 946.1 | 510.1 |

The standby bench was not run at the crossings. Its row is judged at ff, 1.32 V, 85 C, where leakage is highest, and the crossings lower the supply, the temperature or the device speed.
