* Input isolation gate
.subckt isogate in hold out vdd vss

* complement the input
xin_n in_b in vss vss sg13_lv_nmos w=0.15u l=0.13u $ one NOR input, minimum
xin_p in_b in vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ off while the input is high, L 0.25 for leak

* pass the input, or hold the output low
xnor_n1 out in_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ drives one register's input transmission gate, a few fF, well inside the 1 ns setup
xnor_n2 out hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ holds the output low through retention
xnor_p1 out in_b stack vdd sg13_lv_pmos w=0.6u l=0.13u $ stack of two, as fast as xnor_n1
xnor_p2 stack hold vdd vdd sg13_lv_pmos w=0.6u l=0.35u $ off in retention with the other on, L 0.35 leaks a tenth as much
.ends isogate
