.subckt pump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss

* reference
* a wide-swing cascode mirror: iref comes in at the cascode gate, and the drop across xrcas puts
* the drain of every main device about 0.16 V up, whatever the corner, because iref is the bandgap
* voltage over an rppd
xrcas iref vbn vss rppd w=1u l=33.8u ; 8.75 kOhm, 0.175 V at 20 uA
xmrefc vbn iref xref vss sg13_lv_nmos w=6u l=1u ng=12 as=1.29e-12 ad=1.14e-12 ps=1.216e-05 pd=1.056e-05 ; cascode, same fingers as xmref
xmref xref vbn vss vss sg13_lv_nmos w=6u l=1u ng=12 as=1.29e-12 ad=1.14e-12 ps=1.216e-05 pd=1.056e-05 ; 12 fingers of 0.5u, 1.67 uA each, dense enough to keep xmrefc saturated at ff and 105 C
xchold vbn vss cap_cmim w=36u l=36u ; 2 pF, holds vbn against kicks through the main devices' drains
xmrefp pbias vbn vss vss sg13_lv_nmos w=4u l=1u ng=8 as=9.1e-13 ad=7.6e-13 ps=8.64e-06 pd=7.04e-06 ; 8 fingers give about 20 uA with the drain at pbias, more shifts the follower's offset at 0.4 V
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05 ; pmos bias diode

* code bits
* an enabled segment's cascode gate is passed iref itself, so it sits exactly where the always-on
* cascodes do
xminv0_p icp0b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv0_n icp0b icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmgate0_on gate0 icp0 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; passes iref with 0.6 V of drive
xmgate0_off gate0 icp0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; grounds the cascode gates
xminv1_p icp1b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv1_n icp1b icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmgate1_on gate1 icp1 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; passes iref with 0.6 V of drive
xmgate1_off gate1 icp1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; grounds the cascode gates
xminv2_p icp2b icp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv2_n icp2b icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmgate2_on gate2 icp2 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; passes iref with 0.6 V of drive
xmgate2_off gate2 icp2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; grounds the cascode gates
xminv3_p icp3b icp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv3_n icp3b icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmgate3_on gate3 icp3 iref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; passes iref with 0.6 V of drive
xmgate3_off gate3 icp3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; grounds the cascode gates

* preset
xminvp_p presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; preset inverter
xminvp_n presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; preset inverter

* down sources
* 15 + code units of 7 fingers, 11.67 uA a unit, each segment switched at its cascode gate
* they stay on through preset, when idle and cp are one node, so that no bias node has to recover
* on release
xmdnb dnb_x vbn vss vss sg13_lv_nmos w=52.5u l=1u ng=105 as=1.005e-11 ad=1.005e-11 ps=9.32e-05 pd=9.32e-05 ; 15 units always on
xmdcb dn_src iref dnb_x vss sg13_lv_nmos w=52.5u l=1u ng=105 as=1.005e-11 ad=1.005e-11 ps=9.32e-05 pd=9.32e-05 ; cascode
xmdn0 dn0_x vbn vss vss sg13_lv_nmos w=3.5u l=1u ng=7 as=7.4e-13 ad=7.4e-13 ps=6.96e-06 pd=6.96e-06 ; 1 unit
xmdc0 dn_src gate0 dn0_x vss sg13_lv_nmos w=3.5u l=1u ng=7 as=7.4e-13 ad=7.4e-13 ps=6.96e-06 pd=6.96e-06 ; cascode and switch
xmdn1 dn1_x vbn vss vss sg13_lv_nmos w=7u l=1u ng=14 as=1.48e-12 ad=1.33e-12 ps=1.392e-05 pd=1.232e-05 ; 2 units
xmdc1 dn_src gate1 dn1_x vss sg13_lv_nmos w=7u l=1u ng=14 as=1.48e-12 ad=1.33e-12 ps=1.392e-05 pd=1.232e-05 ; cascode and switch
xmdn2 dn2_x vbn vss vss sg13_lv_nmos w=14u l=1u ng=28 as=2.81e-12 ad=2.66e-12 ps=2.624e-05 pd=2.464e-05 ; 4 units
xmdc2 dn_src gate2 dn2_x vss sg13_lv_nmos w=14u l=1u ng=28 as=2.81e-12 ad=2.66e-12 ps=2.624e-05 pd=2.464e-05 ; cascode and switch
xmdn3 dn3_x vbn vss vss sg13_lv_nmos w=28u l=1u ng=56 as=5.47e-12 ad=5.32e-12 ps=5.088e-05 pd=4.928e-05 ; 8 units
xmdc3 dn_src gate3 dn3_x vss sg13_lv_nmos w=28u l=1u ng=56 as=5.47e-12 ad=5.32e-12 ps=5.088e-05 pd=4.928e-05 ; cascode and switch

