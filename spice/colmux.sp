* Column mux
.subckt colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b dl dlb vdd vss

* column 0
xn0 bl0 cs0 dl vss sg13_lv_nmos w=1u l=0.13u $ passes the write driver's low onto the bitline
xp0 bl0 cs0_b dl vdd sg13_lv_pmos w=1.5u l=0.13u $ read path near VDD, data-line lag under 10 % of the split
xn0b blb0 cs0 dlb vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp0b blb0 cs0_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0

* column 1
xn1 bl1 cs1 dl vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp1 bl1 cs1_b dl vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0
xn1b blb1 cs1 dlb vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp1b blb1 cs1_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0

* column 2
xn2 bl2 cs2 dl vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp2 bl2 cs2_b dl vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0
xn2b blb2 cs2 dlb vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp2b blb2 cs2_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0

* column 3
xn3 bl3 cs3 dl vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp3 bl3 cs3_b dl vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0
xn3b blb3 cs3 dlb vss sg13_lv_nmos w=1u l=0.13u $ as xn0
xp3b blb3 cs3_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u $ as xp0
.ends
