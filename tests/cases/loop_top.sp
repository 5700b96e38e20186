* two-level hierarchy for the loop bench's netlist derivation

.subckt stage in out vdd vss
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u ; pull-down
r1 out vdd 10k ; load
cw_mid out vss 2f ; 20 um
.ends stage

.subckt chain a y vdd vss
x1 a mid vdd vss stage
x2 mid y vdd vss stage
.ends chain

.subckt demo_top ref fb ctl vdd vss
xchain ref div vdd vss chain
xpfd ref div up dn vdd vss pfd_cell
xpump up dn cp
+ vdd vss pump_cell
xfilter cp ctl vss filter_cell
cw_div div vss 10f ; 100 um
r_fb div fb 50
.ends demo_top

.subckt clash_top a mid vdd vss
xchain a y vdd vss chain
r1 mid vss 1k
.ends clash_top

.subckt no_end a b
r1 a b 1k
