* Replica bitcell
.subckt refcell bl blb wl vdd vssa vss

* Junction areas and perimeters are those of the drawn cell, as in the bitcell.

* the bitcell with qb strapped to vdd, so q holds low and an open access device pulls bl
xpd0 q vdd vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.066p ad=0.126p ps=0.74u pd=1.285u $ as the bitcell, held on
xpu0 q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.084p ad=0.1005p ps=0.78u pd=1.34u $ as the bitcell, held off
xpd1 vdd q vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.066p ad=0.126p ps=0.74u pd=1.285u $ as the bitcell, off while q is low
xpu1 vdd q vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.084p ad=0.1005p ps=0.78u pd=1.34u $ as the bitcell, both ends on vdd

* access devices
xpg0 bl wl q vss sg13_lv_nmos w=0.15u l=0.13u as=0.126p ad=0.0555p ps=1.285u pd=0.74u $ as the bitcell
xpg1 blb wl vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.126p ad=0.0555p ps=1.285u pd=0.74u $ as the bitcell, blb held at its precharge
.ends
