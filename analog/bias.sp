.subckt bias en pre_sel0 pre_sel1 vpre ib_osc ib_div1 ib_div2 ib_div3 ib_c2c ib_wck ib_bufi ib_bufq ib_pk ithr iref vbase vvar vcc vdd vss

* enable, level shifted to vcc
xmen1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmen2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmls1 on_n en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overpowers the cross pair
xmls2 on enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overpowers the cross pair
xmls3 on_n on vcc vcc sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair
xmls4 on on_n vcc vcc sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair

* bandgap core
xmpa a pg vcc vcc sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit source of 10 uA, l=4u for output resistance
xmpb b pg vcc vcc sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit source, matches xmpa
xqa a a vss vss npn13G2 Nx=1 ; 1 of the 1:8 pair
xqb e8 e8 vss vss npn13G2 Nx=8 ; 8 of the 1:8 pair
xr1 b e8 vss rppd w=1u l=58.23u ; 15.03 kOhm, delta vbe over it is the ptat share
xr2a a vss vss rppd w=1u l=431.61u ; 110.95 kOhm, its ratio to xr1 flattens the current
xr2b b vss vss rppd w=1u l=431.61u ; matches xr2a

* error amplifier
xmn1 amp_m b tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; weak inversion, so one vbe of common mode is enough at ss_hot
xmn2 pg a tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xmn1
xml1 amp_m amp_m vcc vcc sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit density, so pg rests where the sources need it
xml2 pg amp_m vcc vcc sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xml1
xmnt tail nb vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 20 uA tail, four times xmnb
xmnb nb nb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail mirror input at 5 uA
xmpnb nb pg vcc vcc sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half unit, biases the tail from the core
xcc pg vcc cap_cmim w=20u l=20u ; 0.6 pF, pg follows vcc during the ramp

* start-up
* the core also balances with no diode current, both inputs at the same resistive level,
* so the kick holds pg low until xqs draws current.
xqs ps b vss vss npn13G2 Nx=2 ; twice the diode current of xqa
xmps ps ps vcc vcc sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sense mirror input
xmps2 sense ps vcc vcc sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of xmps
xmsw1 sense on sw1 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; three in series stay well under the sense current at ff_cold
xmsw2 sw1 on sw2 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; see xmsw1
xmsw3 sw2 on vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; see xmsw1
xmsd sense on vcc vcc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds sense high while disabled
xmsi1 kick sense vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter
xmsi2 kick sense vcc vcc sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; inverter
xmk pg kick vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; l=4u limits the kick and its overshoot
xmoff pg on vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls pg to vcc while disabled

* current outputs
xmo_ib_osc ib_osc pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_div1 ib_div1 pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_div2 ib_div2 pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_div3 ib_div3 pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_c2c ib_c2c pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_wck ib_wck pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_bufi ib_bufi pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_bufq ib_bufq pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_ib_pk ib_pk pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA
xmo_iref iref pg vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; two units, 20 uA

* ithr
* the peak detector's thresholds are ithr through rppd. The bandgap current times rppd rises with
* temperature faster than the detector's mean does, so xqt sinks a ptat current straight from the pin.
xmof ithr pg vcc vcc sg13_lv_pmos w=16.59u l=4u ng=4 as=4.396p ad=3.152p ps=27.005u pd=18.11u ; flat part, 2.07 units
xqt ithr a et vss npn13G2 Nx=10 ; Nx=10 against xqa, the delta vbe across xrp gives the ptat part, out of saturation down to 0.3 V at the pin
xrp et vss vss rppd w=0.5u l=263u ; 136 kOhm, 0.8 uA of ptat at 27 C

* vbase
xmvb vbase pg vcc vcc sg13_lv_pmos w=64u l=4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 8 units, 80 uA keeps the source impedance well under 5 kOhm
xrvb vbase vbd vss rppd w=1u l=13.3u ; 3.5 kOhm, lifts vbase so the tail dac keeps 50 mV of margin at code 31 at ss_hot
xmvbo vbase on_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears the leakage of xmvb while disabled
xqvb vbd vbd vss vss npn13G2 Nx=1 ; vbe like that of the oscillator pair

* vvar
* the replica runs in weak inversion, so vvar falls about 0.35 mV/K faster than the varactors'
* threshold and lowers their capacitance at hot against the tank's drift at fixed codes
xmvv vvar pg vcc vcc sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; four units, 40 uA, so vvar's source is about 9 kOhm
xroff vvar vvd vss rppd w=4u l=120u ; 7.8 kOhm, brings vvar back to about 0.5 V at tt
xmvv2 vvd vvd vss vss sg13_lv_nmos w=320u l=1u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u ; 0.125 uA/um, weak inversion

* vpre ladder and selector
* pre_sel1 takes precedence, so pre_sel = 3 also gives 0.8 V.
xmlad l80 pg vcc vcc sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit, 10 uA into the ladder
xrl3 l80 vbg vss rppd w=1u l=77.97u ; 20.1 kOhm, 0.2 V a step
xrl2 vbg l40 vss rppd w=1u l=77.97u ; matches xrl3
xrl1 l40 l20 vss rppd w=1u l=77.97u ; matches xrl3
xrl0 l20 vss vss rppd w=1u l=77.97u ; matches xrl3
xms0i1 s0b pre_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xms0i2 s0b pre_sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xms1i1 s1b pre_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xms1i2 s1b pre_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmt40n l40 s0b mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
xmt40p l40 pre_sel0 mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission gate
xmt60n vbg pre_sel0 mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
xmt60p vbg s0b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission gate
xmtmidn mid s1b vpre vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
xmtmidp mid pre_sel1 vpre vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission gate
xmt80n l80 pre_sel1 vpre vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
xmt80p l80 s1b vpre vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission gate

* wire loads
cw_pg pg vss 30f ; 300 um of Metal2 along the mirror row
cw_ib_osc ib_osc vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_div1 ib_div1 vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_div2 ib_div2 vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_div3 ib_div3 vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_c2c ib_c2c vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_wck ib_wck vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_bufi ib_bufi vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_bufq ib_bufq vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ib_pk ib_pk vss 100f ; up to 1 mm of Metal3 to the consumer
cw_ithr ithr vss 100f ; up to 1 mm of Metal3 to the consumer
cw_iref iref vss 100f ; up to 1 mm of Metal3 to the consumer
cw_vbase vbase vss 50f ; 500 um of Metal3 to the core
cw_vvar vvar vss 50f ; 500 um of Metal3 to the core
cw_vpre vpre vss 50f ; 500 um of Metal3 to the pump
.ends bias
