* Khaps 64 x 4 SRAM macro
.subckt khaps clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ret q0 q1 q2 q3 vdd vss

* always-on retention control, switches and isolation
xret ret vddp pch_n ret_hold foot_on head_small_b head_main_b pch_b vdd vss retention
xswitch foot_on head_small_b head_main_b vssa vddp vdd vss switches
xiso clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ret_hold clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i d0_i d1_i d2_i d3_i
+ q0 q1 q2 q3 vdd vss isolation

* registers and self-timing
xctl clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i d0_i d1_i d2_i d3_i ret_hold ra2 ra3 ra4 ra5 d_reg0 d_reg1 d_reg2 d_reg3
+ cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b rdl rwl pch_n wl_en pae sae wp vddp vss control

* rows
* The array stays on vdd with its source line vssa behind the footer; the rest is on the gated vddp.
xrow ra2 ra3 ra4 ra5 wl_en ret_hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vss rowdec
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb vdd vssa vss array
xrep rbl rblb pch_b rdl vddp vss replica

* column slices, one for each data bit
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg0 pae sae ret_hold q0 vddp vss colslice
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg1 pae sae ret_hold q1 vddp vss colslice
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg2 pae sae ret_hold q2 vddp vss colslice
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg3 pae sae ret_hold q3 vddp vss colslice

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
