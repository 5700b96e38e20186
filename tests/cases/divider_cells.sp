* every cell that the divider chain and its loads use
.subckt cml_div2 in_p in_n i_p i_n q_p q_n ibias vcc vss itail=3m
r1 vcc i_p 200
.ends cml_div2
.SUBCKT CML_BUFFER in_p in_n out_p out_n ibias vcc vss itail=4m
r1 vcc out_p 200
.ENDS CML_BUFFER
.subckt cml2cmos in_p in_n out ibias vcc vdd vss
r1 vdd out 1k
.ends cml2cmos
  .subckt tspc_div4 clk rstb out vdd vss
r1 vdd out 1k
.ends tspc_div4
