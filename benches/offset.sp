Sense offset of one column slice
.include $ROOT/spice/colslice.sp

vdd vdd 0 {vdd}

* selected pair, static split
vbl bl0_source 0 {vdd-0.05}
vblb blb0_source 0 {vdd-0.05}
rbl bl0_source bl0 2k
rblb blb0_source blb0 2k

* unselected pairs at VDD
rbl1 vdd bl1 2k
rbl2 vdd bl2 2k
rbl3 vdd bl3 2k
rblb1 vdd blb1 2k
rblb2 vdd blb2 2k
rblb3 vdd blb3 2k

* column 0 selected, precharge, write and retention reset off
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
rret low ret_hold 500

* preamplifier and sense enables
* Each run starts from the operating point with pae high, so sae fires on the settled
* preamplifier. pae falls 0.5 ns later, and the latch must hold its decision with the
* preamplifier off. The macro's split_mv carries the preamplifier's lag at its own timing.
vpae pae_source 0 dc {vdd} pwl(0 {vdd} 0.6n {vdd} 0.7n 0)
vsae sae_source 0 pwl(0 0 0.1n 0 0.2n {vdd})
rpae pae_source pae 500
rsae sae_source sae 500

xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae ret_hold q vdd 0 colslice
cq q 0 20f

* pair copies for the saturation margins
* The extracted slice renumbers its devices, so their parameters cannot be read. Each
* copy is set to the gate, drain and source voltages of its pair device in a second
* operating point and reports its own vgt there. The copies draw mismatch of their
* own, a few mV against margins of over 100 mV.
vc_g1a c_g1a 0 0
vc_g1b c_g1b 0 0
vc_d1a c_d1a 0 0
vc_d1b c_d1b 0 0
vc_s1 c_s1 0 0
vc_d2a c_d2a 0 0
vc_d2b c_d2b 0 0
vc_s2 c_s2 0 0
xc_in1a c_d1a c_g1a c_s1 0 sg13_lv_nmos w=12u l=0.25u ng=4 $ as the slice's xm_in1a
xc_in1b c_d1b c_g1b c_s1 0 sg13_lv_nmos w=12u l=0.25u ng=4 $ as the slice's xm_in1b
xc_in2a c_d2a c_d1a c_s2 0 sg13_lv_nmos w=1.5u l=1u $ as the slice's xm_in2a
xc_in2b c_d2b c_d1b c_s2 0 sg13_lv_nmos w=1.5u l=1u $ as the slice's xm_in2b

.save v(q) v(vdd) v(xslice.xsa.set_b) v(xslice.xsa.reset_b) v(xslice.dl) v(xslice.dlb)
.save v(xslice.xsa.o1a) v(xslice.xsa.o1b) v(xslice.xsa.o2a) v(xslice.xsa.o2b) v(xslice.xsa.tail1) v(xslice.xsa.tail2)

.control
let supply = 0
let common = 0
let lo = -29.99m
let hi = 30.01m
let step = 0
let vos = 0
let side = 0
let margin1 = 1e3
let margin2 = 1e3
let drop1 = 0
let split1 = 0
let vd_run = 0
let dc_bl = 0
let dc_blb = 0

* centre the split just under VDD
op
let supply = v(vdd)
let common = supply - 50m

* end each run with the latch and q 0.5 ns after pae has fallen
set t_held = 1.15n

