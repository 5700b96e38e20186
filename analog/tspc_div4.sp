.subckt tspc_div4 clk rstb out vdd vss

* reset inverter
xmrp rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static input, small
xmrn rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static input, small

* input buffer
* the stage's clock load changes with its state, which moved the edges of the net driving it by
* 2.3 ps on alternate cycles, so two inverters stand between the pin and the stage
xmi1p clk_inv clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, state-free load on the pin
xmi1n clk_inv clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, state-free load on the pin
xmi2p clk_buf clk_inv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; drives the four clock gates of stage 1
xmi2n clk_buf clk_inv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the four clock gates of stage 1

* divide-by-two stage 1, clocked by the input
xm11 p1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; three-high stack, wide to match the nmos
xm12 r1 q1 p1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; three-high stack
xm13 a1 clk_buf r1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; three-high stack, clock next to the node
xm14 a1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls a low ahead of the clock
xm15 a1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset holds a low
xm16 b1 clk_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xm17 b1 a1 e1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate stack
xm18 e1 clk_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate stack
xm19 q1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output pull-up
xm110 q1 b1 f1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stack
xm111 f1 clk_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stack
xm112 q1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset holds q low with the clock stopped

* divide-by-two stage 2, clocked by the inverse of q1
xm21 p2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; three-high stack, wide to match the nmos
xm22 r2 q2 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; three-high stack
xm23 a2 ck2 r2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; three-high stack, clock next to the node
xm24 a2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls a low ahead of the clock
xm25 a2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset holds a low
xm26 b2 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xm27 b2 a2 e2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate stack
xm28 e2 ck2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate stack
xm29 q2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output pull-up
xm210 q2 b2 f2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stack
xm211 f2 ck2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stack
xm212 q2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset holds q low with the clock stopped

* stage 2 clock
xmcp ck2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives four gates of stage 2
xmcn ck2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives four gates of stage 2

* output buffer
xmo1p qb q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; drives the output stage, taper of three
xmo1n qb q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the output stage, taper of three
xmo2p out qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; 40 ps edges into 200 um of wire, the pfd and a divider
xmo2n out qb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; matches xmo2p

* wire loads
cw_ck2 ck2 vss 1f ; 10 um of Metal1
cw_clk_buf clk_buf vss 1f ; 10 um of Metal1
cw_q1 q1 vss 0.5f ; 5 um of Metal1
cw_q2 q2 vss 0.5f ; 5 um of Metal1
cw_rst rst vss 1f ; 10 um of Metal1
cw_out out vss 2f ; 20 um of Metal2
.ends tspc_div4
