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
xmup1n upt upi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; inverter toward up, fan-out of about three
xmup1p upt upi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; inverter toward up, fan-out of about three
xmuptgn upi vdd upbt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; pass gate toward upb, as slow as the inverter
xmuptgp upi vss upbt vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pass gate toward upb, as slow as the inverter
xmupon up upt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmupop up upt vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 ; output driver, p/n of 2.5 sets the up against down charge
xmupbon upb upbt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmupbop upb upbt vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 ; output driver, p/n of 2.5 sets the up against down charge
xmupd up vss vss vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; dummy of the pump's down switch on dn
xmupbd upb vss vss vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2e-12 ad=1.9e-12 ps=1.64e-05 pd=1.38e-05 ; dummy of the pump's down switch on dnb

* down outputs
xmdn1n dnt dni vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; inverter toward dn, fan-out of about three
xmdn1p dnt dni vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; inverter toward dn, fan-out of about three
xmdntgn dni vdd dnbt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; pass gate toward dnb, as slow as the inverter
xmdntgp dni vss dnbt vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pass gate toward dnb, as slow as the inverter
xmdnon dn dnt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmdnop dn dnt vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 ; output driver, p/n of 2.5 sets the up against down charge
xmdnbon dnb dnbt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; output driver, all four alike
xmdnbop dnb dnbt vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 ; output driver, p/n of 2.5 sets the up against down charge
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
