* Retention control
.subckt retention ret vddp pch_n ret_hold foot_on head_small_b head_main_b pch_b vdd vss

* complement ret
xret_n ret_b ret vss vss sg13_lv_nmos w=0.3u l=0.13u $ seven small gate inputs
xret_p ret_b ret vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ off in retention, L 0.25 for leak

* drive the footer
xfoot_n foot_on ret vss vss sg13_lv_nmos w=0.3u l=0.13u $ turns the footer off at entry, no hurry
xfoot_p foot_on ret vdd vdd sg13_lv_pmos w=2u l=0.25u $ footer gate, about 30 fF, pulls vssa down within about 0.3 ns of the wake, off in retention

* drive the small header
xsmall_n head_small_b ret_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ opens the small stack at the wake
xsmall_p head_small_b ret_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u $ on in retention, off in normal mode, L 0.5 for leak

* sense vddp near VDD
* NAND of vddp and ret_b, with a weak stack so that it trips high on vddp. Its ret_b input
* keeps the stack off in retention, where vddp sits near 0.
xsense_n1 up vddp up_x vss sg13_lv_nmos w=0.3u l=0.13u $ weak stack against the PMOS, so it trips with vddp well above half VDD
xsense_n2 up_x ret_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xsense_n1
xsense_p1 up vddp vdd vdd sg13_lv_pmos w=1u l=0.25u $ raises the trip point, L 0.25 for leak
xsense_p2 up ret_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ holds up high in retention

* drive the main header
xmain_n1 up_b up vss vss sg13_lv_nmos w=0.3u l=0.13u $ first stage, drives the final stage and the wake delay
xmain_p1 up_b up vdd vdd sg13_lv_pmos w=1u l=0.25u $ as xmain_n1
xmain_n2 head_main_b up_b vss vss sg13_lv_nmos w=1u l=0.13u $ small against the header's gate, so the second step's slope keeps its inrush small
xmain_p2 head_main_b up_b vdd vdd sg13_lv_pmos w=1u l=0.5u $ turns the header off at entry, no hurry, L 0.5 for leak

* wait for precharge
* The control is held reset and precharge on while ret_hold is high, so this wait covers the
* bitlines' restore after vddp has come up.
xwait_n1 wait1 up_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ delay stage
xwait_p1 wait1 up_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ delay stage
xwait_n2 wait2 wait1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ delay stage
xwait_p2 wait2 wait1 vdd vdd sg13_lv_pmos w=0.15u l=1u $ slow rise at the wake, long L costs no leak
xwait_n3 wait3 wait2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ delay stage
xwait_p3 wait3 wait2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ delay stage
xwait_n4 awake wait3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ delay stage
xwait_p4 awake wait3 vdd vdd sg13_lv_pmos w=0.15u l=1u $ slow rise at the wake, as xwait_p2

* hold the periphery until awake
xhold_n1 hold_n awake hold_x vss sg13_lv_nmos w=0.6u l=0.13u $ NAND of awake and ret_b, rises with ret at entry
xhold_n2 hold_x ret_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xhold_n1
xhold_p1 hold_n awake vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ as xhold_n1
xhold_p2 hold_n ret_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ as xhold_n1
xhold_n3 ret_hold_b hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ buffer
xhold_p3 ret_hold_b hold_n vdd vdd sg13_lv_pmos w=1u l=0.25u $ buffer
xhold_n4 ret_hold ret_hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ releases 13 isolation gates, 17 wordline and 4 Q clamps, 4 hold latch resets and the control, about 60 fF, off in retention
xhold_p4 ret_hold ret_hold_b vdd vdd sg13_lv_pmos w=1u l=0.5u $ off in normal mode, L 0.5 for leak, the entry has microseconds before vddp collapses

* drive precharge
* The buffer is always on, so the precharge is off while vddp is down and the bitlines float
* rather than leak into the collapsed supply. It turns on again as vddp comes up. It is a NAND
* with ret_b, because pch_n floats to a partial level with vddp in retention, which would draw
* crossing current through an inverter.
xpch_n1 pch_b pch_n pch_x vss sg13_lv_nmos w=3u l=0.13u $ 17 precharge units, about 50 fF, stack doubled
xpch_n2 pch_x ret_b vss vss sg13_lv_nmos w=3u l=0.13u $ as xpch_n1, off in retention
xpch_p pch_b pch_n vdd vdd sg13_lv_pmos w=6u l=0.25u $ off in standby, long L for leakage
xpch_p2 pch_b ret_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u $ holds the precharge off in retention, L 0.5 for leak in normal mode
.ends retention
