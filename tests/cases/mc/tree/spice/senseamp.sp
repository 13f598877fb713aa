* Hash stand-in for the sense amplifier
.subckt senseamp dl dlb q vdd vss
xlatch dl dlb vdd vss sg13_lv_nmos w=1u l=0.13u $ stand-in device
.ends
