* osc_core, extracted by Magic
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.36u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.36u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.83303n ps=5.76504m w=1.8u l=0.36u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.36u pre_layout=0
X5 a g vss vss sg13_lv_nmos ad=0.612p pd=4.28u as=0.342p ps=2.18u w=1.8u l=0.36u pre_layout=0
X6 g a g g sg13_lv_nmos ad=0.304p pd=1.98u as=0 ps=0 w=1.6u l=0.25u pre_layout=0 rfmode=1
X7 g a g g sg13_lv_nmos ad=0.304p pd=1.98u as=0 ps=0 w=1.6u l=0.25u pre_layout=0 rfmode=1
X8 a g b vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.5u pre_layout=0
X9 a b vss rppd l=20u w=0.5u
X10 a b cap_cmim l=3.75u w=3.75u
Cw0 a b 1.5707e-14
Rfloat1 g 0 1e15
X11 a g b vss sg13_lv_pmos ad=0.342p pd=2.18u as=0 ps=0 w=1.8u l=0.36u pre_layout=0
X12 a g b vss sg13_lv_pmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.36u pre_layout=0
.ends cell
