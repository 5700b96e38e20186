.subckt pump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss

* reference currents
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 ; iref diode, 20 uA at about 0.5 V
xmrefp pbias iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 ; copy of iref for the pmos bias
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 ; pmos bias diode, 20 uA
xmbank vbn pbias vdd vdd sg13_lv_pmos w=33.3u l=1u ng=8 as=7.576e-12 ad=6.327e-12 ps=4.527e-05 pd=3.634e-05 ; about 2.1x the pmos diode, sets 360 uA at code 4

* code bank
* icp sets the width of the diode that feeds the down sources, so the pump current goes as 1/(14 - code)
xmbank0 vbn vbn vss vss sg13_lv_nmos w=3.5u l=1u ng=7 as=7.4e-13 ad=7.4e-13 ps=6.96e-06 pd=6.96e-06 ; 7 units always on, code 7 gives 500 uA
xminv0_p icp0b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv0_n icp0b icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmsel0 seg0 icp0b vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; unit switch, carries under 15 uA
xmseg0 seg0 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; one unit dropped when icp0 is high
xminv1_p icp1b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv1_n icp1b icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmsel1 seg1 icp1b vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; unit switch, carries under 15 uA
xmseg1 seg1 vbn vss vss sg13_lv_nmos w=1u l=1u ng=2 as=3.4e-13 ad=1.9e-13 ps=3.36e-06 pd=1.76e-06 ; 2 units dropped when icp1 is high
xminv2_p icp2b icp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv2_n icp2b icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter
xmsel2 seg2 icp2b vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; unit switch, carries under 15 uA
xmseg2 seg2 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=5.3e-13 ad=3.8e-13 ps=5.12e-06 pd=3.52e-06 ; 4 units dropped when icp2 is high

* icp3 is not decoded yet, its input gate only
xminv3_p icp3b icp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; bit inverter
xminv3_n icp3b icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; bit inverter

* preset
xminvp_p presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; preset inverter
xminvp_n presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; preset inverter

* current sources, off while preset is high
xmgp_n vbp presetb vbp_src vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; gate switch of the up sources
xmgp_p vbp preset vbp_src vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; gate switch of the up sources
xmgp_off vbp_src presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; turns the up sources off
xmgn_n vbn presetb vbn_src vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; gate switch of the down sources
xmgn_p vbn preset vbn_src vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; gate switch of the down sources
xmgn_off vbn_src preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; turns the down sources off
xmup up_src vbp_src vdd vdd sg13_lv_pmos w=72u l=0.5u ng=10 as=1.584e-11 ad=1.368e-11 ps=9.08e-05 pd=7.58e-05 ; 10 fingers of 7.2u, 500 uA in 0.15 V of headroom
xmdn dn_src vbn_src vss vss sg13_lv_nmos w=40u l=1u ng=80 as=7.75e-12 ad=7.6e-12 ps=7.2e-05 pd=7.04e-05 ; 80 units of the bank, 360 uA at code 4

* steering
xmupc cp upb up_src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4e-12 ad=3.8e-12 ps=2.84e-05 pd=2.38e-05 ; up to cp
xmupi idle up up_src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4e-12 ad=3.8e-12 ps=2.84e-05 pd=2.38e-05 ; up to idle, same as xmupc
xmdnc cp dn dn_src vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; down from cp
xmdni idle dnb dn_src vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; down from idle, same as xmdnc

* replica branch, a fifth of the output branch
* the replica's own mismatch sets that of up and down, so it is two fingers rather than one
xmrup rep_up vbp vdd vdd sg13_lv_pmos w=14.4u l=0.5u ng=2 as=4.896e-12 ad=2.736e-12 ps=3.016e-05 pd=1.516e-05 ; two fingers of xmup
xmrupc mid vss rep_up vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 ; two fingers of xmupc, held on
xmrdnc mid vdd rep_dn vss sg13_lv_nmos w=2u l=0.13u ng=2 as=6.8e-13 ad=3.8e-13 ps=5.36e-06 pd=2.76e-06 ; two fingers of xmdnc, held on
xmrdn rep_dn vbn vss vss sg13_lv_nmos w=8u l=1u ng=16 as=1.67e-12 ad=1.52e-12 ps=1.568e-05 pd=1.408e-05 ; a fifth of xmdn

* replica amplifier sets vbp so that mid sits at cp
* rail-to-rail input so it works from 0.35 to 0.85 V
xmrtn rtn iref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 10 uA tail
xmrn1 ra1 mid rtn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; nmos pair, works above 0.5 V
xmrn2 ra2 cp rtn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; nmos pair, works above 0.5 V
xmrp3 ra1 ra1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; diode load of the nmos pair
xmrp4 ra2 ra2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; diode load of the nmos pair
xmrp5 vbp ra1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; sources into the output
xmrp6 ra3 ra2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; folds down
xmrn7 ra3 ra3 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; diode for the folded current
xmrn8 vbp ra3 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; sinks from the output, matches n7
xmrtp rtp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 ; 10 uA tail
xmrp1 rb1 mid rtp rtp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pmos pair, works below 0.65 V, well on the tail for a low threshold
xmrp2 rb2 cp rtp rtp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pmos pair, works below 0.65 V, well on the tail for a low threshold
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
* same amplifier with twice the tail current and 3x mirrors
xmftn ftn iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 ; 20 uA tail
xmfn1 fa1 fin ftn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 ; nmos pair, wide for gm
xmfn2 fa2 idle ftn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 ; nmos pair, wide for gm
xmfp3 fa1 fa1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 ; diode load of the nmos pair
xmfp4 fa2 fa2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 ; diode load of the nmos pair
xmfp5 idle fa1 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; 3x p3, sources into the output
xmfp6 fa3 fa2 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; 3x p4, folds down
xmfn7 fa3 fa3 vss vss sg13_lv_nmos w=3u l=2u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; diode for the folded current
xmfn8 idle fa3 vss vss sg13_lv_nmos w=3u l=2u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; sinks from the output, matches n7
xmftp ftp pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 ; 20 uA tail
xmfp1 fb1 fin ftp ftp sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 ; pmos pair, wide for gm, well on the tail for a low threshold
xmfp2 fb2 idle ftp ftp sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 ; pmos pair, wide for gm, well on the tail for a low threshold
xmfn3 fb1 fb1 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; diode load of the pmos pair
xmfn4 fb2 fb2 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; diode load of the pmos pair
xmfn9 idle fb1 vss vss sg13_lv_nmos w=3u l=4u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; 3x n3, sinks from the output
xmfn10 fb3 fb2 vss vss sg13_lv_nmos w=3u l=4u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; 3x n4, folds up
xmfp11 fb3 fb3 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; diode for the folded current
xmfp12 idle fb3 vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; sources into the output, matches p11
xmpre_n idle preset cp vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65e-12 ad=1.9e-12 ps=1.712e-05 pd=1.152e-05 ; ties cp to the follower during preset
xmpre_p idle presetb cp vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55e-12 ad=3.8e-12 ps=2.864e-05 pd=2.304e-05 ; ties cp to the follower during preset
* the follower gives about 120 uA at most, so idle drifts during the long one-sided pulses of acquisition
xcidle idle vss cap_cmim w=36u l=36u ; 2 pF holds idle through short one-sided pulses

* wires
cw_cp cp vss 5f ; 50 um of Metal2
cw_idle idle vss 5f ; 50 um of Metal2
cw_vbp vbp vss 8f ; 80 um of Metal2
cw_vbn vbn vss 8f ; 80 um of Metal2

.ends pump