* up source
xmup up_src vbp vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14 as=1.48e-11 ad=1.33e-11 ps=8.592e-05 pd=7.532e-05 ; 14 fingers of 5u, 350 uA with 0.2 V across at ss_hot

* steering
xmupc cp upb up_src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4e-12 ad=3.8e-12 ps=2.84e-05 pd=2.38e-05 ; up to cp
xmupi idle up up_src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4e-12 ad=3.8e-12 ps=2.84e-05 pd=2.38e-05 ; up to idle, same as xmupc
xmdnc cp dn dn_src vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; down from cp
xmdni idle dnb dn_src vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; down from idle, same as xmdnc

* replica branch, a seventh of the output branch
* the down replica is one finger a unit, so mid carries the code's current and the up replica
* is made to source it at cp
xmrdb rdb_x vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=15 as=1.5e-12 ad=1.5e-12 ps=1.4e-05 pd=1.4e-05 ; 15 units always on
xmrcb rep_dn iref rdb_x vss sg13_lv_nmos w=7.5u l=1u ng=15 as=1.5e-12 ad=1.5e-12 ps=1.4e-05 pd=1.4e-05 ; cascode
xmrd0 rd0_x vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; 1 unit
xmrc0 rep_dn gate0 rd0_x vss sg13_lv_nmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; cascode and switch
xmrd1 rd1_x vbn vss vss sg13_lv_nmos w=1u l=1u ng=2 as=3.4e-13 ad=1.9e-13 ps=3.36e-06 pd=1.76e-06 ; 2 units
xmrc1 rep_dn gate1 rd1_x vss sg13_lv_nmos w=1u l=1u ng=2 as=3.4e-13 ad=1.9e-13 ps=3.36e-06 pd=1.76e-06 ; cascode and switch
xmrd2 rd2_x vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=5.3e-13 ad=3.8e-13 ps=5.12e-06 pd=3.52e-06 ; 4 units
xmrc2 rep_dn gate2 rd2_x vss sg13_lv_nmos w=2u l=1u ng=4 as=5.3e-13 ad=3.8e-13 ps=5.12e-06 pd=3.52e-06 ; cascode and switch
xmrd3 rd3_x vbn vss vss sg13_lv_nmos w=4u l=1u ng=8 as=9.1e-13 ad=7.6e-13 ps=8.64e-06 pd=7.04e-06 ; 8 units
xmrc3 rep_dn gate3 rd3_x vss sg13_lv_nmos w=4u l=1u ng=8 as=9.1e-13 ad=7.6e-13 ps=8.64e-06 pd=7.04e-06 ; cascode and switch
xmrdnc mid vdd rep_dn vss sg13_lv_nmos w=1.43u l=0.13u ng=1 as=4.862e-13 ad=4.862e-13 ps=3.54e-06 pd=3.54e-06 ; a seventh of xmdnc, held on
xmrup rep_up vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 ; two fingers of xmup
xmrupc mid vss rep_up vdd sg13_lv_pmos w=2.86u l=0.13u ng=2 as=9.724e-13 ad=5.434e-13 ps=7.08e-06 pd=3.62e-06 ; a seventh of xmupc, held on

