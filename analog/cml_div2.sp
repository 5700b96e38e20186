.subckt cml_div2 in_p in_n i_p i_n q_p q_n ibias vcc vss itail=3m

* sizes that follow the instance current
.param ilatch='itail/2'
.param nx_pair='max(1, nint(itail/1.5m))'
.param rload_w='ilatch*3.33e-3'
* the 3m instance sits on the tank and takes 0.3 of its swing through the coupling divider to stay
* within 25 fF, while the others take a CML swing almost whole. The 1m instance sees the slowest clock
* edges, so its clock pair runs at a lower density to switch more of its current.
.param clock_density='itail > 1.3m ? 37.5 : 25'
.param clock_w='itail/4/clock_density'
.param clock_ng='2*max(1, nint(clock_w/2.5u))'
.param clock_wf='clock_w/clock_ng'
.param tail_w='4u*ilatch/20u'
.param tail_ng='2*max(1, nint(tail_w/4u))'
.param tail_wf='tail_w/tail_ng'
* gate load a side, two clock devices at 1.4 fF/um
.param clock_c='2.8e-9*clock_w'
.param couple_ratio='itail > 2m ? 0.48 : 9'
.param couple_side='sqrt(clock_c*couple_ratio/1.5e-3)'

* load resistors
xr1 vcc i_p vss rppd w={rload_w} l=3.9u ; 216 ohm at 3m, width follows ilatch so the drop stays 0.3 V
xr2 vcc i_n vss rppd w={rload_w} l=3.9u ; 216 ohm at 3m, width follows ilatch so the drop stays 0.3 V
xr3 vcc q_p vss rppd w={rload_w} l=3.9u ; 216 ohm at 3m, width follows ilatch so the drop stays 0.3 V
xr4 vcc q_n vss rppd w={rload_w} l=3.9u ; 216 ohm at 3m, width follows ilatch so the drop stays 0.3 V

* stack at ss_hot on 1.425 V, from the schematic in the divider bench (8 GHz, 0.4 V a side):
* load swing 0.30 V, latch pair Vbe 0.81 V with the emitters near 0.59 V, clock pair Vds 0.25 V,
* tail Vds 0.32 V. The least Vce over every drive of that bench is 0.44 V.

* master latch, transparent while in_p is high
xq1 i_n q_n master_sample vss npn13G2 Nx={nx_pair} ; 0.75 mA an emitter at 3m
xq2 i_p q_p master_sample vss npn13G2 Nx={nx_pair} ; 0.75 mA an emitter at 3m
xq3 i_n i_p master_hold vss npn13G2 Nx={nx_pair} ; same as the sampling pair
xq4 i_p i_n master_hold vss npn13G2 Nx={nx_pair} ; same as the sampling pair
xm1 master_sample clock_p master_tail vss sg13_lv_nmos w={clock_w} l=0.13u ng={clock_ng}
+ as={clock_wf*(2*0.34u+(clock_ng/2-1)*0.38u)} ad={clock_wf*clock_ng/2*0.38u}
+ ps={2*(clock_ng/2+1)*clock_wf+2*(2*0.34u+(clock_ng/2-1)*0.38u)} pd={clock_ng*(clock_wf+0.38u)} ; 37.5 uA/um at balance, 25 at 1m
xm2 master_hold clock_n master_tail vss sg13_lv_nmos w={clock_w} l=0.13u ng={clock_ng}
+ as={clock_wf*(2*0.34u+(clock_ng/2-1)*0.38u)} ad={clock_wf*clock_ng/2*0.38u}
+ ps={2*(clock_ng/2+1)*clock_wf+2*(2*0.34u+(clock_ng/2-1)*0.38u)} pd={clock_ng*(clock_wf+0.38u)} ; 37.5 uA/um at balance, 25 at 1m
xm3 master_tail ibias vss vss sg13_lv_nmos w={tail_w} l=0.5u ng={tail_ng}
+ as={tail_wf*(2*0.34u+(tail_ng/2-1)*0.38u)} ad={tail_wf*tail_ng/2*0.38u}
+ ps={2*(tail_ng/2+1)*tail_wf+2*(2*0.34u+(tail_ng/2-1)*0.38u)} pd={tail_ng*(tail_wf+0.38u)} ; ilatch from the 20 uA diode

