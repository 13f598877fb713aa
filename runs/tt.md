# make tt

Written by `benches/summarise_tt.py` at the end of `make tt`.

Whole macro, schematic, typical corner (tt, 1.2 V, 27 C), source `1e5ed13`. Each background is written
into all 64 words and read back, one ngspice deck each. The array starts at the complement, which the reset
read of word 0 puts on Q. Access time is timed only where Q toggles, so the solid backgrounds time only
their first read.

| Background | Errors | Access (ns) | Split (mV) | Energy per read (pJ) | ngspice exit | measure exit | Result |
|---|---|---|---|---|---|---|---|
| zeros | 0 | 2.14283 | 94.8831 | 2.82922 | 0 | 0 | pass |
| ones | 0 | 2.09754 | 95.2189 | 2.83041 | 0 | 0 | pass |
| checker | 0 | 2.14269 | 94.8731 | 2.98885 | 0 | 0 | pass |
| inverse | 0 | 2.13792 | 94.876 | 2.99025 | 0 | 0 | pass |
