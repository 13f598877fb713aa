* Bitline precharge
.subckt precharge bl blb pch_b vdd
xpl bl pch_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores 17 fF bitline and 25 fF data line from a write in 0.5 ns
xpr blb pch_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mirror of xpl
xpe bl pch_b blb vdd sg13_lv_pmos w=0.3u l=0.13u $ equalize only, the pair is already near VDD
.ends
