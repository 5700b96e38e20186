* a top level holding the divider chain
.subckt divider_chain tank_p tank_n i_p i_n q_p q_n c1g ib_div1 ib_div2 ib_div3 ib_bufi ib_bufq ib_c2c
+ vcc vdd vss
xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc vss cml_div2 itail=3m
.ends divider_chain
