# make tt

Written by `benches/summarise_tt.py` at the end of `make tt`.

Whole macro, schematic, typical corner (tt, 1.2 V, 27 C), source `57367fd-dirty`. Each background is written
into all 64 words and read back, one ngspice deck each. The array starts at the complement, which the reset
read of word 0 puts on Q. Access time is timed only where Q toggles, so the solid backgrounds time only
their first read.

| Background | Errors | Access (ns) | Split (mV) | Energy per read (pJ) | ngspice exit | measure exit | Result |
|---|---|---|---|---|---|---|---|
| zeros | 0 | 2.08715 | 93.2036 | 2.59312 | 0 | 0 | pass |
| ones | 0 | 2.04236 | 93.2341 | 2.59575 | 0 | 0 | pass |
| checker | 0 | 2.0875 | 93.2816 | 2.75277 | 0 | 0 | pass |
| inverse | 0 | 2.0857 | 93.1976 | 2.754 | 0 | 0 | pass |
