.subckt osc_core tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ibias vbase vvar vcc vdd vss

* core pair
xq1 tank_p base_p tail vss npn13G2 Nx=8 ; Nx=8 for a low vbe, the tail dac needs the headroom
xq2 tank_n base_n tail vss npn13G2 Nx=8 ; matches xq1
xc1 tank_n base_p cap_cmim w=10u l=10u ; 150 fF, about 0.8 of the opposite swing reaches the base
xc2 tank_p base_n cap_cmim w=10u l=10u ; matches xc1
xr1 vbase base_p vss rppd w=0.5u l=8u ; 4.2 kOhm, far above the base reactance
xr2 vbase base_n vss rppd w=0.5u l=8u ; matches xr1
xc3 vbase vss cap_cmim w=30u l=30u ; 1.35 pF against the source resistance of vbase
xcf tank_p tank_n cap_cmim w=12.79u l=12.79u ; 247 fF, trimmed on the extracted core: band 0 at 0.35 V at ff_cold and band 15 at 0.85 V at ss_hot lie about as far beyond 7.84 and 8.16 GHz

* tail reference
* a diode-connected cascode sits on top of the input diode, so every cascoded leg below holds its
* mirror at the input diode's vds and the short mirrors keep their ratio at every corner
xmdc ibias ibias ibias_d vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode bias at 20 uA
xmd ibias_d ibias_d vss vss sg13_lv_nmos w=7.2u l=0.36u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u ; 20 uA input diode, one dac unit of 7.2u/0.36u
xmm mirror_cas ibias_d vss vss sg13_lv_nmos w=14.4u l=0.36u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u ; two units, 40 uA into the pmos mirror
xmc mirror_p ibias mirror_cas vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice xmdc for twice its current
xmp1 mirror_p mirror_p vcc vcc sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 40 uA diode, l=1u for matching
xmp2 tail_bias mirror_p vcc vcc sg13_lv_pmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; ten times xmp1

* tail dac, 0.22 mA a code
* the tail steps by about 0.15 V as the swing grows and kicks the gate line through the cgd of
* the dac, so a 400 uA diode holds the line
xmg tail_bias tail_bias vss vss sg13_lv_nmos w=144u l=0.36u ng=80 as=27.9p ad=27.36p ps=178.6u pd=174.4u ; 20 units at 400 uA, the line settles in about 0.4 ns
xmt0 tail gate0 vss vss sg13_lv_nmos w=79.2u l=0.36u ng=44 as=15.59p ad=15.05p ps=100.1u pd=95.92u ; 11 units, 0.22 mA, l=0.36u keeps the gate charge low
xms0 tail_bias code_b0 gate0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pass switch, scaled with the bit for a fast gate
xmo0 gate0 code_n0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the gate low while the bit is off
xmt1 tail gate1 vss vss sg13_lv_nmos w=158.4u l=0.36u ng=88 as=30.64p ad=30.1p ps=196u pd=191.8u ; 22 units, 0.44 mA
xms1 tail_bias code_b1 gate1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; pass switch, scaled with the bit for a fast gate
xmo1 gate1 code_n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the gate low while the bit is off
xmt2 tail gate2 vss vss sg13_lv_nmos w=316.8u l=0.36u ng=176 as=60.73p ad=60.19p ps=387.9u pd=383.7u ; 44 units, 0.88 mA
xms2 tail_bias code_b2 gate2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; pass switch, scaled with the bit for a fast gate
xmo2 gate2 code_n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the gate low while the bit is off
xmt3 tail gate3 vss vss sg13_lv_nmos w=633.6u l=0.36u ng=352 as=120.9p ad=120.4p ps=771.6u pd=767.4u ; 88 units, 1.76 mA
xms3 tail_bias code_b3 gate3 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; pass switch, scaled with the bit for a fast gate
xmo3 gate3 code_n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; holds the gate low while the bit is off
xmt4 tail gate4 vss vss sg13_lv_nmos w=1267.2u l=0.36u ng=704 as=241.3p ad=240.8p ps=1539u pd=1535u ; 176 units, 3.52 mA
xms4 tail_bias code_b4 gate4 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; pass switch, scaled with the bit for a fast gate
xmo4 gate4 code_n4 vss vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; holds the gate low while the bit is off

