* Wordline driver
.subckt wldriver pa pb wl vdd vss

* gate the row
* pa arrives last, so it takes the NMOS next to the output and finds the lower node already discharged.
xmn_pa nand pa stack vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two discharges the 6 fF final gate in about 0.1 ns at ss
xmn_pb stack pb vss vss sg13_lv_nmos w=0.6u l=0.13u $ same as the upper device
xmp_pa nand pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ ends the row on pa fall, on in standby so width costs no leak
xmp_pb nand pb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ pb only changes while pa is low, minimum

* drive the wordline
xmn_wl wl nand vss vss sg13_lv_nmos w=0.7u l=0.13u $ discharges 20 fF of wordline in about 0.15 ns at ss
xmp_wl wl nand vdd vdd sg13_lv_pmos w=2u l=0.25u $ off in standby, at L 0.25 it leaks 1.2 nA at ff 85 C against 5 nA for the same drive at 0.13

.ends wldriver
