* varactor bias network below two levels of hierarchy, for the handover nets

.subckt core tank vbias vcc vss
xrs0 tap0 vbias vss rppd w=1u l=8u ; first tap
xrs1 tap1 tap0 vss rppd w=1u l=90u ; second tap
xcs0 tap0 vss cap_cmim w=15u l=15u ; quiet tap
xrv gate tap1 vss rppd w=0.5u l=40u ; gate feed
xck tank gate cap_cmim w=11u l=11u ; coupling
xmv vss gate vss vss sg13_lv_nmos w=6u l=0.25u ; varactor
xmtop tap1 mirror vcc vcc sg13_lv_pmos w=2u l=1u ; string feed
.ends core

.subckt source vbias vcc vss
xmvv vbias pg vcc vcc sg13_lv_pmos w=8u l=4u ; unit
xroff vbias vd vss rppd w=1u l=120u ; offset
xmd vd vd vss vss sg13_lv_nmos w=80u l=1u ; diode
r_pull pg vcc 100k ; gate pull-up
.ends source

.subckt net_top tank vcc vss
xbias vbias vcc vss source
xcore tank vbias vcc vss core
r_bleed vbias other 1meg
c_other other vss 1p
.ends net_top

.subckt wrong_top vcc vss
xcore a b source
.ends wrong_top
