* cml_div2
.subckt cml_div2 in_p in_n i_p i_n q_p q_n ibias vcc vss itail=3m
r1 vcc i_p 200
.ends cml_div2
* cml_buffer
.SUBCKT CML_BUFFER in_p in_n out_p out_n ibias vcc vss itail=4m
r1 vcc out_p 200
.ENDS CML_BUFFER
* xcml2cmos stands in a comment only
x1 a b c cml2cmos_dummy
