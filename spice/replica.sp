* Replica column
.subckt replica rwl pch_b rdl vdd vss

* four cells pull the replica bitline, so it crosses mid-rail when a real data line has fallen about a quarter as far
xpg0 rbl rwl q0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd0 q0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down, held on
xpg1 rbl rwl q1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd1 q1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down, held on
xpg2 rbl rwl q2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd2 q2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down, held on
xpg3 rbl rwl q3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd3 q3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down, held on

* twelve cells held off, for the bitline's junction load and leakage
xpg4 rbl vss q4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd4 q4 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg5 rbl vss q5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd5 q5 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg6 rbl vss q6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd6 q6 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg7 rbl vss q7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd7 q7 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg8 rbl vss q8 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd8 q8 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg9 rbl vss q9 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd9 q9 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg10 rbl vss q10 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd10 q10 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg11 rbl vss q11 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd11 q11 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg12 rbl vss q12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd12 q12 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg13 rbl vss q13 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd13 q13 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg14 rbl vss q14 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd14 q14 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down
xpg15 rbl vss q15 vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell access device
xpd15 q15 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell pull-down

* bitline wire estimate, as an array column
cb rbl vss 11.2f
cbb rblb vss 11.2f

* precharge as a real column
xpc rbl rblb pch_b vdd precharge

* copy of the data-line path: one pass gate on, the rest of the mux, write driver and sense amplifier as load
* The sense amplifier copy's pae is tied low, so it draws no bias current.
xmux rbl vdd vdd vdd rblb vdd vdd vdd vdd vss vss vss vss vdd vdd vdd rdl rdlb vdd vss colmux
xwd rdl rdlb vss vss vdd vss writedrv
xsa rdl rdlb vss vss rq vdd vss senseamp

* make up the gate charge of the copy's input pair, which draws no bias
xm_gate_load vss rdl vss vss sg13_lv_nmos w=0.6u l=0.45u $ 14 fF over a 0.6 V fall at ss and ff, within 3 % of the biased copy
.ends
