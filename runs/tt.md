# make tt

Written by `benches/summarise_tt.py` at the end of `make tt`.

Whole macro with the array and slices extracted by make pex, the rest schematic, typical corner (tt, 1.2 V, 27 C), source `20c0e51`. Each background is written
into all 64 words and read back, one ngspice deck each. The array starts at the complement, which the reset
read of word 0 puts on Q. Access time is timed only where Q toggles, so the solid backgrounds time only
their first read.

| Background | Errors | Access (ns) | Split (mV) | Energy per read (pJ) | ngspice exit | measure exit | Result |
|---|---|---|---|---|---|---|---|
| zeros | 0 | 2.1928 | 76.7616 | 2.77124 | 0 | 0 | pass |
| ones | 0 | 2.14065 | 76.9713 | 2.75967 | 0 | 0 | pass |
| checker | 0 | 2.19339 | 75.0085 | 2.93665 | 0 | 0 | pass |
| inverse | 0 | 2.19112 | 75.0083 | 2.93782 | 0 | 0 | pass |
