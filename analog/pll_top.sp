.subckt tank_loaded tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4
+ ib_osc ib_wck ib_pk ithr vbase vvar wck_p wck_n pk th_lo th_hi vcc vdd vss
xcoil tank_p tank_n vcc coil_pi
xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase vvar vcc vdd vss
+ osc_core
xwck tank_p tank_n wck_p wck_n ib_wck vcc vss cml_buffer itail=4m
xpeak tank_p tank_n pk th_lo th_hi ithr ib_pk vcc vss peak_detector
cw_tank_p tank_p vss 6f ; 60 um of Metal5 to the buffer, detector and first divider
cw_tank_n tank_n vss 6f ; 60 um of Metal5
.ends tank_loaded

.subckt divider_chain tank_p tank_n i_p i_n q_p q_n c1g ib_div1 ib_div2 ib_div3 ib_bufi ib_bufq ib_c2c
+ vcc vdd vss
xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc vss cml_div2 itail=3m
xbufi d4i_p d4i_n i_p i_n ib_bufi vcc vss cml_buffer itail=2.5m
xbufq d4q_p d4q_n q_p q_n ib_bufq vcc vss cml_buffer itail=2.5m
xdiv2 d4i_p d4i_n d2_p d2_n d2q_p d2q_n ib_div2 vcc vss cml_div2 itail=1.6m
xdiv3 d2_p d2_n d1_p d1_n d1q_p d1q_n ib_div3 vcc vss cml_div2 itail=1m
xc2c d1_p d1_n c1g ib_c2c vcc vdd vss cml2cmos
cw_d4i_p d4i_p vss 8f ; 80 um of Metal4 to the second divider and the I buffer
cw_d4i_n d4i_n vss 8f ; 80 um of Metal4
cw_d4q_p d4q_p vss 8f ; 80 um of Metal4 to the Q buffer
cw_d4q_n d4q_n vss 8f ; 80 um of Metal4
cw_d2_p d2_p vss 4f ; 40 um of Metal3
cw_d2_n d2_n vss 4f ; 40 um of Metal3
cw_d2q_p d2q_p vss 4f ; 40 um of Metal3, output unused
cw_d2q_n d2q_n vss 4f ; 40 um of Metal3, output unused
* the dummy follows the capacitor corner by about 10 %, while the second divider's input, set by its
* clock gates, hardly moves. It is sized to centre the I/Q error between ss_hot and ff_cold.
xdummy_d4q_p d4q_p vss cap_cmim w=4.4u l=4.4u ; 29 fF, the second divider's input on the I side
xdummy_d4q_n d4q_n vss cap_cmim w=4.4u l=4.4u ; 29 fF
xdummy_d2q_p d2q_p vss cap_cmim w=4.6u l=4.6u ; 31 fF, the third divider's input on the I side
xdummy_d2q_n d2q_n vss cap_cmim w=4.6u l=4.6u ; 31 fF
cw_d1_p d1_p vss 4f ; 40 um of Metal3
cw_d1_n d1_n vss 4f ; 40 um of Metal3
cw_d1q_p d1q_p vss 4f ; 40 um of Metal3, output unused
cw_d1q_n d1q_n vss 4f ; 40 um of Metal3, output unused
.ends divider_chain

.subckt pll_top ref por_n div_rstb en pre_sel0 pre_sel1 preset band0 band1 band2 band3 code0 code1 code2 code3 code4
+ icp0 icp1 icp2 icp3 wck_p wck_n i_p i_n q_p q_n fb clk_ctl clk_cnt phase_ok swing_lo swing_hi vctrl vcc vdd vss
xbias en pre_sel0 pre_sel1 vpre ib_osc ib_div1 ib_div2 ib_div3 ib_c2c ib_wck ib_bufi ib_bufq ib_pk ithr iref
+ vbase vvar vcc vdd vss bias

xtank tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc ib_wck ib_pk ithr
+ vbase vvar wck_p wck_n pk th_lo th_hi vcc vdd vss tank_loaded
xlo pk th_lo clk_ctl swing_lo vdd vss comparator
xhi pk th_hi clk_ctl swing_hi vdd vss comparator

xchain tank_p tank_n i_p i_n q_p q_n c1g ib_div1 ib_div2 ib_div3 ib_bufi ib_bufq ib_c2c vcc vdd vss
+ divider_chain
xfbdiv c1g div_rstb fb vdd vss tspc_div4
xcntdiv fb div_rstb clk_cnt vdd vss tspc_div4
xctldiv ref por_n clk_ctl vdd vss tspc_div4

xpfd ref fb up upb dn dnb phase_ok vdd vss pfd
xpump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss pump
xfilter cp vctrl vss loop_filter

cw_fb fb vss 20f ; 200 um of Metal3 from the divider chain to the PFD and count divider
cw_ref ref vss 10f ; 100 um of Metal3 from the pad to the PFD
.ends pll_top
