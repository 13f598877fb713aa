* Master-slave flip-flop
.subckt dff d clk q vdd vss

* buffer the clock
xmn_clock_b clock_b clk vss vss sg13_lv_nmos w=0.4u l=0.13u $ opens the slave PMOS, about 4 fF of gates
xmp_clock_b clock_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on in standby, so width costs no leak
xmn_clock clock clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ on in standby, closes the slave on clk fall
xmp_clock clock clock_b vdd vdd sg13_lv_pmos w=0.45u l=0.25u $ off in standby, L 0.25 keeps it near 0.4 nA at ff for about 20 ps of clock to q

* master, open while clk is low
xmn_master_in master clock_b d vss sg13_lv_nmos w=0.3u l=0.13u $ one inverter gate behind it, D source is 500 ohm
xmp_master_in master clock d vdd sg13_lv_pmos w=0.3u l=0.13u $ same
xmn_master master_b master vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives the slave node through its TG at the clock edge
xmp_master master_b master vdd vdd sg13_lv_pmos w=0.8u l=0.25u $ L 0.25 leaks a third as much as L 0.18, width keeps the drive
xmn_master_keep master_keep master_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper only, minimum
xmp_master_keep master_keep master_b vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ keeper only, long L for standby leak
xmn_master_hold master clock master_keep vss sg13_lv_nmos w=0.15u l=0.13u $ keeper only, minimum
xmp_master_hold master clock_b master_keep vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper only, minimum

* slave, open while clk is high
xmn_slave_in slave clock master_b vss sg13_lv_nmos w=0.4u l=0.13u $ passes the low level for a rising q
xmp_slave_in slave clock_b master_b vdd sg13_lv_pmos w=0.55u l=0.25u $ off in standby, L of 0.25 for leak, passes the high level
xmn_q q slave vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the 10 fF q load, clock to q about 0.33 ns at ss
xmp_q q slave vdd vdd sg13_lv_pmos w=1.1u l=0.25u $ matches the NMOS for the rising q, L of 0.25 for standby leak
xmn_slave_keep slave_keep q vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper only, minimum
xmp_slave_keep slave_keep q vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ keeper only, long L for standby leak
xmn_slave_hold slave clock_b slave_keep vss sg13_lv_nmos w=0.15u l=0.13u $ keeper only, minimum
xmp_slave_hold slave clock slave_keep vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper only, minimum

.ends dff
