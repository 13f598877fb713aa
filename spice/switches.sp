* Retention switches
.subckt switches foot_on head_small_b head_main_b vssa vddp vdd vss

* source line footer
xfoot vssa foot_on vss vss sg13_lv_nmos w=20u l=0.13u ng=10 $ vssa rise under 20 mV while a row of cells and the four replica cells pull their bitlines at ss

* retention clamp
* A diode sinks only, so the array's own leakage lifts vssa until the diode carries it. Its
* leakage scales with the array's over process and temperature, which keeps vssa near 0.3 V.
xclamp vssa vssa vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, vssa about 0.26 V at ff, 85 C, above the 0.25 V floor

* header, small stack first
* The small stack charges vddp under the inrush limit; the main device closes once vddp is near VDD.
xhead_small1 head_small_mid head_small_b vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ charges vddp within about 2 ns at tt
xhead_small2 vddp head_small_b head_small_mid vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ as xhead_small1, the stack cuts its leakage
xhead_main vddp head_main_b vdd vdd sg13_lv_pmos w=120u l=0.25u ng=24 $ trial
.ends switches
