* Khaps 64 x 4 SRAM macro
.subckt khaps clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vss

* registers and self-timing
xctl clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra2 ra3 ra4 ra5 d_reg0 d_reg1 d_reg2 d_reg3
+ cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b rdl rwl pch_b wl_en pae sae wp vdd vss control

* rows
* The array's source line vssa is tied to vss here, so that a retention mode can later raise it.
xrow ra2 ra3 ra4 ra5 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss rowdec
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb vdd vss vss array
xrep rbl rblb pch_b rdl vdd vss replica

* column slices, one for each data bit
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg0 pae sae q0 vdd vss colslice
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg1 pae sae q1 vdd vss colslice
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg2 pae sae q2 vdd vss colslice
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg3 pae sae q3 vdd vss colslice

* control wire estimates, 10 um from the control to the first slice at about 0.2 fF/um
* The drawn slices carry their own Metal3 lines across, so only this stretch is estimated.
cw_pch pch_b vss 2f
cw_pae pae vss 2f
cw_sae sae vss 2f
cw_wp wp vss 2f
cw_cs0 cs0 vss 2f
cw_cs1 cs1 vss 2f
cw_cs2 cs2 vss 2f
cw_cs3 cs3 vss 2f
cw_cs0_b cs0_b vss 2f
cw_cs1_b cs1_b vss 2f
cw_cs2_b cs2_b vss 2f
cw_cs3_b cs3_b vss 2f
.ends
