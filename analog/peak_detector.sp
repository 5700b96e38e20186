.subckt peak_detector in_p in_n pk th_lo th_hi ithr ibias vcc vss

* rectifier
* the followers track the higher tank node and the ladder below takes its mean. The tank's common
* mode carries a second harmonic that dips at the swing peaks, but its mean stays at the centre tap,
* so the mean of the rectified swing does not depend on it while a peak would.
xq1 vcc in_p emit_p vss npn13G2 Nx=1 ; one emitter keeps the tank load near 5 fF
xq2 vcc in_n emit_n vss npn13G2 Nx=1 ; matches xq1
xre1 emit_p rect vss rppd w=1u l=3.6u ; 1 kOhm, 0.1 V at 100 uA rounds the notch at each crossing, which rect could not follow down
xre2 emit_n rect vss rppd w=1u l=3.6u ; matches xre1
xr0 rect sink vss rppd w=1u l=7.3u ; 1.9 kOhm keeps the drain capacitance of xm2 off the fast node
xm2 sink ibias vss vss sg13_lv_nmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; five units, 100 uA, so rect follows the tank down through most of each crossing

* mean
* the loop benches preload hold by name
xr1 rect hold vss rppd w=2u l=1.75u ; 0.26 kOhm, with xc1 takes out the 16 GHz ripple
xc1 hold vss cap_cmim w=18.3u l=18.3u ; 0.5 pF
xr2 hold pk vss rppd w=2u l=1.75u ; 0.26 kOhm, with xre1 and xc2 sets the pole near 4 ns
xc2 pk vss cap_cmim w=36.5u l=36.5u ; 2 pF holds the kick of both comparators

* replica
xq3 vcc vcc emit_r vss npn13G2 Nx=1 ; matches the conducting follower
xre3 emit_r ref vss rppd w=1u l=3.6u ; matches xre1 at the same current
xm5 ref ibias vss vss sg13_lv_nmos w=48u l=4u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; six units, 100 uA through xq3 once ithr returns through the chain

* thresholds above the replica
xr5 ithr th_hi vss rppd w=1u l=3.6u ; 1 kOhm keeps the kick on th_hi off the ithr wire
xr3 th_hi th_lo vss rppd w=1u l=11.65u ; 3.07 kOhm, moves the trip from 0.7 to 0.9 V at the rectifier's gain of 0.31, centred between ss_hot and ff_cold on the extracted core
xr4 th_lo ref vss rppd w=1u l=43.17u ; 11.16 kOhm, 0.7 V of swing at that gain and offset, centred between ss_hot and ff_cold on the extracted core
xc3 th_lo vss cap_cmim w=26u l=26u ; 1 pF, holds one comparator's kick
xc4 th_hi vss cap_cmim w=26u l=26u ; 1 pF, holds one comparator's kick

* sinks from ibias
xm1 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 20 uA diode, l=4u for matching

* wire loads
cw_in_p in_p vss 2f ; 20 um of Metal5 from the tank
cw_in_n in_n vss 2f ; 20 um of Metal5 from the tank
cw_rect rect vss 2f ; 20 um of Metal2
cw_pk pk vss 10f ; 100 um of Metal3 to both comparators
cw_th_lo th_lo vss 10f ; 100 um of Metal3 to a comparator
cw_th_hi th_hi vss 10f ; 100 um of Metal3 to a comparator
.ends peak_detector
