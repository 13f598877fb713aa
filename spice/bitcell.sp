* 6T bitcell
.subckt bitcell bl blb wl vdd vssa vss

* Junction areas and perimeters are those of the drawn cell, with each shared diffusion split between its devices.

* storage inverters, pull-downs on the array's own source line
xpd0 q qb vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.066p ad=0.126p ps=0.74u pd=1.285u $ cell ratio 2 against the access device, read stable
xpu0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.084p ad=0.1005p ps=0.78u pd=1.34u $ pull-up ratio 0.5 by W/L, long L also cuts ff leakage
xpd1 qb q vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.066p ad=0.126p ps=0.74u pd=1.285u $ mirror of xpd0
xpu1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.084p ad=0.1005p ps=0.78u pd=1.34u $ mirror of xpu0

* access devices
xpg0 bl wl q vss sg13_lv_nmos w=0.15u l=0.13u as=0.126p ad=0.0555p ps=1.285u pd=0.74u $ minimum width, bitline contact shared with the next row
xpg1 blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u as=0.126p ad=0.0555p ps=1.285u pd=0.74u $ mirror of xpg0
.ends
