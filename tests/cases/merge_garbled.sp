* osc_core, extracted by Magic
.subckt cell a b g vss
X1 a g b sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.36u
X2 b g a vss sg13_lv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.36u
.ends cell
