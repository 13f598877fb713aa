# make crossings

Each bench was run once without mismatch, outside CI, at the crossings of the specification's ranges in `benches/crossings.toml`, with the extracted column slice and array. The offset, noise and retention_vssa benches ran with `make crossings JOBS=2` on commit 81fe514, and the macro, mc_rw, retention_clk and wake benches with `make crossings JOBS=3 CROSSING_BENCHES="macro mc_rw retention_clk wake"` on commit 95b7392. The only circuit change between the two commits is the sense wait's capacitor in the control, which the offset, noise and retention_vssa decks do not hold. The macro bench also runs at 1.08 V and both ends of the temperature range at each crossing, because its access and split rows ask for them, the noise bench at both supplies and both temperatures for the project's `split_ceiling` row, and the retention_vssa and wake benches at the points of their rows.

No wrong bit was read, no mc_rw run failed, no cell was lost through retention and wake, and every split is above the 48 mV limit. Two kinds of call exited 1, both written down below: the macro bench at the four crossings with fast NMOS, on the project's vssa_bounce row, and retention_clk at the three slow crossings, which find no operating point.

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
| ss_cold_high | -0.69 | 4.11 | 250.8 | 285.1 | 285.1 | 0.27 | 72.3 |
| ff_hot_low | -1.63 | 2.58 | 212.2 | 152.9 | 146.4 | 0.50 | 119.5 |
| ss_res_low | -0.69 | 3.00 | 143.8 | 376.6 | 316.5 | 0.37 | 77.3 |
| ff_res_high | -1.16 | 2.66 | 330.6 | 52.8 | 131.7 | 0.42 | 108.6 |
| ss_res_low_cold_high | -0.69 | 3.83 | 235.7 | 300.5 | 293.3 | 0.29 | 81.6 |
| ff_res_high_cold_high | -0.69 | 4.35 | 316.9 | 125.1 | 178.3 | 0.24 | 66.9 |
| sf_res_low_cold_high | -0.69 | 3.89 | 251.7 | 261.8 | 266.2 | 0.27 | 81.6 |
| fs_res_high_cold_high | -0.69 | 4.28 | 298.0 | 168.2 | 205.1 | 0.25 | 70.2 |

The smallest pair margin is 52.8 mV, at ff devices with high-resistance rppd and 85 C, where the stage-one drop is largest (330.6 mV). The smallest stage-one drop is 143.8 mV, at ss devices with low-resistance rppd and 1.08 V, under the 150 mV that the plan aims at, so the stage-one gain there is 3.00. The smallest ceiling is 66.9 mV, at ff devices with high-resistance rppd, -40 C and 1.32 V, where the preamplifier's gain is highest.

## Whole macro (macro)

vssa rise is the source line's rise through the footer while the far word's cells pull their bitlines.

