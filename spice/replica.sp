* Replica column periphery
.subckt replica rbl rblb pch_b rdl vdd vss

* precharge as a real column
xpc rbl rblb pch_b vdd precharge

* copy of the data-line path: one pass gate on, the rest of the mux, write driver and sense amplifier as load
* The sense amplifier copy's pae is tied low, so it draws no bias current.
xmux rbl vdd vdd vdd rblb vdd vdd vdd vdd vss vss vss vss vdd vdd vdd rdl rdlb vdd vss colmux
xwd rdl rdlb vss vss vdd vss writedrv
xsa rdl rdlb vss vss vss rq vdd vss senseamp

* make up the gate charge of the copy's input pair, which draws no bias
xm_gate_load vss rdl vss vss sg13_lv_nmos w=0.6u l=0.45u $ 14 fF over a 0.6 V fall at ss and ff, within 3 % of the biased copy
.ends