* code bits, re-driven
* the re-drivers of every bit run from vdd through a 4 MHz low-pass, since their outputs hold the
* switch gates and ripple on the logic supply would otherwise reach the tank through them
xrvf vdd vdd_bits vss rppd w=0.5u l=38.5u ; 20 kOhm, the drivers draw no static current
xcvfa vdd_bits vss cap_cmim w=25.81u l=25.81u ; 1 pF, with xcvfb 2 pF, also holds the supply while a bit switches
xcvfb vdd_bits vss cap_cmim w=25.81u l=25.81u ; two halves, since a mim side stops at 30 um
xmci0n code_n0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmci0p code_n0 code0 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmcr0n code_b0 code_n0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pass switch
xmcr0p code_b0 code_n0 vdd_bits vdd_bits sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pass switch
xmci1n code_n1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmci1p code_n1 code1 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmcr1n code_b1 code_n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pass switch
xmcr1p code_b1 code_n1 vdd_bits vdd_bits sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pass switch
xmci2n code_n2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmci2p code_n2 code2 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmcr2n code_b2 code_n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pass switch
xmcr2p code_b2 code_n2 vdd_bits vdd_bits sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pass switch
xmci3n code_n3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmci3p code_n3 code3 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmcr3n code_b3 code_n3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pass switch
xmcr3p code_b3 code_n3 vdd_bits vdd_bits sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pass switch
xmci4n code_n4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmci4p code_n4 code4 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmcr4n code_b4 code_n4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pass switch
xmcr4p code_b4 code_n4 vdd_bits vdd_bits sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pass switch

* band bank
* a set band bit opens its switch and lets its plates rise to 0.4 of vcc, so the band code rises with
* frequency; a clear bit closes the switch and clamps the plates to about 0.1 V
* whatever the drawing puts between the two plates of a bit stays in series with its capacitors once the
* switch opens, so the layout straps each switch's drain and source strips on opposite sides and takes each
* plate out on its own side (layout/osc_core.tcl). The capacitors are 5 % above their first sizes, which
* gives back the span that the plates' wiring to ground still takes
xcb0p tank_p bank_p0 cap_cmim w=3.84u l=3.84u ; 23 fF, the step of about 61 MHz at 8 GHz on the extracted core
xcb0n tank_n bank_n0 cap_cmim w=3.84u l=3.84u ; matches xcb0p
xmb0 bank_p0 band_n0 bank_n0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; about 40 ohm, bank q near 40
xcb1p tank_p bank_p1 cap_cmim w=5.3u l=5.3u ; 0.952 of twice bit 0, because its switch parasitics weigh less
xcb1n tank_n bank_n1 cap_cmim w=5.3u l=5.3u ; matches xcb1p
xmb1 bank_p1 band_n1 bank_n1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; width scales with the capacitor
xcb2p tank_p bank_p2 cap_cmim w=7.41u l=7.41u ; 0.93 of four times bit 0, because its switch parasitics weigh less
xcb2n tank_n bank_n2 cap_cmim w=7.41u l=7.41u ; matches xcb2p
xmb2 bank_p2 band_n2 bank_n2 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; width scales with the capacitor
xcb3p tank_p bank_p3 cap_cmim w=10.43u l=10.43u ; 0.92 of eight times bit 0, because its switch parasitics weigh less
xcb3n tank_n bank_n3 cap_cmim w=10.43u l=10.43u ; matches xcb3p
xmb3 bank_p3 band_n3 bank_n3 vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u ; width scales with the capacitor

