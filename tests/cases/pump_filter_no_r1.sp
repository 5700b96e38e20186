* loop_filter with a resistor of another kind
.subckt loop_filter cp vctrl vss
r1 cp zero 6.8k
xc1 zero vss cap_cmim w=70u l=70u
.ends loop_filter
