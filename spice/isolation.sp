* Always-on isolation
.subckt isolation clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ret_hold
+ clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i d0_i d1_i d2_i d3_i q0 q1 q2 q3 vdd vss

* clock, first buffer stage
* The clock's gate is a NOR, so the periphery sees the clock high while ret_hold is high. ret_hold
* then falls with CLK high or low without making a rising edge.
xclk_n1 clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ first clock stage, light load on the CLK pin
xclk_n2 clk_b ret_hold vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds clk_b low through retention
xclk_p1 clk_b clk clk_x vdd sg13_lv_pmos w=2u l=0.13u $ stack of two, as strong as a 1 um inverter PMOS
xclk_p2 clk_x ret_hold vdd vdd sg13_lv_pmos w=2u l=0.25u $ off in retention, L 0.25 for leak, only the falling clock edge is slower

* command and address
xce ce ret_hold ce_i vdd vss isogate
xwe we ret_hold we_i vdd vss isogate
xa0 a0 ret_hold a0_i vdd vss isogate
xa1 a1 ret_hold a1_i vdd vss isogate
xa2 a2 ret_hold a2_i vdd vss isogate
xa3 a3 ret_hold a3_i vdd vss isogate
xa4 a4 ret_hold a4_i vdd vss isogate
xa5 a5 ret_hold a5_i vdd vss isogate

* data
xd0 d0 ret_hold d0_i vdd vss isogate
xd1 d1 ret_hold d1_i vdd vss isogate
xd2 d2 ret_hold d2_i vdd vss isogate
xd3 d3 ret_hold d3_i vdd vss isogate

* hold Q low while the periphery is down
xq0 q0 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, the reset hold latch drives Q low while vddp is up
xq1 q1 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xq0
xq2 q2 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xq0
xq3 q3 ret_hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xq0
.ends isolation
