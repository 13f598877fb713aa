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
