* Write driver
.subckt writedrv dl dlb d wp vdd vss

* data complement
xpi d_b d vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ drives two stack gates, settles within the register's clock to q, L 0.25 for standby leak
xni d_b d vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives two stack gates, settles within the register's clock to q

* pull dl low to write a 0
xnw0 dl wp mid0 vss sg13_lv_nmos w=2u l=0.13u $ stack of two, takes 42 fF of data line and bitline to ground in 0.2 ns
xnd0 mid0 d_b vss vss sg13_lv_nmos w=2u l=0.13u $ as xnw0

* pull dlb low to write a 1
xnw1 dlb wp mid1 vss sg13_lv_nmos w=2u l=0.13u $ as xnw0
xnd1 mid1 d vss vss sg13_lv_nmos w=2u l=0.13u $ as xnw0
.ends
