.subckt loop_filter cp vctrl vss

* zero
xr1 cp zero vss rppd w=2u l=52.4u ; 6.8 kOhm, w=2u for a short stripe
xc1a zero vss cap_cmim w=70.6u l=70.6u ; four plates make C1 = 30 pF
xc1b zero vss cap_cmim w=70.6u l=70.6u ; four plates make C1 = 30 pF
xc1c zero vss cap_cmim w=70.6u l=70.6u ; four plates make C1 = 30 pF
xc1d zero vss cap_cmim w=70.6u l=70.6u ; four plates make C1 = 30 pF

* ripple
xc2 cp vss cap_cmim w=23u l=23u ; 0.8 pF

* third pole
xr3 cp vctrl vss rppd w=1u l=7.5u ; 2 kOhm
xc3 vctrl vss cap_cmim w=14.1u l=14.1u ; 0.3 pF

* wires
cw_cp cp vss 3f ; 30 um of Metal2
cw_vctrl vctrl vss 10f ; 100 um of Metal2 to the varactors

.ends loop_filter
