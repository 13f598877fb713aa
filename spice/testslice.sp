* Column slice under four array columns
.subckt testslice pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae ret_hold q
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vssa vss

* the four columns above the slice
xarr bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vssa vss array4

* the slice on their bitlines
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae ret_hold q vdd vss colslice
.ends