* plate bias and band drivers
* the open level comes from vcc and the re-driven bit only works a clamp, so the plates carry none of
* the logic supply's level; each plate node settles in about 10 ns
* the tank's common mode kicks the switch gates at twice the carrier, and a driver whose drive
* follows the logic supply turns that kick into frequency modulation, so three inverters keep the
* pin away from the switch and a capacitor holds each gate at the carrier's harmonics
xrpu0 vcc plate0 vss rppd w=0.5u l=288u ; 150 kOhm, with xrpd0 gives 0.6 V at tt and 10 uA at most
xrpd0 plate0 vss vss rppd w=0.5u l=192u ; 100 kOhm
xcpl0 plate0 vss cap_cmim w=10.59u l=10.59u ; 170 fF, 10 ns with the 60 kOhm divider
xmpl0 plate0 band_n0 clamp0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clamp, about 1 kOhm
xrcl0 clamp0 vss vss rppd w=0.5u l=23u ; 12 kOhm, a closed switch's plates rest at 0.1 V, so their common-mode swing never takes the switch's gate-drain voltage past vdd
xrb0p plate0 bank_p0 vss rppd w=0.5u l=40u ; 20 kOhm, keeps the plate's loss off the tank
xrb0n plate0 bank_n0 vss rppd w=0.5u l=40u ; matches xrb0p
xmbi0n band_a0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmbi0p band_a0 band0 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmbm0n band_b0 band_a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, isolates the pin
xmbm0p band_b0 band_a0 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, isolates the pin
xmbr0n band_n0 band_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the switch is the smallest
xmbr0p band_n0 band_b0 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, the switch is the smallest
xcgd0 band_n0 vss cap_cmim w=6.3u l=6.3u ; 60 fF, ten times the switch's overlap, holds its gate at 16 GHz
xrpu1 vcc plate1 vss rppd w=0.5u l=288u ; matches xrpu0
xrpd1 plate1 vss vss rppd w=0.5u l=192u ; matches xrpd0
xcpl1 plate1 vss cap_cmim w=10.59u l=10.59u ; matches xcpl0
xmpl1 plate1 band_n1 clamp1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmpl0
xrcl1 clamp1 vss vss rppd w=0.5u l=23u ; matches xrcl0
xrb1p plate1 bank_p1 vss rppd w=0.5u l=40u ; matches xrb0p
xrb1n plate1 bank_n1 vss rppd w=0.5u l=40u ; matches xrb0p
xmbi1n band_a1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmbi1p band_a1 band1 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmbm1n band_b1 band_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, isolates the pin
xmbm1p band_b1 band_a1 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, isolates the pin
xmbr1n band_n1 band_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scaled with the switch, holds its gate against the tank's kick
xmbr1p band_n1 band_b1 vdd_bits vdd_bits sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; scaled with the switch, holds its gate against the tank's kick
xcgd1 band_n1 vss cap_cmim w=9u l=9u ; 124 fF, scaled with the switch
xrpu2 vcc plate2 vss rppd w=0.5u l=288u ; matches xrpu0
xrpd2 plate2 vss vss rppd w=0.5u l=192u ; matches xrpd0
xcpl2 plate2 vss cap_cmim w=10.59u l=10.59u ; matches xcpl0
xmpl2 plate2 band_n2 clamp2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmpl0
xrcl2 clamp2 vss vss rppd w=0.5u l=23u ; matches xrcl0
xrb2p plate2 bank_p2 vss rppd w=0.5u l=40u ; matches xrb0p
xrb2n plate2 bank_n2 vss rppd w=0.5u l=40u ; matches xrb0p
xmbi2n band_a2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmbi2p band_a2 band2 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmbm2n band_b2 band_a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, isolates the pin
xmbm2p band_b2 band_a2 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, isolates the pin
xmbr2n band_n2 band_b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; scaled with the switch, holds its gate against the tank's kick
xmbr2p band_n2 band_b2 vdd_bits vdd_bits sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; scaled with the switch, holds its gate against the tank's kick
xcgd2 band_n2 vss cap_cmim w=12.7u l=12.7u ; 244 fF, scaled with the switch
xrpu3 vcc plate3 vss rppd w=0.5u l=288u ; matches xrpu0
xrpd3 plate3 vss vss rppd w=0.5u l=192u ; matches xrpd0
xcpl3 plate3 vss cap_cmim w=10.59u l=10.59u ; matches xcpl0
xmpl3 plate3 band_n3 clamp3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmpl0
xrcl3 clamp3 vss vss rppd w=0.5u l=23u ; matches xrcl0
xrb3p plate3 bank_p3 vss rppd w=0.5u l=40u ; matches xrb0p
xrb3n plate3 bank_n3 vss rppd w=0.5u l=40u ; matches xrb0p
xmbi3n band_a3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum input inverter
xmbi3p band_a3 band3 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum input inverter
xmbm3n band_b3 band_a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, isolates the pin
xmbm3p band_b3 band_a3 vdd_bits vdd_bits sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, isolates the pin
xmbr3n band_n3 band_b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; scaled with the switch, holds its gate against the tank's kick
xmbr3p band_n3 band_b3 vdd_bits vdd_bits sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; scaled with the switch, holds its gate against the tank's kick
xcgd3 band_n3 vss cap_cmim w=18u l=18u ; 490 fF, scaled with the switch

* varactor gate taps
* a 10 uA string stands on vvar, fed from the top and drained at the bottom by matched mirrors of one
* copy of the tail reference, so the taps sit at fixed offsets above the threshold replica and vvar
* carries almost no current; the offsets go as ibias times rppd and do not move with the resistor corner.
* Every mirror of the string is 2 um long for its flicker, except xmsn, which copies the dac unit and so
* keeps its length: at the same gate voltage a 2 um device carried a third more of the 0.36 um copy's
* current at ff_cold than at ss_hot
xmsn str_cas ibias_d vss vss sg13_lv_nmos w=3.6u l=0.36u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; half of xmd, 10 uA
xmsc str_gate ibias str_cas vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of xmdc
xmsd str_gate str_gate vcc vcc sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; weak inversion, so its mirror works with 0.15 V across it; 2 um for its flicker
xmsp var_top str_gate vcc vcc sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; matches xmsd, feeds the string
xmsq sink_ref str_gate vcc vcc sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; matches xmsd, the sink's copy of the string current
xmsr sink_ref sink_ref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; sink diode, 2 um for its flicker
xmsk sink_cas sink_ref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xmsr, drains the string
xmskc vvar ibias sink_cas vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmsc
xrs0 str_tap0 vvar vss rppd w=1u l=7.69u ; 2 kOhm, 20 mV
xrs1 str_tap1 str_tap0 vss rppd w=1u l=92.31u ; 24 kOhm, 240 mV
xrs2 str_tap2 str_tap1 vss rppd w=1u l=100u ; 26 kOhm, 260 mV
xrs3 str_tap3 str_tap2 vss rppd w=1u l=84.62u ; 22 kOhm, 220 mV
xrst var_top str_tap3 vss rppd w=1u l=2u ; short to the mirror