| Crossing | Supply, temperature | Errors | Access (ns) | Split (mV) | Preamplifier lag (ns) | Energy per read (pJ) | vssa rise (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 1.32 V, -40 C | 0 | 2.18 | 55.2 | 0.71 | 3.64 | 21.9 |
| ss_cold_high | 1.08 V, -40 C | 0 | 3.47 | 57.2 | 0.80 | 2.52 | 16.0 |
| ss_cold_high | 1.08 V, 85 C | 0 | 3.56 | 86.3 | 0.61 | 2.57 | 17.9 |
| ff_hot_low | 1.08 V, 85 C | 0 | 2.38 | 91.0 | 0.46 | 2.63 | 25.0 |
| ff_hot_low | 1.08 V, -40 C | 0 | 2.32 | 63.8 | 0.55 | 2.58 | 22.8 |
| ss_res_low | 1.08 V, -40 C | 0 | 3.42 | 62.2 | 0.61 | 2.59 | 16.0 |
| ss_res_low | 1.08 V, 85 C | 0 | 3.51 | 92.0 | 0.50 | 2.63 | 17.8 |
| ff_res_high | 1.32 V, 85 C | 0 | 1.80 | 90.4 | 0.48 | 3.85 | 32.5 |
| ff_res_high | 1.08 V, -40 C | 0 | 2.38 | 55.9 | 0.73 | 2.52 | 22.8 |
| ff_res_high | 1.08 V, 85 C | 0 | 2.43 | 81.8 | 0.57 | 2.58 | 25.1 |
| ss_res_low_cold_high | 1.32 V, -40 C | 0 | 2.13 | 64.6 | 0.53 | 3.72 | 21.8 |
| ss_res_low_cold_high | 1.08 V, -40 C | 0 | 3.42 | 62.2 | 0.61 | 2.59 | 16.0 |
| ss_res_low_cold_high | 1.08 V, 85 C | 0 | 3.51 | 92.0 | 0.50 | 2.63 | 17.8 |
| ff_res_high_cold_high | 1.32 V, -40 C | 0 | 1.67 | 49.2 | 0.67 | 3.76 | 30.3 |
| ff_res_high_cold_high | 1.08 V, -40 C | 0 | 2.38 | 55.9 | 0.73 | 2.52 | 22.8 |
| ff_res_high_cold_high | 1.08 V, 85 C | 0 | 2.43 | 81.8 | 0.57 | 2.58 | 25.1 |
| sf_res_low_cold_high | 1.32 V, -40 C | 0 | 1.88 | 62.3 | 0.54 | 3.74 | 23.7 |
| sf_res_low_cold_high | 1.08 V, -40 C | 0 | 2.88 | 63.2 | 0.59 | 2.57 | 17.7 |
| sf_res_low_cold_high | 1.08 V, 85 C | 0 | 2.92 | 91.8 | 0.50 | 2.60 | 19.8 |
| fs_res_high_cold_high | 1.32 V, -40 C | 0 | 1.88 | 53.4 | 0.66 | 3.68 | 27.6 |
| fs_res_high_cold_high | 1.08 V, -40 C | 0 | 2.81 | 59.2 | 0.71 | 2.54 | 20.6 |
| fs_res_high_cold_high | 1.08 V, 85 C | 0 | 2.89 | 87.1 | 0.56 | 2.59 | 22.4 |

The 1.08 V runs of ss_res_low_cold_high and ff_res_high_cold_high are the same circuits as those of ss_res_low and ff_res_high, and gave the same figures. The smallest split is 49.2 mV, at ff devices with high-resistance rppd, -40 C and 1.32 V, against the 48 mV limit, with the sense wait's capacitor at 0.7 um2 (`doc/design_notes.rst`, "Split under its limit at the high-gain crossing"); on commit 81fe514, with 0.6 um2, the same run gave 47.6 mV. The worst access time is 3.56 ns, at ss, 1.08 V, 85 C.

The project's vssa_bounce row, at most 20 mV, is judged in CI at ss, 1.08 V only, where the footer is slowest and the access time longest. `signoff sim` of the crossings applies it at each crossing's 1.08 V points, so the macro call exited 1 at ff_hot_low, ff_res_high, ff_res_high_cold_high and fs_res_high_cold_high, where fast NMOS cells pull harder and vssa rises 20.6 to 25.1 mV at 1.08 V. At 1.32 V it rises up to 32.5 mV (ff, 85 C). The access time at those crossings is at most 2.89 ns at 1.08 V.

## Critical row and column (mc_rw)

| Crossing | Failures | Far-cell write from the clock edge (ns) | Split on dl and dlb at sae (mV) | Preamplifier output at sae (mV) |
|---|---|---|---|---|
| ss_cold_high | 0 | 1.05 | 647.2 | 493.1 |
| ff_hot_low | 0 | 1.20 | 474.8 | 309.4 |
| ss_res_low | 0 | 1.71 | 421.6 | 290.8 |
| ff_res_high | 0 | 0.87 | 637.1 | 422.8 |
| ss_res_low_cold_high | 0 | 1.05 | 603.2 | 482.0 |
| ff_res_high_cold_high | 0 | 0.78 | 703.8 | 524.1 |
| sf_res_low_cold_high | 0 | 0.92 | 608.2 | 487.8 |
| fs_res_high_cold_high | 0 | 0.89 | 705.4 | 540.5 |

The far-cell write time is the later of the two writes, from the clock edge to the cell node crossing half VDD.

## Retention state (retention_clk and retention_vssa)

retention_clk is the whole macro's retention current over VDD and every input with CLK running at 100 MHz and every other input high, at the crossing's own supply and temperature. vssa is the DC retention state of the array and its switches at the crossing's supply.

| Crossing | Supply | retention_clk, CLK running (uA) | vssa at -40 C (mV) | vssa at 85 C (mV) |
|---|---|---|---|---|
| ss_cold_high | 1.32 V | no operating point | 356 | 293 |
| ff_hot_low | 1.08 V | 0.211 | 254 | 308 |
| ss_res_low | 1.08 V | no operating point | 322 | 284 |
| ff_res_high | 1.32 V | 0.221 | 281 | 313 |
| ss_res_low_cold_high | 1.32 V | no operating point | 356 | 293 |
| ff_res_high_cold_high | 1.32 V | 0.016 | 281 | 313 |
| sf_res_low_cold_high | 1.32 V | 0.014 | 348 | 364 |
| fs_res_high_cold_high | 1.32 V | 0.036 | 288 | 266 |

The whole macro's retention operating point is not found at the three slow crossings, as at ss, 1.08 V, -40 C (`README.md`, Open items), and retention_clk exited 1 there. vssa stays between the 250 mV floor and the 450 mV ceiling at every crossing, from 254 mV (ff, 1.08 V, -40 C) to 364 mV (sf, 1.32 V, 85 C).

## Wake (wake)

From a start 1 ns before RET falls, with vssa at the 450 mV ceiling and vddp not yet collapsed, RET falls, and the far word is read at the first rising edge after t_wake.

| Crossing | Supply, temperature | t_wake (ns) | Access of the first read (ns) | Wrong bits | Lost cells | Inrush (mA) |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.08 V, -40 C | 6.03 | 3.40 | 0 | 0 | 1.31 |
| ss_cold_high | 1.08 V, 85 C | 7.04 | 3.48 | 0 | 0 | 1.26 |
| ss_cold_high | 1.32 V, -40 C | 4.16 | 2.13 | 0 | 0 | 2.61 |
| ff_hot_low | 1.08 V, -40 C | 4.57 | 2.28 | 0 | 0 | 2.04 |
| ff_hot_low | 1.08 V, 85 C | 5.85 | 2.35 | 0 | 0 | 2.02 |
| ss_res_low | 1.08 V, -40 C | 6.03 | 3.36 | 0 | 0 | 1.31 |
| ss_res_low | 1.08 V, 85 C | 7.05 | 3.43 | 0 | 0 | 1.26 |
| ff_res_high | 1.08 V, -40 C | 4.57 | 2.34 | 0 | 0 | 2.04 |
| ff_res_high | 1.08 V, 85 C | 5.84 | 2.40 | 0 | 0 | 2.02 |
| ff_res_high | 1.32 V, 85 C | 4.70 | 1.78 | 0 | 0 | 3.12 |
| ss_res_low_cold_high | 1.08 V, -40 C | 6.03 | 3.36 | 0 | 0 | 1.31 |
| ss_res_low_cold_high | 1.08 V, 85 C | 7.05 | 3.43 | 0 | 0 | 1.26 |
| ss_res_low_cold_high | 1.32 V, -40 C | 4.16 | 2.08 | 0 | 0 | 2.64 |
| ff_res_high_cold_high | 1.08 V, -40 C | 4.57 | 2.34 | 0 | 0 | 2.04 |
| ff_res_high_cold_high | 1.08 V, 85 C | 5.84 | 2.40 | 0 | 0 | 2.02 |
| ff_res_high_cold_high | 1.32 V, -40 C | 3.73 | 1.64 | 0 | 0 | 3.80 |
| sf_res_low_cold_high | 1.08 V, -40 C | 5.29 | 2.82 | 0 | 0 | 1.71 |
| sf_res_low_cold_high | 1.08 V, 85 C | 6.56 | 2.87 | 0 | 0 | 1.50 |
| sf_res_low_cold_high | 1.32 V, -40 C | 4.04 | 1.85 | 0 | 0 | 3.09 |
| fs_res_high_cold_high | 1.08 V, -40 C | 5.02 | 2.76 | 0 | 0 | 1.62 |
| fs_res_high_cold_high | 1.08 V, 85 C | 6.08 | 2.84 | 0 | 0 | 1.58 |
| fs_res_high_cold_high | 1.32 V, -40 C | 3.73 | 1.84 | 0 | 0 | 3.12 |

t_wake is at most 7.05 ns against its 10 ns limit, the first read after it takes at most 3.48 ns, Q was low before every first read, and the supply's peak while the periphery powers up is at most 3.80 mA, at ff with high-resistance rppd, 1.32 V, -40 C, against the 5 mA limit.
