.subckt osc_core tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ibias vbase vvar vcc vdd vss

* core pair
xq1 tank_p base_p tail vss npn13G2 Nx=8 ; Nx=8 for a low vbe, the tail dac needs the headroom
xq2 tank_n base_n tail vss npn13G2 Nx=8 ; matches xq1
xc1 tank_n base_p cap_cmim w=10u l=10u ; 150 fF, about 0.8 of the opposite swing reaches the base
xc2 tank_p base_n cap_cmim w=10u l=10u ; matches xc1
xr1 vbase base_p vss rppd w=0.5u l=8u ; 4.2 kOhm, far above the base reactance
xr2 vbase base_n vss rppd w=0.5u l=8u ; matches xr1
xc3 vbase vss cap_cmim w=30u l=30u ; 1.35 pF against the 3 kOhm source of vbase
xcf tank_p tank_n cap_cmim w=13.7u l=13.7u ; fixed part of the tank, puts band 15 near 8.7 GHz

* tail dac, 0.22 mA lsb, code 24 is the start-up-safe code
* the tail steps by about 0.15 V as the swing grows and kicks the gate line through the cgd of
* the dac, so a 400 uA diode holds the line
xmd ibias ibias vss vss sg13_lv_nmos w=7.2u l=0.36u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u ; 20 uA input diode, one dac unit of 7.2u/0.36u
xmm mirror_cas ibias vss vss sg13_lv_nmos w=14.4u l=0.36u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u ; two units, 40 uA into the pmos mirror
xmc mirror_p vbase mirror_cas vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode from vbase holds xmm near the diode's vds
xmp1 mirror_p mirror_p vcc vcc sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 40 uA diode, l=1u for matching
xmp2 tail_bias mirror_p vcc vcc sg13_lv_pmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; ten times xmp1
xmg tail_bias tail_bias vss vss sg13_lv_nmos w=144u l=0.36u ng=80 as=27.9p ad=27.36p ps=178.6u pd=174.4u ; 20 units at 400 uA, the line settles in about 0.4 ns
xmt0 tail gate0 vss vss sg13_lv_nmos w=79.2u l=0.36u ng=44 as=15.59p ad=15.05p ps=100.1u pd=95.92u ; 11 units, 0.22 mA, l=0.36u keeps the gate charge low
xms0 tail_bias code0 gate0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pass switch, scaled with the bit for a fast gate
xmo0 gate0 code_off0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the gate low while the bit is off
xmc0n code_off0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmc0p code_off0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmt1 tail gate1 vss vss sg13_lv_nmos w=158.4u l=0.36u ng=88 as=30.64p ad=30.1p ps=196u pd=191.8u ; 22 units, 0.44 mA
xms1 tail_bias code1 gate1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; pass switch, scaled with the bit for a fast gate
xmo1 gate1 code_off1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the gate low while the bit is off
xmc1n code_off1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmc1p code_off1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmt2 tail gate2 vss vss sg13_lv_nmos w=316.8u l=0.36u ng=176 as=60.73p ad=60.19p ps=387.9u pd=383.7u ; 44 units, 0.88 mA
xms2 tail_bias code2 gate2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; pass switch, scaled with the bit for a fast gate
xmo2 gate2 code_off2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the gate low while the bit is off
xmc2n code_off2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmc2p code_off2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmt3 tail gate3 vss vss sg13_lv_nmos w=633.6u l=0.36u ng=352 as=120.9p ad=120.4p ps=771.6u pd=767.4u ; 88 units, 1.76 mA
xms3 tail_bias code3 gate3 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; pass switch, scaled with the bit for a fast gate
xmo3 gate3 code_off3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; holds the gate low while the bit is off
xmc3n code_off3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmc3p code_off3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmt4 tail gate4 vss vss sg13_lv_nmos w=1267.2u l=0.36u ng=704 as=241.3p ad=240.8p ps=1539u pd=1535u ; 176 units, 3.52 mA
xms4 tail_bias code4 gate4 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; pass switch, scaled with the bit for a fast gate
xmo4 gate4 code_off4 vss vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; holds the gate low while the bit is off
xmc4n code_off4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmc4p code_off4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter

