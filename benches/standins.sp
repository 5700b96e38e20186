* behavioural stand-ins for the loop, bench use only

* oscillator phase in radians, 280 MHz/V through 8 GHz at 0.6 V
.subckt phase_vco vctrl phi
b_phi 0 phi i = 2 * pi * (8e9 + 280e6 * (v(vctrl) - 0.6))
c_phi phi 0 1
.ends phase_vco

* tank drive, 0.4 V a side behind the half-tank resistance
.subckt tank_standin phi tank_p tank_n vcc
b_p drive_p 0 v = v(vcc) + 0.4 * sin(v(phi))
b_n drive_n 0 v = v(vcc) - 0.4 * sin(v(phi))
r_p drive_p tank_p 150
r_n drive_n tank_n 150
.ends tank_standin

* cml clock at the oscillator phase divided by ratio
.subckt cml_standin phi out_p out_n vcc ratio=2
b_p drive_p 0 v = v(vcc) - 0.15 + 0.15 * tanh(4 * sin(v(phi) / {ratio}))
b_n drive_n 0 v = v(vcc) - 0.15 - 0.15 * tanh(4 * sin(v(phi) / {ratio}))
r_p drive_p out_p 100
r_n drive_n out_n 100
.ends cml_standin

* cmos clock at the oscillator phase divided by ratio
.subckt cmos_standin phi out vdd ratio=8
b_out drive 0 v = v(vdd) / 2 * (1 + tanh(8 * sin(v(phi) / {ratio})))
r_out drive out 50
.ends cmos_standin

* feedback divider: holds the phase at reset release, first edge a quarter period later
.subckt fb_standin phi rstb fb vdd
b_control control 0 v = v(vdd) - v(rstb)
s_hold hold phi control 0 hold_switch
c_hold hold 0 1p
b_fb drive 0 v = v(rstb) > v(vdd) / 2 ? v(vdd) / 2 * (1 + tanh(8 * sin((v(phi) - v(hold)) / 32 - pi / 2))) : 0
r_fb drive fb 50
.model hold_switch sw(vt=0.6 vh=0.05 ron=1 roff=1e12)
.ends fb_standin

* tristate pfd, 150 ps reset path, phase_ok tied high
.subckt pfd_standin ref fb up upb dn dnb phase_ok vdd vss
a_in [ref fb] [ref_d fb_d] pfd_adc
a_one one pfd_one
a_up one ref_d none reset up_d upb_d pfd_flop
a_dn one fb_d none reset dn_d dnb_d pfd_flop
a_reset [up_d dn_d] reset pfd_and
a_out [up_d upb_d dn_d dnb_d one] [up upb dn dnb phase_ok] pfd_dac
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=0)
.model pfd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=150e-12 fall_delay=150e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends pfd_standin

* pump, 360 uA
.subckt pump_standin up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss
b_cp vss cp i = 180u * (tanh(40 * (v(up) - 0.6)) - tanh(40 * (v(dn) - 0.6)))
.ends pump_standin

* filter with ideal parts
.subckt filter_standin cp vctrl vss
r1 cp zero 6.8k
c1 zero vss 30p
c2 cp vss 0.8p
r3 cp vctrl 2k
c3 vctrl vss 0.3p
.ends filter_standin
