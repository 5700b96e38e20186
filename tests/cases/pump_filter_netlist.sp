* pump
.subckt pump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss
xr1 a b vss rppd w=5u l=5u
.ends pump
* loop_filter
.subckt loop_filter cp vctrl vss
xr1 cp zero vss rppd w=2u l=52.4u
xc1 zero vss cap_cmim w=70u l=70u
.ends loop_filter