* find the decision at the window ends, then bisect
* Inside the window the sign of the latch outputs is the decision. Within tens of
* microvolts of the offset the latch is still resolving at t_held, and either
* answer is then correct to the bisection's step. The window is 10 uV off centre,
* so that a run without mismatch never lands on the exact balance.
while step lt 2 | hi - lo gt 0.5m
  let vd_run = (lo + hi)/2
  if step eq 0
    let vd_run = lo
  end
  if step eq 1
    let vd_run = hi
  end
  let dc_bl = common + vd_run/2
  let dc_blb = common - vd_run/2
  alter vbl dc = $&dc_bl
  alter vblb dc = $&dc_blb
  tran 10p $t_held 0 50p
  let q_end = -1e3
  let set_held = -1e3
  let reset_held = -1e3
  let last = length(time) - 1
  let q_end = v(q)[last]
  let set_held = v(xslice.xsa.set_b)[last]
  let reset_held = v(xslice.xsa.reset_b)[last]
  if q_end lt -1 | set_held lt -1 | reset_held lt -1
    echo error: decision not measured at vd = $&vd_run
    quit 1
  end
  let decision = reset_held gt set_held
  if step lt 2
    if abs(reset_held - set_held) lt 0.8*supply | (q_end gt 0.2*supply & q_end lt 0.8*supply) | (q_end gt 0.5*supply) ne decision
      echo error: latch or q not settled, or q disagrees with the latch, at vd = $&vd_run
      quit 1
    end
    if decision ne step
      echo error: the offset lies outside the 60 mV window
      quit 1
    end
  else
    if decision eq 1
      let hi = vd_run
    else
      let lo = vd_run
    end
  end
  let step = step + 1
end
let vos = (lo + hi)/2

* first-stage gain and headroom, settled with pae held high, 5 mV either side of the offset
alter vpae dc = $&supply
while side lt 2
  let vd_run = vos + 5m*(2*side - 1)
  let dc_bl = common + vd_run/2
  let dc_blb = common - vd_run/2
  alter vbl dc = $&dc_bl
  alter vblb dc = $&dc_blb
  op
  let out1a = v(xslice.xsa.o1a)
  let out1b = v(xslice.xsa.o1b)
  let out2a = v(xslice.xsa.o2a)
  let out2b = v(xslice.xsa.o2b)
  let tail1 = v(xslice.xsa.tail1)
  let tail2 = v(xslice.xsa.tail2)
  let gate1a = v(xslice.dl)
  let gate1b = v(xslice.dlb)

  * bias the copies where the pairs sit
  alter vc_g1a dc = $&gate1a
  alter vc_g1b dc = $&gate1b
  alter vc_d1a dc = $&out1a
  alter vc_d1b dc = $&out1b
  alter vc_s1 dc = $&tail1
  alter vc_d2a dc = $&out2a
  alter vc_d2b dc = $&out2b
  alter vc_s2 dc = $&tail2
  op

  * read the slice again in the new plot, where the vectors above are not seen
  let out1a = v(xslice.xsa.o1a)
  let out1b = v(xslice.xsa.o1b)
  let out2a = v(xslice.xsa.o2a)
  let out2b = v(xslice.xsa.o2b)
  let tail1 = v(xslice.xsa.tail1)
  let tail2 = v(xslice.xsa.tail2)
  let margin_a = out1a - tail1 - @n.xc_in1a.nsg13_lv_nmos[vgt]
  let margin_b = out1b - tail1 - @n.xc_in1b.nsg13_lv_nmos[vgt]
  if margin_b lt margin_a
    let margin_a = margin_b
  end
  if margin_a lt margin1
    let margin1 = margin_a
  end
  let margin_a = out2a - tail2 - @n.xc_in2a.nsg13_lv_nmos[vgt]
  let margin_b = out2b - tail2 - @n.xc_in2b.nsg13_lv_nmos[vgt]
  if margin_b lt margin_a
    let margin_a = margin_b
  end
  if margin_a lt margin2
    let margin2 = margin_a
  end
  let drop1 = drop1 + (supply - (out1a + out1b)/2)/2
  let split1 = split1 + (out1b - out1a)*(2*side - 1)
  let side = side + 1
end

if margin1 gt 1 | margin2 gt 1 | drop1 le 0 | split1 le 0
  echo error: preamplifier not measured
  quit 1
end

let vos_mv = vos*1e3
let gain1 = split1/10m
let drop1_mv = drop1*1e3
let margin1_mv = margin1*1e3
let margin2_mv = margin2*1e3
echo vos_mv = $&vos_mv
echo gain1 = $&gain1
echo drop1_mv = $&drop1_mv
echo margin1_mv = $&margin1_mv
echo margin2_mv = $&margin2_mv
.endc
.end
