.subckt pfd ref fb up upb dn dnb phase_ok vdd vss

* up flip-flop
xmfur1 fu_a rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; off during reset
xmfuc1 fu_x ref fu_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; precharges x while the clock is low
xmfur2 fu_x rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; clears x
xmfux1 upbi fu_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; clears the output on reset
xmfuc2 upbi ref fu_b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; clock edge sets the output
xmfux2 fu_b fu_x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; armed while x is high
xmfuk upbi vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; 0.16 to 0.45 uA keeps upbi high while ref is low, so the flip-flop powers up cleared
xmupin upi upbi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; buffers upbi for both output branches
xmupip upi upbi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; buffers upbi for both output branches

* down flip-flop
xmfdr1 fd_a rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; off during reset
xmfdc1 fd_x fb fd_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; precharges x while the clock is low
xmfdr2 fd_x rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; clears x
xmfdx1 dnbi fd_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; clears the output on reset
xmfdc2 dnbi fb fd_b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; clock edge sets the output
xmfdx2 fd_b fd_x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; armed while x is high
xmfdk dnbi vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; 0.16 to 0.45 uA keeps dnbi high while fb is low, so the flip-flop powers up cleared
xmdnin dni dnbi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; buffers dnbi for both output branches
xmdnip dni dnbi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; buffers dnbi for both output branches

* reset
* each pmos stack is split in two with the inputs in swapped order, so upbi and dnbi see the same load
* and reach rst through the same devices whichever arrives last
xmrgn1 rst upbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; reset gate, and of up and down
xmrgn2 rst dnbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; reset gate, and of up and down
xmrgp1 rst upbi rg_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; half stack, up on the output side
xmrgp2 rg_a dnbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; half stack, down on the supply side
xmrgp3 rst dnbi rg_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; half stack, down on the output side
xmrgp4 rg_b upbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; half stack, up on the supply side

* up outputs
* up and upb, dn and dnb leave through the same devices, and each output carries the gates of one pump
* switch of each type, its own and a dummy of the other side's, so the four edges see the same load
* every node has to reach its rail within the late side's pulse, which the reset cuts short, or that
* pulse comes out narrower than the early side's and the pump charge grows faster than the phase
* error. No stage drives much more than twice its own gate, and the pass gate drives one inverter.
xmup1n upt1 upi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; first inverter, light load so that its input settles
xmup1p upt1 upi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; first inverter, light load so that its input settles
xmuptgn upt1 vdd upbt2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; pass gate toward upb, as slow as the second inverter
xmuptgp upt1 vss upbt2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pass gate toward upb, as slow as the second inverter
xmup2n upt2 upt1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; second inverter toward up
xmup2p upt2 upt1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; second inverter toward up
xmup3n upt upt2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; predriver, fan-out of about two
xmup3p upt upt2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 ; predriver, fan-out of about two
xmupb3n upbt upbt2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; predriver, fan-out of about two
xmupb3p upbt upbt2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 ; predriver, fan-out of about two
xmupon up upt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmupop up upt vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6e-12 ad=3.6e-12 ps=2.144e-05 pd=2.144e-05 ; output driver, p/n of 3.75 centres the up against down charge over the corners
xmupbon upb upbt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmupbop upb upbt vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6e-12 ad=3.6e-12 ps=2.144e-05 pd=2.144e-05 ; output driver, p/n of 3.75 centres the up against down charge over the corners
xmupd up vss vss vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; dummy of the pump's down switch on dn
xmupbd upb vss vss vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; dummy of the pump's down switch on dnb

* down outputs
xmdn1n dnt1 dni vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; first inverter, light load so that its input settles
xmdn1p dnt1 dni vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; first inverter, light load so that its input settles
xmdntgn dnt1 vdd dnbt2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; pass gate toward dnb, as slow as the second inverter
xmdntgp dnt1 vss dnbt2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pass gate toward dnb, as slow as the second inverter
xmdn2n dnt2 dnt1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; second inverter toward dn
xmdn2p dnt2 dnt1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; second inverter toward dn
xmdn3n dnt dnt2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; predriver, fan-out of about two
xmdn3p dnt dnt2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 ; predriver, fan-out of about two
xmdnb3n dnbt dnbt2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; predriver, fan-out of about two
xmdnb3p dnbt dnbt2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 ; predriver, fan-out of about two
xmdnon dn dnt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmdnop dn dnt vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6e-12 ad=3.6e-12 ps=2.144e-05 pd=2.144e-05 ; output driver, p/n of 3.75 centres the up against down charge over the corners
xmdnbon dnb dnbt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmdnbop dnb dnbt vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6e-12 ad=3.6e-12 ps=2.144e-05 pd=2.144e-05 ; output driver, p/n of 3.75 centres the up against down charge over the corners
xmdnd dn vdd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4e-12 ad=3.8e-12 ps=2.84e-05 pd=2.38e-05 ; dummy of the pump's up switch on up
xmdnbd dnb vdd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4e-12 ad=3.8e-12 ps=2.84e-05 pd=2.38e-05 ; dummy of the pump's up switch on upb

