* Row decoder
.subckt rowdec ra2 ra3 ra4 ra5 wl_en ret_hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* predecode the row address
xpredecode_a ra2 ra3 wl_en pa0 pa1 pa2 pa3 vdd vss predecode
xpredecode_b ra4 ra5 vdd pb0 pb1 pb2 pb3 vdd vss predecode

* predecode line wires
* These capacitors are wire estimates, 58 um of line along the decoder at 0.1 fF/um.
cwire_pa0 pa0 vss 6f
cwire_pa1 pa1 vss 6f
cwire_pa2 pa2 vss 6f
cwire_pa3 pa3 vss 6f
cwire_pb0 pb0 vss 6f
cwire_pb1 pb1 vss 6f
cwire_pb2 pb2 vss 6f
cwire_pb3 pb3 vss 6f

* rows 0 to 3
xrow0 pa0 pb0 wl0 vdd vss wldriver
xrow1 pa1 pb0 wl1 vdd vss wldriver
xrow2 pa2 pb0 wl2 vdd vss wldriver
xrow3 pa3 pb0 wl3 vdd vss wldriver

* rows 4 to 7
xrow4 pa0 pb1 wl4 vdd vss wldriver
xrow5 pa1 pb1 wl5 vdd vss wldriver
xrow6 pa2 pb1 wl6 vdd vss wldriver
xrow7 pa3 pb1 wl7 vdd vss wldriver

* rows 8 to 11
xrow8 pa0 pb2 wl8 vdd vss wldriver
xrow9 pa1 pb2 wl9 vdd vss wldriver
xrow10 pa2 pb2 wl10 vdd vss wldriver
xrow11 pa3 pb2 wl11 vdd vss wldriver

* rows 12 to 15
xrow12 pa0 pb3 wl12 vdd vss wldriver
xrow13 pa1 pb3 wl13 vdd vss wldriver
xrow14 pa2 pb3 wl14 vdd vss wldriver
xrow15 pa3 pb3 wl15 vdd vss wldriver

* replica predecode
* The replica decodes address 3 with its inputs tied high, so wl_en is its only timing input.
xreplica_predecode_a vdd vdd wl_en replica_unused_a0 replica_unused_a1 replica_unused_a2 replica_pa vdd vss predecode
xreplica_predecode_b vdd vdd vdd replica_unused_b0 replica_unused_b1 replica_unused_b2 replica_pb vdd vss predecode

* replica line wires
* These capacitors are wire estimates, the same as a real predecode line.
cwire_replica_pa replica_pa vss 6f
cwire_replica_pb replica_pb vss 6f

* replica row
xrow_replica replica_pa replica_pb rwl vdd vss wldriver

* load the replica lines
* Each replica line carries the input gates of three more drivers, held unselected as on a real line.
* Their outputs are left out, since an unselected copy would only leak.
xreplica_load_a1n vss replica_pa vss vss sg13_lv_nmos w=0.6u l=0.13u $ gate of a driver's xmn_pa
xreplica_load_a1p vdd replica_pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ gate of a driver's xmp_pa
xreplica_load_a2n vss replica_pa vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xreplica_load_a1n
xreplica_load_a2p vdd replica_pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xreplica_load_a1p
xreplica_load_a3n vss replica_pa vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xreplica_load_a1n
xreplica_load_a3p vdd replica_pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xreplica_load_a1p
xreplica_load_b1n vss replica_pb vss vss sg13_lv_nmos w=0.6u l=0.13u $ gate of a driver's xmn_pb
xreplica_load_b1p vdd replica_pb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ gate of a driver's xmp_pb
xreplica_load_b2n vss replica_pb vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xreplica_load_b1n
xreplica_load_b2p vdd replica_pb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as xreplica_load_b1p
xreplica_load_b3n vss replica_pb vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xreplica_load_b1n
xreplica_load_b3p vdd replica_pb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as xreplica_load_b1p

* hold every wordline low through retention and the wake
* The clamps are on the always-on gate ret_hold, so no wordline depends on the drivers' collapsed supply.
xclamp0 wl0 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds a floating wordline, its driver pulls it low whenever vddp is up
xclamp1 wl1 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp2 wl2 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp3 wl3 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp4 wl4 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp5 wl5 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp6 wl6 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp7 wl7 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp8 wl8 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp9 wl9 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp10 wl10 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp11 wl11 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp12 wl12 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp13 wl13 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp14 wl14 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp15 wl15 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0
xclamp_replica rwl ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xclamp0

.ends rowdec
