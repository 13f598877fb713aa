* Column slice
.subckt colslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae ret_hold q vdd vss

* precharge and equalize
xpc0 bl0 blb0 pch_b vdd precharge
xpc1 bl1 blb1 pch_b vdd precharge
xpc2 bl2 blb2 pch_b vdd precharge
xpc3 bl3 blb3 pch_b vdd precharge

* select a column onto the data lines
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b dl dlb vdd vss colmux

* write and sense
xwd dl dlb d wp vdd vss writedrv
xsa dl dlb pae sae ret_hold q vdd vss senseamp
.ends