* slave latch, transparent while in_n is high
xq5 q_n i_p slave_sample vss npn13G2 Nx={nx_pair} ; 0.75 mA an emitter at 3m
xq6 q_p i_n slave_sample vss npn13G2 Nx={nx_pair} ; 0.75 mA an emitter at 3m
xq7 q_n q_p slave_hold vss npn13G2 Nx={nx_pair} ; same as the sampling pair
xq8 q_p q_n slave_hold vss npn13G2 Nx={nx_pair} ; same as the sampling pair
xm4 slave_sample clock_n slave_tail vss sg13_lv_nmos w={clock_w} l=0.13u ng={clock_ng}
+ as={clock_wf*(2*0.34u+(clock_ng/2-1)*0.38u)} ad={clock_wf*clock_ng/2*0.38u}
+ ps={2*(clock_ng/2+1)*clock_wf+2*(2*0.34u+(clock_ng/2-1)*0.38u)} pd={clock_ng*(clock_wf+0.38u)} ; 37.5 uA/um at balance, 25 at 1m
xm5 slave_hold clock_p slave_tail vss sg13_lv_nmos w={clock_w} l=0.13u ng={clock_ng}
+ as={clock_wf*(2*0.34u+(clock_ng/2-1)*0.38u)} ad={clock_wf*clock_ng/2*0.38u}
+ ps={2*(clock_ng/2+1)*clock_wf+2*(2*0.34u+(clock_ng/2-1)*0.38u)} pd={clock_ng*(clock_wf+0.38u)} ; 37.5 uA/um at balance, 25 at 1m
xm6 slave_tail ibias vss vss sg13_lv_nmos w={tail_w} l=0.5u ng={tail_ng}
+ as={tail_wf*(2*0.34u+(tail_ng/2-1)*0.38u)} ad={tail_wf*tail_ng/2*0.38u}
+ ps={2*(tail_ng/2+1)*tail_wf+2*(2*0.34u+(tail_ng/2-1)*0.38u)} pd={tail_ng*(tail_wf+0.38u)} ; ilatch from the 20 uA diode

* clock coupling
xc1 in_p clock_p cap_cmim w={couple_side} l={couple_side} ; 0.30 of the drive at 3m, 0.88 elsewhere
xc2 in_n clock_n cap_cmim w={couple_side} l={couple_side} ; 0.30 of the drive at 3m, 0.88 elsewhere
xr5 clock_bias clock_p vss rppd w=0.5u l=20u ; 10.5 kOhm, far above the gate reactance
xr6 clock_bias clock_n vss rppd w=0.5u l=20u ; 10.5 kOhm, far above the gate reactance

* bias
xm7 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA diode, unit of the tails
xm8 mirror ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA into the pmos mirror
xm9 mirror mirror vcc vcc sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; l=0.5u for matching
xm10 clock_bias mirror vcc vcc sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA into the replica
xm11 clock_bias clock_bias replica vss sg13_lv_nmos w={20u/clock_density} l=0.13u ng=1 as={20u/clock_density*0.34u} ad={20u/clock_density*0.34u} ps={2*(20u/clock_density+0.34u)} pd={2*(20u/clock_density+0.34u)} ; clock pair density, sets the gate bias near 1.03 V at tt
xr7 replica vss vss rppd w=0.5u l=23u ; 0.29 V at 24 uA, stands for the tail drop
xc3 clock_bias vss cap_cmim w=14u l=14u ; 0.3 pF against the 2f ripple of the gates
xc4 ibias vss cap_cmim w=14u l=14u ; 0.3 pF against the tail ripple

* wire loads
cw_i_p i_p vss 3f ; 30 um of Metal2
cw_i_n i_n vss 3f ; 30 um of Metal2
cw_q_p q_p vss 3f ; 30 um of Metal2
cw_q_n q_n vss 3f ; 30 um of Metal2
cw_in_p in_p vss 2f ; 20 um of Metal5
cw_in_n in_n vss 2f ; 20 um of Metal5
cw_clock_p clock_p vss 2f ; 20 um of Metal2
cw_clock_n clock_n vss 2f ; 20 um of Metal2

.ends cml_div2
