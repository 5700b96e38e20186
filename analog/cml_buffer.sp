.subckt cml_buffer in_p in_n out_p out_n ibias vcc vss itail=4m
.param nx={max(1, floor(itail/1.6m))}
.param wload={itail*1.25e-3}
.param ntail={2*floor(itail/40u+0.5)}
.param wtail={ntail*2u}

* the 4 mA instance takes the tank, whose swing is up to four times a divider's, so its
* coupling capacitor passes about 0.36 of the input to the bases against 0.6 in the others.
.param wcouple={itail > 3m ? 4.3u : 6.8u}

* switching pair and loads
xq1 out_n base_p tail vss npn13G2 Nx={nx} ; at most 2.5 mA an emitter fully switched, near peak ft
xq2 out_p base_n tail vss npn13G2 Nx={nx} ; matches xq1
xr1 vcc out_n vss rppd w={wload} l=2u ; 0.47 V across at itail, 116 ohm for 4 mA
xr2 vcc out_p vss rppd w={wload} l=2u ; matches xr1

* input coupling
xc1 in_p base_p cap_cmim w={wcouple} l={wcouple} ; 28 fF on the tank, 69 fF on a divider
xc2 in_n base_n cap_cmim w={wcouple} l={wcouple} ; matches xc1
xc4 base_p vss cap_cmim w=4.4u l=4.4u ; 29 fF base shunt, divides the input with xc1
xc5 base_n vss cap_cmim w=4.4u l=4.4u ; matches xc4
xr3 vbase base_p vss rppd w=0.5u l=5u ; 2.8 kOhm, drops under 30 mV of base current
xr4 vbase base_n vss rppd w=0.5u l=5u ; matches xr3

* base bias, one vbe plus 0.6 of the rest of vcc
xr5 vcc vbase vss rppd w=0.5u l=9u ; 60 uA branch
xq3 vbase vbase replica vss npn13G2 Nx=1 ; tracks the pair vbe over temperature
xr6 replica vss vss rppd w=0.5u l=15u ; 0.42 V at tt, leaves 0.3 V on the tail
xc3 vbase vss cap_cmim w=10u l=10u ; 150 fF, holds vbase against the common-mode ripple

* tail mirror
xm1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA diode, one 2 um finger as the unit
xm2 tail ibias vss vss sg13_lv_nmos w={wtail} l=0.5u ng={ntail}
+ as={2u*(0.68u+(ntail/2-1)*0.38u)} ad={2u*ntail/2*0.38u}
+ ps={4*(2u+0.34u)+(ntail-2)*(2u+0.38u)} pd={ntail*(2u+0.38u)} ; itail/20 uA unit fingers, rounded to an even count

* wire loads
cw_in_p in_p vss 2f ; 20 um of Metal5 from the tank
cw_in_n in_n vss 2f ; 20 um of Metal5 from the tank
cw_base_p base_p vss 1f ; 10 um of Metal2
cw_base_n base_n vss 1f ; 10 um of Metal2
cw_out_p out_p vss 3f ; 30 um of Metal3
cw_out_n out_n vss 3f ; 30 um of Metal3
cw_tail tail vss 5f ; 50 um of Metal1 along the tail fingers
.ends cml_buffer
