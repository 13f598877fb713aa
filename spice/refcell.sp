* Replica bitcell
.subckt refcell bl blb wl vdd vssa vss

* the bitcell with qb strapped to vdd, so q holds low and an open access device pulls bl
xpd0 q vdd vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell, held on
xpu0 q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.03p ad=0.04p ps=0.7u pd=0.8u $ as the bitcell, held off
xpd1 vdd q vssa vss sg13_lv_nmos w=0.3u l=0.13u as=0.05p ad=0.06p ps=1.0u pd=1.1u $ as the bitcell, off while q is low
xpu1 vdd q vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.03p ad=0.04p ps=0.7u pd=0.8u $ as the bitcell, both ends on vdd

* access devices
xpg0 bl wl q vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell
xpg1 blb wl vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.03p ps=0.7u pd=0.7u $ as the bitcell, blb held at its precharge
.ends
