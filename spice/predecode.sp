* Two-to-four predecoder
.subckt predecode a0 a1 en p0 p1 p2 p3 vdd vss

* complement the address
xmn_a0 a0_b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ two NAND3 inputs, settles long before en
xmp_a0 a0_b a0 vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ off whenever a0 is high, L 0.18 for leak
xmn_a1 a1_b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as a0
xmp_a1 a1_b a1 vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ as a0

* output 0
xmn_p0_en p0_b en p0_upper vss sg13_lv_nmos w=1u l=0.13u $ stack of three discharges the 6 fF output gate in about 80 ps at ss, en next to the output because it arrives last
xmn_p0_a1 p0_upper a1_b p0_lower vss sg13_lv_nmos w=1u l=0.13u $ same as en device
xmn_p0_a0 p0_lower a0_b vss vss sg13_lv_nmos w=1u l=0.13u $ same as en device
xmp_p0_en p0_b en vdd vdd sg13_lv_pmos w=0.8u l=0.18u $ ends the row on en fall, off in standby only where en is tied high, L 0.18 for leak
xmp_p0_a1 p0_b a1_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ the address only changes while wl_en is low, minimum
xmp_p0_a0 p0_b a0_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ the address only changes while wl_en is low, minimum
xmn_p0 p0 p0_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ discharges the 15 fF line in about 0.13 ns at ss
xmp_p0 p0 p0_b vdd vdd sg13_lv_pmos w=2u l=0.25u $ off in standby, L 0.25 for leak, charges the 15 fF line in about 0.12 ns at ss

* output 1
xmn_p1_en p1_b en p1_upper vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmn_p1_a1 p1_upper a1_b p1_lower vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmn_p1_a0 p1_lower a0 vss vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmp_p1_en p1_b en vdd vdd sg13_lv_pmos w=0.8u l=0.18u $ as output 0
xmp_p1_a1 p1_b a1_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as output 0
xmp_p1_a0 p1_b a0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as output 0
xmn_p1 p1 p1_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as output 0
xmp_p1 p1 p1_b vdd vdd sg13_lv_pmos w=2u l=0.25u $ as output 0

* output 2
xmn_p2_en p2_b en p2_upper vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmn_p2_a1 p2_upper a1 p2_lower vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmn_p2_a0 p2_lower a0_b vss vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmp_p2_en p2_b en vdd vdd sg13_lv_pmos w=0.8u l=0.18u $ as output 0
xmp_p2_a1 p2_b a1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as output 0
xmp_p2_a0 p2_b a0_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as output 0
xmn_p2 p2 p2_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as output 0
xmp_p2 p2 p2_b vdd vdd sg13_lv_pmos w=2u l=0.25u $ as output 0

* output 3
xmn_p3_en p3_b en p3_upper vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmn_p3_a1 p3_upper a1 p3_lower vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmn_p3_a0 p3_lower a0 vss vss sg13_lv_nmos w=1u l=0.13u $ as output 0
xmp_p3_en p3_b en vdd vdd sg13_lv_pmos w=0.8u l=0.18u $ as output 0
xmp_p3_a1 p3_b a1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as output 0
xmp_p3_a0 p3_b a0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as output 0
xmn_p3 p3 p3_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as output 0
xmp_p3 p3 p3_b vdd vdd sg13_lv_pmos w=2u l=0.25u $ as output 0

.ends predecode
