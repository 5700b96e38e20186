.subckt cml2cmos in_p in_n out ibias vcc vdd vss

* preamplifier
* the pair runs on a bias current, so its gain holds at ss with -40 C where the inverters alone are too slow
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1.0u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA diode, unit of the tail
xmt tail ibias vss vss sg13_lv_nmos w=20u l=1.0u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; five units, 125 uA at tt with its higher drain voltage
xmdp an in_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; switches fully at 0.3 V differential peak
xmdn ap in_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; switches fully at 0.3 V differential peak
xrlp vdd ap vss rppd w=0.5u l=7.5u ; 4 kOhm, 0.5 V a side when the pair switches
xrln vdd an vss rppd w=0.5u l=7.5u ; 4 kOhm, 0.5 V a side when the pair switches

* true side, ac coupled and self biased
* each side is centred on its own trip point, so both edges of out keep the input's timing
xcp gp ap cap_cmim w=7u l=7u ; 75 fF, bottom plate on the driven node
xrp gp hp vss rppd w=0.5u l=40u ; 20 kOhm, corner near 100 MHz with the coupling cap
xm1pp hp gp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; twice the nmos for a trip point near vdd/2
xm1pn hp gp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 20 uA at the trip point, tt
xm2pp kp hp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; same ratio as the first stage
xm2pn kp hp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same ratio as the first stage

* complement side, the same load on the preamplifier
xcn gn an cap_cmim w=7u l=7u ; 75 fF, bottom plate on the driven node
xrn gn hn vss rppd w=0.5u l=40u ; 20 kOhm, corner near 100 MHz with the coupling cap
xm1np hn gn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; twice the nmos for a trip point near vdd/2
xm1nn hn gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 20 uA at the trip point, tt
xm2np kn hn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; same ratio as the first stage
xm2nn kn hn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same ratio as the first stage

* output
xm3p m kp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; same ratio as the first stage
xm3n m kp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same ratio as the first stage
xmop out m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; drives the divider clock and wire
xmon out m vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the divider clock and wire

* wire loads
cw_in_p in_p vss 2f ; 20 um of Metal2
cw_in_n in_n vss 2f ; 20 um of Metal2
cw_ap ap vss 1f ; 10 um of Metal1
cw_an an vss 1f ; 10 um of Metal1
cw_out out vss 3f ; 30 um of Metal2
.ends cml2cmos