* replica amplifier sets vbp so that mid sits at cp
* it follows vpre during preset, when the sources feed idle and cp as one node, so that they cannot
* pull cp along with them. vpre reaches it through a 200 ns filter, because a step of vpre would
* otherwise slew vbp and dump the difference of up and down into cp.
xrslow vpre vpre_slow vss rppd w=0.5u l=200u ; about 100 kOhm
xcslow vpre_slow vss cap_cmim w=36u l=36u ; 2 pF
* cp reaches it through the same filter. mid can follow a step of cp only by moving vbp, and without
* the filter each pulse moved vbp, and the up source with it, for the next few reference cycles.
xrcpslow cp cp_slow vss rppd w=0.5u l=200u ; about 100 kOhm
xccpslow cp_slow vss cap_cmim w=36u l=36u ; 2 pF
xmrinc_n cp_slow presetb rin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; amplifier input from the filtered cp
xmrinc_p cp_slow preset rin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; amplifier input from the filtered cp
xmrinp_n vpre_slow preset rin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; amplifier input from vpre
xmrinp_p vpre_slow presetb rin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; amplifier input from vpre
* rail-to-rail input so it works from 0.35 to 0.85 V
xmrtn rtn vbn vss vss sg13_lv_nmos w=3u l=1u ng=6 as=7.2e-13 ad=5.7e-13 ps=6.88e-06 pd=5.28e-06 ; about 10 uA tail
xmrn1 ra1 mid rtn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; nmos pair, works above 0.5 V
xmrn2 ra2 rin rtn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; nmos pair, works above 0.5 V
xmrp3 ra1 ra1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; diode load of the nmos pair
xmrp4 ra2 ra2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; diode load of the nmos pair
xmrp5 vbp ra1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; sources into the output
xmrp6 ra3 ra2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; folds down
xmrn7 ra3 ra3 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; diode for the folded current
xmrn8 vbp ra3 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; sinks from the output, matches n7
xmrtp rtp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 ; 10 uA tail
xmrp1 rb1 mid rtp rtp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pmos pair, works below 0.65 V, well on the tail for a low threshold
xmrp2 rb2 rin rtp rtp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pmos pair, works below 0.65 V, well on the tail for a low threshold
xmrn3 rb1 rb1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; diode load of the pmos pair
xmrn4 rb2 rb2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; diode load of the pmos pair
xmrn9 vbp rb1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; sinks from the output
xmrn10 rb3 rb2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; folds up
xmrp11 rb3 rb3 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; diode for the folded current
xmrp12 vbp rb3 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; sources into the output, matches p11
xrz mid comp vss rppd w=1u l=10u ; about 2.7 kOhm, cancels the zero of the miller capacitor
xcc comp vbp cap_cmim w=26u l=26u ; 1 pF miller capacitor

* idle follower, drives cp to vpre while preset is high
xminc_n cp presetb fin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; follower input from cp
xminc_p cp preset fin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; follower input from cp
xminp_n vpre preset fin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; follower input from vpre
xminp_p vpre presetb fin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; follower input from vpre
* the feedback comes from cp during preset, so the drop across xmpre is inside the loop
xmfbi_n idle presetb ffb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; feedback from idle
xmfbi_p idle preset ffb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; feedback from idle
xmfbc_n cp preset ffb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; feedback from cp
xmfbc_p cp presetb ffb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; feedback from cp
* same amplifier with twice the tail current and 3x mirrors
xmftn ftn vbn vss vss sg13_lv_nmos w=6u l=1u ng=12 as=1.29e-12 ad=1.14e-12 ps=1.216e-05 pd=1.056e-05 ; about 20 uA tail
xmfn1 fa1 fin ftn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 ; nmos pair, wide for gm
xmfn2 fa2 ffb ftn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 ; nmos pair, wide for gm
xmfp3 fa1 fa1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 ; diode load of the nmos pair
xmfp4 fa2 fa2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 ; diode load of the nmos pair
xmfp5 idle fa1 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; 3x p3, sources into the output
xmfp6 fa3 fa2 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; 3x p4, folds down
xmfn7 fa3 fa3 vss vss sg13_lv_nmos w=3u l=2u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; diode for the folded current
xmfn8 idle fa3 vss vss sg13_lv_nmos w=3u l=2u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; sinks from the output, matches n7
xmftp ftp pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05 ; 20 uA tail
xmfp1 fb1 fin ftp ftp sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 ; pmos pair, wide for gm, well on the tail for a low threshold
xmfp2 fb2 ffb ftp ftp sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 ; pmos pair, wide for gm, well on the tail for a low threshold
xmfn3 fb1 fb1 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; diode load of the pmos pair
xmfn4 fb2 fb2 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; diode load of the pmos pair
xmfn9 idle fb1 vss vss sg13_lv_nmos w=3u l=4u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; 3x n3, sinks from the output
xmfn10 fb3 fb2 vss vss sg13_lv_nmos w=3u l=4u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; 3x n4, folds up
xmfp11 fb3 fb3 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; diode for the folded current
xmfp12 idle fb3 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; sources into the output, matches p11
xmpre_n idle preset cp vss sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35e-12 ad=7.6e-12 ps=5.168e-05 pd=4.608e-05 ; ties cp to idle during preset, carries the steered current
xmpre_p idle presetb cp vdd sg13_lv_pmos w=80u l=0.13u ng=32 as=1.595e-11 ad=1.52e-11 ps=9.776e-05 pd=9.216e-05 ; ties cp to idle during preset, carries the steered current
xcidle idle vss cap_cmim w=90u l=90u ; 12.5 pF, slows the sag of a one-sided pulse to the hold stage's turn-on

