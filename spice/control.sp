* Self-timed control
.subckt control clk_b ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ret_hold ra2 ra3 ra4 ra5 d_reg0 d_reg1 d_reg2 d_reg3
+ cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b rdl rwl_far pch_n wl_en pae sae wp vdd vss

* buffer the clock
* The first stage is the clock's isolation gate, on the always-on supply.
xckn1 ck clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ 13 register clock pins and wire, about 30 fF
xckp1 ck clk_b vdd vdd sg13_lv_pmos w=5u l=0.25u $ off in standby, L 0.25 leaks a sixth as much at ff 85 C
xckn2 ck_b ck vss vss sg13_lv_nmos w=0.3u l=0.13u $ local phase for the cycle flip-flop
xckp2 ck_b ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xckn2

* input registers
xrwe we ck we_r vdd vss dff
xra0 a0 ck ra0 vdd vss dff
xra1 a1 ck ra1 vdd vss dff
xra2 a2 ck ra2 vdd vss dff
xra3 a3 ck ra3 vdd vss dff
xra4 a4 ck ra4 vdd vss dff
xra5 a5 ck ra5 vdd vss dff
xrd0 d0 ck d_reg0 vdd vss dff
xrd1 d1 ck d_reg1 vdd vss dff
xrd2 d2 ck d_reg2 vdd vss dff
xrd3 d3 ck d_reg3 vdd vss dff

* cycle flip-flop, master
* It captures CE like the other registers, and done clears both of its latches, so the cycle ends itself.
xmtn ce ck_b m vss sg13_lv_nmos w=0.3u l=0.13u $ input gate, open while CLK is low
xmtp ce ck m vdd sg13_lv_pmos w=0.6u l=0.13u $ as xmtn
xmgn1 mb m mx vss sg13_lv_nmos w=0.6u l=0.13u $ NAND2 with rst_b, stack doubled
xmgn2 mx rst_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xmgn1
xmgp1 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xmgn1
xmgp2 mb rst_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xmgn1
xmfn m_fb mb vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper inverter
xmfp m_fb mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as xmfn
xmkn m_fb ck m vss sg13_lv_nmos w=0.15u l=0.13u $ keeper gate, closed while CLK is high
xmkp m_fb ck_b m vdd sg13_lv_pmos w=0.15u l=0.13u $ as xmkn

* cycle flip-flop, slave
xstn mb ck sb vss sg13_lv_nmos w=0.3u l=0.13u $ slave gate, open while CLK is high
xstp mb ck_b sb vdd sg13_lv_pmos w=0.6u l=0.13u $ as xstn
xsgn1 act sb vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR2 with rst
xsgn2 act rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xsgn1
xsgp1 act sb sx vdd sg13_lv_pmos w=1.2u l=0.13u $ NOR2 stack doubled
xsgp2 sx rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xsgp1
xsfn sb_fb act vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper inverter
xsfp sb_fb act vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as xsfn
xskn sb_fb ck_b sb vss sg13_lv_nmos w=0.15u l=0.13u $ keeper gate, closed while CLK is low
xskp sb_fb ck sb vdd sg13_lv_pmos w=0.15u l=0.13u $ as xskn

* release precharge until the far replica wordline has fallen
* pch_n drives the precharge line's buffer, which is on the always-on supply.
xpnn1 pch_n act vss vss sg13_lv_nmos w=0.5u l=0.13u $ NOR2 of act and rwl_far
xpnn2 pch_n rwl_far vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xpnn1
xpnp1 pch_n act px vdd sg13_lv_pmos w=2u l=0.13u $ NOR2 stack, drives the pch_b buffer
xpnp2 px rwl_far vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xpnp1

* wordline enable, four stages so the address predecode settles first
xwen0 we0 act vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay stage
xwep0 we0 act vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xwen0
xwen1 we1 we0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay stage
xwep1 we1 we0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xwen1
xwen2 we2 we1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ delay stage
xwep2 we2 we1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xwen2
xwen3 wl_en we2 vss vss sg13_lv_nmos w=1u l=0.13u $ eight predecoder enables and wire, about 23 fF
xwep3 wl_en we2 vdd vdd sg13_lv_pmos w=3u l=0.25u $ off in standby, long L for leakage

* preamplifier enable
* pae rises straight from the clock edge when the master holds CE high, two stages ahead of act,
* so the bias is up when the replica trips. act keeps it high after CLK falls. dd0 ends it one
* stage after done in reads and writes alike, 0.16 ns after sae at ss, once the latch has decided.
xaen1 pae_n ck ax1 vss sg13_lv_nmos w=1.2u l=0.13u $ AOI of (ck, m) and act with dd0, stack of three
xaen2 ax1 m ax2 vss sg13_lv_nmos w=1.2u l=0.13u $ as xaen1
xaen3 ax2 dd0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ as xaen1
xaen4 pae_n act ax3 vss sg13_lv_nmos w=0.6u l=0.13u $ holds pae after CLK falls, not timing
xaen5 ax3 dd0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xaen4
xaep1 pae_n act ay vdd sg13_lv_pmos w=1.2u l=0.13u $ pull-up ends pae, stack of two
xaep2 ay ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xaep1
xaep3 ay m vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xaep1
xaep4 pae_n dd0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ ends pae one stage after done
xabn pae pae_n vss vss sg13_lv_nmos w=2u l=0.13u $ four bias switches and wire, falls within 0.1 ns so the bias ends soon after sae
xabp pae pae_n vdd vdd sg13_lv_pmos w=3u l=0.25u $ off in standby, long L for leakage

* detect the replica data line
xdtn det rdl vss vss sg13_lv_nmos w=0.5u l=0.13u $ trips near mid-rail
xdtp det rdl vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xdtn

