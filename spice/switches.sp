* Retention switches
.subckt switches foot_on head_small_b head_main_b vssa vddp vdd vss

* source line footer
xfoot vssa foot_on vss vss sg13_lv_nmos w=20u l=0.13u ng=10 $ vssa rise under 20 mV while a row of cells and the four replica cells pull their bitlines at ss

* retention clamp
* A diode sinks only, so the array's own leakage lifts vssa until the clamp carries it. Its
* leakage scales with the array's over process and temperature, which keeps vssa near 0.3 V.
* Two devices in series on one gate have the threshold spread of a device twice as large and about
* the current of a single minimum one.
xclamp_upper vssa vssa clamp_mid vss sg13_lv_nmos w=0.3u l=0.13u $ vssa 301 to 340 mV at ff, 85 C over 20 mismatch samples, above the 0.25 V floor, against 224 to 315 mV for one minimum diode
xclamp_lower clamp_mid vssa vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xclamp_upper, minimum L, since a longer thin NMOS leaks more near its threshold

* header, small stack first
* The small stack charges vddp under the inrush limit; the main device closes once vddp is near VDD.
xhead_small1 head_small_mid head_small_b vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ supply's peak at most 3.4 mA at ff, 85 C, wake at most 6.9 ns at ss, 85 C
xhead_small2 vddp head_small_b head_small_mid vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ as xhead_small1, the stack cuts its leakage
xhead_main vddp head_main_b vdd vdd sg13_lv_pmos w=120u l=0.25u ng=24 $ about 37 ohm at ss, access 0.11 ns over a 2 ohm header, about 62 nA off at ff, 85 C, one device since a stack needs four times the gate area and its gate current
.ends switches
