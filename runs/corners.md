# make corners

Written by `benches/summarise_corners.py` at the end of `make corners`.

Whole macro, schematic, at every corner of `signoff/khaps.toml`: tt (tt, 1.2 V, 27 C, rppd typ), ss (ss, 1.08 V, -40 C, rppd wcs), ff (ff, 1.32 V, 85 C, rppd bcs), sf (sf, 1.08 V, -40 C, rppd typ), fs (fs, 1.32 V, 85 C, rppd typ). The source column names
the commit whose netlists each corner's decks read.
Each background is written into all 64 words and read back, one ngspice deck each, from an array that
starts at the complement. Access time is timed only where Q toggles, so the solid backgrounds time only
their first read.

20 decks passed, 0 failed and 0 were not run.

| Corner | Source | Background | Errors | Access (ns) | Split (mV) | Energy per read (pJ) | ngspice exit | measure exit | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | c54b9f9 | zeros | 0 | 2.15632 | 85.79 | 2.85855 | 0 | 0 | pass |
| tt | c54b9f9 | ones | 0 | 2.11303 | 85.7333 | 2.8615 | 0 | 0 | pass |
| tt | c54b9f9 | checker | 0 | 2.69601 | 97.9338 | 3.3983 | 0 | 0 | pass |
| tt | c54b9f9 | inverse | 0 | 2.69352 | 97.9133 | 3.3996 | 0 | 0 | pass |
| ss | e4a3ab3 | zeros | 0 | 3.12919 | 74.6759 | 2.3221 | 0 | 0 | pass |
| ss | e4a3ab3 | ones | 0 | 3.06125 | 74.6733 | 2.32424 | 0 | 0 | pass |
| ss | e4a3ab3 | checker | 0 | 3.12697 | 74.7084 | 2.45262 | 0 | 0 | pass |
| ss | e4a3ab3 | inverse | 0 | 3.12355 | 74.7076 | 2.45384 | 0 | 0 | pass |
| ff | c54b9f9 | zeros | 0 | 1.67183 | 97.9944 | 3.55908 | 0 | 0 | pass |
| ff | c54b9f9 | ones | 0 | 1.64322 | 97.9951 | 3.56148 | 0 | 0 | pass |
| ff | c54b9f9 | checker | 0 | 1.67183 | 97.9828 | 3.77423 | 0 | 0 | pass |
| ff | c54b9f9 | inverse | 0 | 1.67148 | 97.9948 | 3.77569 | 0 | 0 | pass |
| sf | c54b9f9 | zeros | 0 | 2.62976 | 69.2007 | 2.33807 | 0 | 0 | pass |
| sf | c54b9f9 | ones | 0 | 2.5739 | 69.2003 | 2.33984 | 0 | 0 | pass |
| sf | c54b9f9 | checker | 0 | 2.62986 | 69.1919 | 2.47182 | 0 | 0 | pass |
| sf | c54b9f9 | inverse | 0 | 2.62845 | 69.1928 | 2.4729 | 0 | 0 | pass |
| fs | c54b9f9 | zeros | 0 | 1.91897 | 96.1181 | 3.49364 | 0 | 0 | pass |
| fs | c54b9f9 | ones | 0 | 1.88725 | 97.2951 | 3.49695 | 0 | 0 | pass |
| fs | c54b9f9 | checker | 0 | 1.91986 | 96.0702 | 3.68822 | 0 | 0 | pass |
| fs | c54b9f9 | inverse | 0 | 1.91694 | 96.9164 | 3.68991 | 0 | 0 | pass |
