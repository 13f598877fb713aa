Preamplifier bias settling after pae
.include $ROOT/spice/colslice.sp

vdd vdd 0 {vdd}

* selected pair at the preamplifier's input level, no split
vbl bl_source 0 {vdd-0.05}
rbl bl_source bl0 2k
rblb bl_source blb0 2k

* unselected pairs at VDD
rbl1 vdd bl1 2k
rbl2 vdd bl2 2k
rbl3 vdd bl3 2k
rblb1 vdd blb1 2k
rblb2 vdd blb2 2k
rblb3 vdd blb3 2k

* column 0 selected, precharge, write and sae off
vlow low 0 0
rpch vdd pch_b 500
rcs0 vdd cs0 500
rcs1 low cs1 500
rcs2 low cs2 500
rcs3 low cs3 500
rcs0_b low cs0_b 500
rcs1_b vdd cs1_b 500
rcs2_b vdd cs2_b 500
rcs3_b vdd cs3_b 500
rwp low wp 500
rd low d 500
rsae low sae 500

* pae rises at 0.5 ns with a 100 ps edge
vpae pae_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rpae pae_source pae 500

xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae q vdd 0 colslice
cq q 0 20f

.save v(pae) v(vdd) v(xslice.xsa.tail1) v(xslice.xsa.tail2) v(xslice.xsa.o1a) v(xslice.xsa.o2a)

.control
tran 5p 4.5n 0 5p
let tail1 = v(xslice.xsa.tail1)
let tail2 = v(xslice.xsa.tail2)
let o1 = v(xslice.xsa.o1a)
let o2 = v(xslice.xsa.o2a)
let half = vecmax(v(vdd)) / 2

* time each node into 2 % of its final step after pae crosses mid-rail
meas tran t_pae when v(pae)=$&half rise=1
let settle_ns = 0
let outside = abs(tail1 - tail1[length(tail1) - 1]) gt 0.02 * abs(tail1[length(tail1) - 1] - tail1[0])
let now = (vecmax(time * outside) - t_pae) * 1e9
let settle_ns = (settle_ns + now + abs(settle_ns - now)) / 2
let outside = abs(tail2 - tail2[length(tail2) - 1]) gt 0.02 * abs(tail2[length(tail2) - 1] - tail2[0])
let now = (vecmax(time * outside) - t_pae) * 1e9
let settle_ns = (settle_ns + now + abs(settle_ns - now)) / 2
let outside = abs(o1 - o1[length(o1) - 1]) gt 0.02 * abs(o1[length(o1) - 1] - o1[0])
let now = (vecmax(time * outside) - t_pae) * 1e9
let settle_ns = (settle_ns + now + abs(settle_ns - now)) / 2
let outside = abs(o2 - o2[length(o2) - 1]) gt 0.02 * abs(o2[length(o2) - 1] - o2[0])
let now = (vecmax(time * outside) - t_pae) * 1e9
let settle_ns = (settle_ns + now + abs(settle_ns - now)) / 2
print settle_ns

* write the waveforms for the datasheet's plot
wrdata bias.txt v(pae) tail1 tail2 o1 o2
.endc
.end
