Sense amplifier noise
.include $ROOT/spice/colslice.sp

* KLU breaks .noise
.options sparse

vdd vdd 0 {vdd}

* selected pair at the sensing common mode, driven without noise
vbl bl0 0 dc {vdd-0.05} ac 1
vblb blb0 0 dc {vdd-0.05}

* unselected pairs at VDD
rbl1 vdd bl1 2k
rbl2 vdd bl2 2k
rbl3 vdd bl3 2k
rblb1 vdd blb1 2k
rblb2 vdd blb2 2k
rblb3 vdd blb3 2k

* column 0 selected, precharge, write and retention reset off, preamplifier biased, latch idle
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
rpae vdd pae 500
rsae low sae 500

xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae ret_hold q vdd 0 colslice
cq q 0 20f

.control
* integrate the stage-two output noise over the preamplifier's band
noise v(xslice.xsa.o2a, xslice.xsa.o2b) vbl dec 20 1meg 100g
setplot noise2
let gain_low = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let out_total = onoise_total
if gain_low le 1 | out_total le 0
  echo error: preamplifier noise not measured
  quit 1
end

* refer the total to the input by the low-frequency gain
let noise_mv = out_total/gain_low*1e3
let gain_pre = gain_low
echo noise_mv = $&noise_mv
echo gain_pre = $&gain_pre

* steer both stages fully with a 300 mV split and refer the output swing to the input by the gain
op
let high = v(vdd) - 0.05 + 0.15
let low = v(vdd) - 0.05 - 0.15
alter vbl dc = $&high
alter vblb dc = $&low
op
let swing = abs(v(xslice.xsa.o2a) - v(xslice.xsa.o2b))
if swing le 0.05
  echo error: preamplifier not steered by the 300 mV split
  quit 1
end
let ceiling_mv = swing/noise2.gain_low*1e3
echo ceiling_mv = $&ceiling_mv
.endc
.end