* wait for the preamplifier
* The preamplifier's outputs settle with the time constant of its rppd loads and the gates they drive,
* so done waits for a copy of that RC rather than for gate delays. The copy's delay is flat over
* temperature, so the wait is sized at -40 C, where the preamplifier is slowest.
xr_wait det track vss rppd w=1u l=70u $ two stage-one loads in series, so the wait follows the rppd corner
xm_wait_c vdd track vdd vdd sg13_lv_pmos w=1u l=0.7u $ PMOS gate capacitance, inverted over the whole swing, sized for 55 mV at ss and sf, -40 C and 48 mV at ff, 1.32 V, -40 C with high-resistance rppd, where 0.7 um2 gives 49.2 mV
xdln0 dw0 track vss vss sg13_lv_nmos w=0.6u l=0.13u $ trips at half VDD
xdlp0 dw0 track vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xdln0
xdln5 done dw0 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the sae NAND and the reset chain
xdlp5 done dw0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xdln5

* sense enable, reads only
* The replica data line is low while the bitlines come back after retention, so done can rise
* before ret_hold falls. ret_hold blocks the read command, so sae cannot fire then.
xrdn rd we_r vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR2 of we_r and ret_hold, read command
xrdn2 rd ret_hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xrdn
xrdp rd we_r rdx vdd sg13_lv_pmos w=1.2u l=0.13u $ NOR2 stack doubled, settles from the register long before done
xrdp2 rdx ret_hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xrdp
xsen1 sae_n done sx1 vss sg13_lv_nmos w=1.2u l=0.13u $ NAND2 of done and rd, stack doubled
xsen2 sx1 rd vss vss sg13_lv_nmos w=1.2u l=0.13u $ as xsen1
xsep1 sae_n done vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xsen1
xsep2 sae_n rd vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xsen1
xsbn sae sae_n vss vss sg13_lv_nmos w=2.5u l=0.13u $ four latch enables and wire
xsbp sae sae_n vdd vdd sg13_lv_pmos w=8u l=0.25u $ sae within 0.1 ns at ss, off in standby, long L for leakage

* end the cycle after done, late enough for a write to flip the far cell
xrsn0 dd0 done vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay stage
xrsp0 dd0 done vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xrsn0
xrsn1 dd1 dd0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay stage
xrsp1 dd1 dd0 vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ ends the cycle, off in standby, L 0.25 for leak
xrsn2 rst_b dd1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR2 with ret_hold, delay stage
xrsn4 rst_b ret_hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the cycle flip-flop clear, so precharge stays on through retention and the wake
xrsp2 rst_b dd1 rsx vdd sg13_lv_pmos w=1.2u l=0.13u $ NOR2 stack doubled
xrsp4 rsx ret_hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xrsp2
xrsn3 rst rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the cycle flip-flop
xrsp3 rst rst_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ as xrsp1

* write pulse, from wl_en until wl_en falls
xwpn1 wp_n wl_en wx vss sg13_lv_nmos w=0.6u l=0.13u $ NAND2 of wl_en and we_r, stack doubled
xwpn2 wx we_r vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xwpn1
xwpp1 wp_n wl_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xwpn1
xwpp2 wp_n we_r vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xwpn1
xwbn wp wp_n vss vss sg13_lv_nmos w=1u l=0.13u $ four write drivers, 8 um of gate
xwbp wp wp_n vdd vdd sg13_lv_pmos w=3u l=0.25u $ off in standby, long L for leakage

* column select from A1:A0
xa0n ra0_b ra0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ complement
xa0p ra0_b ra0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xa0n
xa1n ra1_b ra1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ complement
xa1p ra1_b ra1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xa1n

* column 0
xc0n1 cs0_b ra1_b cx0 vss sg13_lv_nmos w=1u l=0.13u $ NAND2, drives eight 1.5 um mux PMOS, about 25 fF
xc0n2 cx0 ra0_b vss vss sg13_lv_nmos w=1u l=0.13u $ as xc0n1
xc0p1 cs0_b ra1_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xc0n1, deselects the last column before the next write pulse, so no longer L
xc0p2 cs0_b ra0_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xc0p1
xc0bn cs0 cs0_b vss vss sg13_lv_nmos w=1u l=0.13u $ eight 1 um mux NMOS and wire, about 20 fF
xc0bp cs0 cs0_b vdd vdd sg13_lv_pmos w=3u l=0.25u $ off in standby on three columns, long L for leakage

* column 1
xc1n1 cs1_b ra1_b cx1 vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc1n2 cx1 ra0 vss vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc1p1 cs1_b ra1_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as column 0
xc1p2 cs1_b ra0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as column 0
xc1bn cs1 cs1_b vss vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc1bp cs1 cs1_b vdd vdd sg13_lv_pmos w=3u l=0.25u $ as column 0

* column 2
xc2n1 cs2_b ra1 cx2 vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc2n2 cx2 ra0_b vss vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc2p1 cs2_b ra1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as column 0
xc2p2 cs2_b ra0_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as column 0
xc2bn cs2 cs2_b vss vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc2bp cs2 cs2_b vdd vdd sg13_lv_pmos w=3u l=0.25u $ as column 0

* column 3
xc3n1 cs3_b ra1 cx3 vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc3n2 cx3 ra0 vss vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc3p1 cs3_b ra1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as column 0
xc3p2 cs3_b ra0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as column 0
xc3bn cs3 cs3_b vss vss sg13_lv_nmos w=1u l=0.13u $ as column 0
xc3bp cs3 cs3_b vdd vdd sg13_lv_pmos w=3u l=0.25u $ as column 0
.ends