* tap filters
* each tap reaches its varactors through a low-pass, which takes the string's and vvar's noise off the
* gates. The taps rise from 0 V when the bias comes on and must be within 1 mV of their level when the
* logic's band search opens its first count window, 9.2 us later. The string and vvar's source add to
* the filter's own 0.43 us, so the taps settle with 0.94 us at tt and 1.0 us at ss_hot on the extracted core
xrq0 str_tap0 var_tap0 vss rppd w=0.5u l=624u ; 319 kOhm, 13 segments of 48 um
xcq0 var_tap0 vss cap_cmim w=30u l=30u ; 1.35 pF, the largest mim side
xrq1 str_tap1 var_tap1 vss rppd w=0.5u l=624u ; matches xrq0
xcq1 var_tap1 vss cap_cmim w=30u l=30u ; matches xcq0
xrq2 str_tap2 var_tap2 vss rppd w=0.5u l=624u ; matches xrq0
xcq2 var_tap2 vss cap_cmim w=30u l=30u ; matches xcq0
xrq3 str_tap3 var_tap3 vss rppd w=0.5u l=624u ; matches xrq0
xcq3 var_tap3 vss cap_cmim w=30u l=30u ; matches xcq0

* varactors
* inversion-mode lv nmos with source, drain and p-well on vctrl, in isolated wells tied to vcc, so the
* oxide sees only the gate-to-vctrl voltage; the wells' junction to the isolation loads vctrl and is
* left to extraction
* the taps and sizes, largest at the ends, keep kvco within about 5 % over the lock span at every corner
xck0p tank_p var_p0 cap_cmim w=11.49u l=11.49u ; 200 fF, 67 fF a varactor
xmv0pa vctrl var_p0 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; 9 to 23 fF, l=0.25u and 1.6u fingers for q near 10
xmv0pb vctrl var_p0 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv0pc vctrl var_p0 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv0p var_tap0 var_p0 vss rppd w=0.5u l=40u ; 20 kOhm from the tap
xck0n tank_n var_n0 cap_cmim w=11.49u l=11.49u ; matches xck0p
xmv0na vctrl var_n0 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv0nb vctrl var_n0 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv0nc vctrl var_n0 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv0n var_tap0 var_n0 vss rppd w=0.5u l=40u ; matches xrv0p
xck1p tank_p var_p1 cap_cmim w=9.37u l=9.37u ; 133 fF for two varactors
xmv1pa vctrl var_p1 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv1pb vctrl var_p1 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv1p var_tap1 var_p1 vss rppd w=0.5u l=40u ; matches xrv0p
xck1n tank_n var_n1 cap_cmim w=9.37u l=9.37u ; matches xck1p
xmv1na vctrl var_n1 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv1nb vctrl var_n1 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv1n var_tap1 var_n1 vss rppd w=0.5u l=40u ; matches xrv0p
xck2p tank_p var_p2 cap_cmim w=11.49u l=11.49u ; matches xck0p
xmv2pa vctrl var_p2 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv2pb vctrl var_p2 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv2pc vctrl var_p2 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv2p var_tap2 var_p2 vss rppd w=0.5u l=40u ; matches xrv0p
xck2n tank_n var_n2 cap_cmim w=11.49u l=11.49u ; matches xck0p
xmv2na vctrl var_n2 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv2nb vctrl var_n2 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv2nc vctrl var_n2 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv2n var_tap2 var_n2 vss rppd w=0.5u l=40u ; matches xrv0p
xck3p tank_p var_p3 cap_cmim w=11.49u l=11.49u ; matches xck0p
xmv3pa vctrl var_p3 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv3pb vctrl var_p3 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv3pc vctrl var_p3 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv3p var_tap3 var_p3 vss rppd w=0.5u l=40u ; matches xrv0p
xck3n tank_n var_n3 cap_cmim w=11.49u l=11.49u ; matches xck0p
xmv3na vctrl var_n3 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv3nb vctrl var_n3 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xmv3nc vctrl var_n3 vctrl vctrl sg13_lv_nmos w=6.4u l=0.25u ng=4 rfmode=1 as=1.696p ad=1.216p ps=11.72u pd=7.92u ; matches xmv0pa
xrv3n var_tap3 var_n3 vss rppd w=0.5u l=40u ; matches xrv0p

.ends osc_core