* band bank
* a set band bit opens its switch and lifts the plates to vdd, so the band code rises with frequency
xcb0p tank_p bank_p0 cap_cmim w=3.940u l=3.940u ; 25 fF, the step of about 90 MHz at 8 GHz
xcb0n tank_n bank_n0 cap_cmim w=3.940u l=3.940u ; matches xcb0p
xmb0 bank_p0 band_off0 bank_n0 vss sg13_lv_nmos w=6.0u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; about 40 ohm, bank q near 40
xrb0p bank_p0 band0 vss rppd w=0.5u l=40u ; 20 kOhm plate bias from the band bit
xrb0n bank_n0 band0 vss rppd w=0.5u l=40u ; matches xrb0p
xmb0n band_off0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmb0p band_off0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xcb1p tank_p bank_p1 cap_cmim w=5.437u l=5.437u ; 0.952 of twice bit 0, because its switch parasitics weigh less
xcb1n tank_n bank_n1 cap_cmim w=5.437u l=5.437u ; matches xcb1p
xmb1 bank_p1 band_off1 bank_n1 vss sg13_lv_nmos w=12.0u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; width scales with the capacitor
xrb1p bank_p1 band1 vss rppd w=0.5u l=40u ; 20 kOhm plate bias from the band bit
xrb1n bank_n1 band1 vss rppd w=0.5u l=40u ; matches xrb1p
xmb1n band_off1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmb1p band_off1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xcb2p tank_p bank_p2 cap_cmim w=7.599u l=7.599u ; 0.93 of four times bit 0, because its switch parasitics weigh less
xcb2n tank_n bank_n2 cap_cmim w=7.599u l=7.599u ; matches xcb2p
xmb2 bank_p2 band_off2 bank_n2 vss sg13_lv_nmos w=24.0u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; width scales with the capacitor
xrb2p bank_p2 band2 vss rppd w=0.5u l=40u ; 20 kOhm plate bias from the band bit
xrb2n bank_n2 band2 vss rppd w=0.5u l=40u ; matches xrb2p
xmb2n band_off2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmb2p band_off2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xcb3p tank_p bank_p3 cap_cmim w=10.689u l=10.689u ; 0.92 of eight times bit 0, because its switch parasitics weigh less
xcb3n tank_n bank_n3 cap_cmim w=10.689u l=10.689u ; matches xcb3p
xmb3 bank_p3 band_off3 bank_n3 vss sg13_lv_nmos w=48.0u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u ; width scales with the capacitor
xrb3p bank_p3 band3 vss rppd w=0.5u l=40u ; 20 kOhm plate bias from the band bit
xrb3n bank_n3 band3 vss rppd w=0.5u l=40u ; matches xrb3p
xmb3n band_off3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xmb3p band_off3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter

* varactor gate biases
* a gate must sit about one threshold above the vctrl it serves, so the string runs from vvar up
* to vcc, and its 1 MOhm draws only about 1 uA from vvar
xrs0 var_tap0 vvar vss rppd w=0.5u l=269.23u ; 0.14 of vcc - vvar
xrs1 var_tap1 var_tap0 vss rppd w=0.5u l=384.62u ; 0.2 steps, about 200 mV
xrs2 var_tap2 var_tap1 vss rppd w=0.5u l=384.62u ; matches xrs1
xrs3 var_tap3 var_tap2 vss rppd w=0.5u l=384.62u ; matches xrs1
xrs4 vcc var_tap3 vss rppd w=0.5u l=500.00u ; rest of the string to vcc
xcs0 var_tap0 vss cap_cmim w=10u l=10u ; quiet tap
xcs1 var_tap1 vss cap_cmim w=10u l=10u ; quiet tap
xcs2 var_tap2 vss cap_cmim w=10u l=10u ; quiet tap
xcs3 var_tap3 vss cap_cmim w=10u l=10u ; quiet tap

* varactors, four pairs staggered by 200 mV for a flat kvco
xck0p tank_p var_p0 cap_cmim w=7.2u l=7.2u ; about 2.5 times the varactor's largest capacitance
xmv0p vctrl var_p0 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; inversion-mode varactor, 40 fF at most
xrv0p var_tap0 var_p0 vss rppd w=0.5u l=40u ; 20 kOhm from the tap
xck0n tank_n var_n0 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv0n vctrl var_n0 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv0n var_tap0 var_n0 vss rppd w=0.5u l=40u ; matches xrv0p
xck1p tank_p var_p1 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv1p vctrl var_p1 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv1p var_tap1 var_p1 vss rppd w=0.5u l=40u ; matches xrv0p
xck1n tank_n var_n1 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv1n vctrl var_n1 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv1n var_tap1 var_n1 vss rppd w=0.5u l=40u ; matches xrv0p
xck2p tank_p var_p2 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv2p vctrl var_p2 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv2p var_tap2 var_p2 vss rppd w=0.5u l=40u ; matches xrv0p
xck2n tank_n var_n2 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv2n vctrl var_n2 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv2n var_tap2 var_n2 vss rppd w=0.5u l=40u ; matches xrv0p
xck3p tank_p var_p3 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv3p vctrl var_p3 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv3p var_tap3 var_p3 vss rppd w=0.5u l=40u ; matches xrv0p
xck3n tank_n var_n3 cap_cmim w=7.2u l=7.2u ; matches xck0p
xmv3n vctrl var_n3 vctrl vss sg13_lv_nmos w=6.4u l=0.5u ng=2 rfmode=1 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; matches xmv0p
xrv3n var_tap3 var_n3 vss rppd w=0.5u l=40u ; matches xrv0p

* wire loads
cw_tank_p tank_p vss 10f ; 100 um of Metal5 along the bank and varactors
cw_tank_n tank_n vss 10f ; 100 um of Metal5
cw_base_p base_p vss 3f ; 30 um of Metal3
cw_base_n base_n vss 3f ; 30 um of Metal3
cw_tail tail vss 10f ; 100 um of Metal2 across the dac
cw_tail_bias tail_bias vss 20f ; 200 um of Metal2 along the dac gates
.ends osc_core
