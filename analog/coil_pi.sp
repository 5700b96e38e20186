.subckt coil_pi tank_p tank_n ct
.param lhalf=0.4n rseries={2*3.14159265*8e9*lhalf/coil_q}

* windings
l1 tank_p wind_p {lhalf} ; half of 0.8 nH differential
r1 wind_p ct {rseries} ; q of coil_q at 8 GHz
l2 tank_n wind_n {lhalf} ; matches l1
r2 wind_n ct {rseries} ; matches r1

* oxide and substrate, returned to the centre tap
cox1 tank_p sub_p 12f ; oxide under half the winding
rsub1 sub_p ct 400 ; substrate spreading, lowers q by about 2 % at 8 GHz
csub1 sub_p ct 5f ; substrate capacitance
cox2 tank_n sub_n 12f ; matches cox1
rsub2 sub_n ct 400 ; matches rsub1
csub2 sub_n ct 5f ; matches csub1
.ends coil_pi