* idle hold stage
* the follower gives about 120 uA, and a one-sided pulse steers the whole code's current into idle,
* so this stage carries it. each output is a 64x mirror of a diode that conducts only the part of the
* pair currents beyond a 2:1 split, so the stage rests off within about 25 mV of the follower's input
* and never fights it. it takes the follower's inputs, because with cp and idle wired to it directly
* the preset operating point needed source stepping; it then helps drive cp to vpre in preset.
xmhtn htn vbn vss vss sg13_lv_nmos w=3u l=1u ng=6 as=7.2e-13 ad=5.7e-13 ps=6.88e-06 pd=5.28e-06 ; about 10 uA tail, as xmrtn
xmhn1 ha1 fin htn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; nmos pair, works above 0.5 V
xmhn2 ha2 ffb htn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; nmos pair, works above 0.5 V
xmhp3 ha1 ha1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; short diode load, fast
xmhp4 ha2 ha2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; short diode load, fast
xmhtp htp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 ; 10 uA tail, as xmrtp
xmhp1 hb1 fin htp htp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pmos pair, works below 0.65 V
xmhp2 hb2 ffb htp htp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pmos pair, works below 0.65 V
xmhn3 hb1 hb1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; short diode load, fast
xmhn4 hb2 hb2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; short diode load, fast
* the nmos pair's fin current folded down, the pmos pair's fin current folded up
xmhp5 hf1 ha1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; copies p3
xmhn5 hf1 hf1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; diode for the folded current
xmhn6 hf2 hb1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; copies n3
xmhp6 hf2 hf2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; diode for the folded current
* source side, pulled down by the currents that rise as idle falls
xmhn7 hsrc hf1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; 1x n5
xmhn8 hsrc hb2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; 1x n4
xmhp7 hsrc ha2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=8.2e-13 ad=6.8e-13 ps=6.82e-06 pd=5.36e-06 ; 2x p4, sets the 2:1 dead zone
xmhp8 hsrc hf2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=8.2e-13 ad=6.8e-13 ps=6.82e-06 pd=5.36e-06 ; 2x p6, sets the 2:1 dead zone
xmhpd hsrc hsrc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; output diode, takes the excess pull-down
xmhpo idle hsrc vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8e-12 ad=6.08e-12 ps=3.62e-05 pd=3.22e-05 ; 64x pd, 640 uA from one pair
* sink side, pulled up by the currents that rise as idle rises
xmhp9 hsnk ha2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 1x p4
xmhp10 hsnk hf2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 1x p6
xmhn9 hsnk hf1 vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=4.1e-13 ad=3.4e-13 ps=3.82e-06 pd=2.68e-06 ; 2x n5, sets the 2:1 dead zone
xmhn10 hsnk hb2 vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=4.1e-13 ad=3.4e-13 ps=3.82e-06 pd=2.68e-06 ; 2x n4, sets the 2:1 dead zone
xmhnd hsnk hsnk vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 ; output diode, takes the excess pull-up
xmhno idle hsnk vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4e-12 ad=3.04e-12 ps=2.02e-05 pd=1.82e-05 ; 64x nd, 640 uA from one pair

* wires
cw_cp cp vss 5f ; 50 um of Metal2
cw_idle idle vss 5f ; 50 um of Metal2
cw_vbp vbp vss 8f ; 80 um of Metal2
cw_vbn vbn vss 8f ; 80 um of Metal2

.ends pump
