* 6T bitcell
.subckt bitcell bl blb wl vdd vssa vss

* storage inverters, pull-downs on the array's own source line
xpd0 q qb vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ cell ratio 2 against the access device, read stable
xpu0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.03p ad=0.04p ps=0.7u pd=0.8u $ pull-up ratio 0.5 by W/L, long L also cuts ff leakage
xpd1 qb q vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ mirror of xpd0
xpu1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.03p ad=0.04p ps=0.7u pd=0.8u $ mirror of xpu0

* access devices
xpg0 bl wl q vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ minimum width, bitline contact shared with the next row
xpg1 blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ mirror of xpg0
.ends
