.subckt peak_detector in_p in_n pk th_lo th_hi ithr ibias vcc vss

* followers onto the hold capacitor
xq1 vcc in_p hold vss npn13G2 Nx=1 ; one emitter keeps the tank load near 5 fF
xq2 vcc in_n hold vss npn13G2 Nx=1 ; matches xq1
xc1 hold vss cap_cmim w=26u l=26u ; 1 pF, 2.5 mV of droop between peaks at 40 uA
xr1 hold pk vss rppd w=0.5u l=14u ; 7.5 kOhm, 0.15 V down keeps th_hi under 1.1 V
xc2 pk vss cap_cmim w=36.5u l=36.5u ; 2 pF, twice a threshold's, since pk feeds both comparators

* replica
xq3 vcc vcc replica vss npn13G2 Nx=1 ; 20 uA, the current of each follower at zero swing
xr2 replica ref vss rppd w=0.5u l=14u ; matches xr1 and its current

* thresholds above the replica
xr3 th_hi th_lo vss rppd w=0.5u l=8.25u ; 4.6 kOhm, moves the trip from 0.7 to 0.9 V
xr4 th_lo ref vss rppd w=0.5u l=24.72u ; 13.3 kOhm, 0.35 V a side less the deficit at tt
xc3 th_lo vss cap_cmim w=26u l=26u ; 1 pF, holds one comparator's kick
xc4 th_hi vss cap_cmim w=26u l=26u ; 1 pF, holds one comparator's kick

* sinks from ibias
xm1 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 20 uA diode, l=4u for matching, the pin near 0.45 V
xm2 hold ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit, with xm3 and xm4 less xm11 gives 20 uA a follower
xm3 pk ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit
xm4 pk ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit
xm5 ref ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit, as xm3
xm6 ref ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit, as xm4

* threshold current
* xm11 feeds pk the same current that xm10 feeds ref through the chain, so the two level shifts carry
* equal currents and the pmos copies, which sit at nearly the same drain voltage, need only match each other
xm7 ithr ithr vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 20 uA diode, sized as xm1
xm8 pdiode ithr vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit into the pmos diode
xm9 pdiode pdiode vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 20 uA diode, l=4u for matching
xm10 th_hi pdiode vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; one unit into the threshold chain
xm11 pk pdiode vcc vcc sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; one unit, as xm10

* wire loads
cw_in_p in_p vss 2f ; 20 um of Metal5 from the tank
cw_in_n in_n vss 2f ; 20 um of Metal5 from the tank
cw_hold hold vss 2f ; 20 um of Metal2
cw_pk pk vss 10f ; 100 um of Metal3 to both comparators
cw_th_lo th_lo vss 10f ; 100 um of Metal3 to a comparator
cw_th_hi th_hi vss 10f ; 100 um of Metal3 to a comparator
.ends peak_detector