* window detector
* the delay lines load rppd with a gate capacitor rather than cap_cmim because the oxide corner
* moves against the resistor corner, and the rc node rises so that the shift of the receiver
* threshold with the corners partly cancels the change in gate delay
xmwran wr_pre ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; input buffer
xmwrap wr_pre ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; input buffer
xmwrdn wr_drv wr_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; drives the rc, strong so the resistor sets the delay
xmwrdp wr_drv wr_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; drives the rc, strong so the resistor sets the delay
xrwr wr_drv wr_rc vss rppd w=0.5u l=13.3u ; with the gate capacitor sets 250 ps
xmwrcap vdd wr_rc vdd vdd sg13_lv_pmos w=2u l=1.32u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; gate capacitor, inverted while the node is low
xmwron wr_rx wr_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; restores the edge
xmwrop wr_rx wr_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; restores the edge
xmwrbn ref_late wr_rx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output buffer
xmwrbp ref_late wr_rx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; output buffer
xmwfkan wfk_1 fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; matches the delay line buffer
xmwfkap wfk_1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches the delay line buffer
xmwfkdn wfk_2 wfk_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches the delay line driver
xmwfkdp wfk_2 wfk_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; matches the delay line driver
xmwfkon wfk_3 wfk_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; matches the delay line output
xmwfkop wfk_3 wfk_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; matches the delay line output
xmwfkbn fb_clk wfk_3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; matches the output buffer
xmwfkbp fb_clk wfk_3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches the output buffer
xmwa1 wa_n1 ref_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; input latch
xmwa2 wa_x fb_clk wa_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; input latch, open while clock low
xmwa3 wa_x ref_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; input latch
xmwa4 wa_y fb_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; precharge
xmwa5 wa_y wa_x wa_n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; evaluate
xmwa6 wa_n2 fb_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; evaluate on the rising clock
xmwa7 not_late wa_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output latch
xmwa8 not_late fb_clk wa_n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output latch
xmwa9 wa_n3 wa_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output latch
xmwfan wf_pre fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; input buffer
xmwfap wf_pre fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; input buffer
xmwfdn wf_drv wf_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; drives the rc, strong so the resistor sets the delay
xmwfdp wf_drv wf_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; drives the rc, strong so the resistor sets the delay
xrwf wf_drv wf_rc vss rppd w=0.5u l=13.3u ; with the gate capacitor sets 250 ps
xmwfcap vdd wf_rc vdd vdd sg13_lv_pmos w=2u l=1.32u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; gate capacitor, inverted while the node is low
xmwfon wf_rx wf_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; restores the edge
xmwfop wf_rx wf_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; restores the edge
xmwfbn fb_late wf_rx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output buffer
xmwfbp fb_late wf_rx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; output buffer
xmwrkan wrk_1 ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; matches the delay line buffer
xmwrkap wrk_1 ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches the delay line buffer
xmwrkdn wrk_2 wrk_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches the delay line driver
xmwrkdp wrk_2 wrk_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; matches the delay line driver
xmwrkon wrk_3 wrk_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; matches the delay line output
xmwrkop wrk_3 wrk_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; matches the delay line output
xmwrkbn ref_clk wrk_3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; matches the output buffer
xmwrkbp ref_clk wrk_3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches the output buffer
xmwb1 wb_n1 fb_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; input latch
xmwb2 wb_x ref_clk wb_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; input latch, open while clock low
xmwb3 wb_x fb_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; input latch
xmwb4 wb_y ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; precharge
xmwb5 wb_y wb_x wb_n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; evaluate
xmwb6 wb_n2 ref_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; evaluate on the rising clock
xmwb7 not_early wb_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output latch
xmwb8 not_early ref_clk wb_n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output latch
xmwb9 wb_n3 wb_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; output latch
xmwokn1 okb not_late wok_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; both edges inside the window
xmwokn2 wok_s not_early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; both edges inside the window
xmwokp1 okb not_late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; both edges inside the window
xmwokp2 okb not_early vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; both edges inside the window
xmwoutn phase_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; phase_ok driver
xmwoutp phase_ok okb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; phase_ok driver

* wires
cw_up up vss 3f ; 30 um of Metal2 to the pump
cw_upb upb vss 3f ; 30 um of Metal2 to the pump
cw_dn dn vss 3f ; 30 um of Metal2 to the pump
cw_dnb dnb vss 3f ; 30 um of Metal2 to the pump
cw_rst rst vss 2f ; 20 um of Metal1
cw_phase_ok phase_ok vss 10f ; 100 um of Metal2 to the logic

.ends pfd
