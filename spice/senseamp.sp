* Sense amplifier
.subckt senseamp dl dlb pae sae ret_hold q vdd vss

* bias reference
xm_pae_p pae_b pae vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives only the switch and clamp gates
xm_pae_n pae_b pae vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xm_pae_p
xm_switch reference pae_b vdd vdd sg13_lv_pmos w=2u l=0.18u ng=2 $ drop 42 mV at ff and 35 mV at ss, L 0.18 leaks half of a 1/0.13 switch
xr_reference reference bias vss rppd w=1u l=72u $ stage-one drop 0.15 V at ss and 0.31 V at ff with the short mirror, the loads' material so the drop tracks (VDD - Vgs)
xm_diode bias bias foot vss sg13_lv_nmos w=0.5u l=0.2u $ mirror unit, short and small, so the mirror gate settles before the replica trips at ss
xm_clamp bias pae_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the tails off while pae is low
xm_foot foot pae vss vss sg13_lv_nmos w=4u l=0.13u $ under 30 mV drop, stacked under the tails to halve their standby leakage

* first stage
xm_tail1a tail1 bias foot vss sg13_lv_nmos w=0.5u l=0.2u $ mirror unit, two give 24 uA a side at tt
xm_tail1b tail1 bias foot vss sg13_lv_nmos w=0.5u l=0.2u $ as xm_tail1a
xm_in1a o1a dl tail1 vss sg13_lv_nmos w=12u l=0.25u ng=4 $ W L 3 um2 for 3.2 mV pair offset, keeps the 5 mV stretch at ff, fs and ss
xm_in1b o1b dlb tail1 vss sg13_lv_nmos w=12u l=0.25u ng=4 $ as xm_in1a
xr_load1a vdd o1a vss rppd w=1u l=35u $ drop 0.16 V at ss, 0.28 V at ff, gain near 2.9
xr_load1b vdd o1b vss rppd w=1u l=35u $ as xr_load1a

* second stage
xm_tail2a tail2 bias foot vss sg13_lv_nmos w=0.5u l=0.2u $ as xm_tail1a
xm_tail2b tail2 bias foot vss sg13_lv_nmos w=0.5u l=0.2u $ as xm_tail1a
xm_in2a o2a o1a tail2 vss sg13_lv_nmos w=1.5u l=1u $ W L 1.5 um2 for offset, W/L 1.5 keeps the full swing over 48 mV times the gain
xm_in2b o2b o1b tail2 vss sg13_lv_nmos w=1.5u l=1u $ as xm_in2a
xr_load2a vdd o2a vss rppd w=1u l=50u $ drop 0.21 V at ss, 0.37 V at ff, the pair keeps 0.15 V of margin
xr_load2b vdd o2b vss rppd w=1u l=50u $ as xr_load2a

* hold the latch inputs at VDD while pae is low
* The clamps also absorb the latch's kick when sae falls, which would otherwise
* lift o2a and o2b about 0.4 V above VDD at ff.
xm_idle_a o2a pae vdd vdd sg13_lv_pmos w=1u l=0.13u $ overshoot under 0.1 V at ff
xm_idle_b o2b pae vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xm_idle_a

* regenerative latch
xm_fire latch_tail sae vss vss sg13_lv_nmos w=2u l=0.13u $ latch tail, decides 0.12 ns after sae at ss
xm_latch_ina latch_a o2a latch_tail vss sg13_lv_nmos w=2u l=0.25u $ W L 0.5 um2 for offset
xm_latch_inb latch_b o2b latch_tail vss sg13_lv_nmos w=2u l=0.25u $ as xm_latch_ina
xm_cross_na set_b reset_b latch_a vss sg13_lv_nmos w=1.5u l=0.18u $ W L 0.27 um2 for offset, L 0.18 um for the fastest regeneration at ss
xm_cross_nb reset_b set_b latch_b vss sg13_lv_nmos w=1.5u l=0.18u $ as xm_cross_na
xm_cross_pa set_b reset_b vdd vdd sg13_lv_pmos w=1.5u l=0.18u $ as xm_cross_na
xm_cross_pb reset_b set_b vdd vdd sg13_lv_pmos w=1.5u l=0.18u $ as xm_cross_na
xm_reset_a set_b sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ restores the outputs within sae low
xm_reset_b reset_b sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xm_reset_a
xm_reset_c latch_a sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clears the inner node, no memory between reads
xm_reset_d latch_b sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ as xm_reset_c

* buffer the latch outputs
* Inverters keep the hold latch off the latch nodes. Loaded directly, its state
* gives one side more Miller charge and shifts the decision by about 2 mV.
xm_set_p set set_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small equal load on both latch nodes
xm_set_n set set_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xm_set_p
xm_clear_p clear reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xm_set_p
xm_clear_n clear reset_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xm_set_p

* hold latch
xm_hold_p hold hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.18u $ keeper against the clear write, weak so q falls sooner; its rise is off the q path, long L for standby leak
xm_hold_n hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak, gives way as soon as the other node falls
xm_hold_b_p hold_b hold vdd vdd sg13_lv_pmos w=1.2u l=0.15u $ raises hold_b for q falling, about the drive of 1/0.13 at 60 % of its leak
xm_hold_b_n hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xm_hold_n
xm_write_set hold_b set vss vss sg13_lv_nmos w=2u l=0.13u $ twice the keeper PMOS, writes at sf
xm_write_clear hold clear vss vss sg13_lv_nmos w=2u l=0.13u $ as xm_write_set

* clear the hold latch in retention
xm_ret hold ret_hold vss vss sg13_lv_nmos w=0.9u l=0.13u $ over three times the 0.27 um that clears q within 1 ns against xm_hold_p at sf, leaks 1.7 nA from hold at ff, minimum L leaks least

* drive q
xm_out_p q hold_b vdd vdd sg13_lv_pmos w=2.8u l=0.16u ng=2 $ 20 fF load, q within 0.35 ns of the latch at ss, L 0.16 leaks 4.6 nA at ff against 7.5 nA at 0.13
xm_out_n q hold_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF load, q within 0.35 ns of the latch at ss
.ends senseamp
