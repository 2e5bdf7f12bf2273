* Phase-frequency detector

.subckt pfd ref fdiv up upb dn dnb outside dvdd vss

* reference receiver
xrx1n refb ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrx1p refb ref dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xrx2n clkr refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrx2p clkr refb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* divider input buffer
* Keep the first fdiv inverter small, so its delay matches the receiver, which sees slow edges behind the pad.
xdv1n fdivb fdiv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdv1p fdivb fdiv dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdv2n clkd fdivb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdv2p clkd fdivb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* up flip-flop, wide stack for sharp qbu edges
* Node armu is dynamic while clkr is high and holds the reset until clkr falls.
xuap armtop_u rst dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xubp armu clkr armtop_u dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xucn armu rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xuep qbu armu dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xufn qbu clkr stack_u vss sg13_lv_nmos w=4u l=0.13u ng=1
xugn stack_u armu vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* Hold qbu from the up output with a weak keeper, because it floats for up to a reference period.
xukn qbu up vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
xukp qbu up dvdd dvdd sg13_lv_pmos w=0.15u l=0.4u ng=1

* down flip-flop
xdap armtop_d rst dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xdbp armd clkd armtop_d dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xdcn armd rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdep qbd armd dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdfn qbd clkd stack_d vss sg13_lv_nmos w=4u l=0.13u ng=1
xdgn stack_d armd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdkn qbd dn vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
xdkp qbd dn dvdd dvdd sg13_lv_pmos w=0.15u l=0.4u ng=1

* reset, 175 ps minimum pulse
xrsap rsta qbu dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xrsbp rst qbd rsta dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xrscn rst qbu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrsdn rst qbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* up outputs, 20 fF each
xuon up qbu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xuop up qbu dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xubn upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xubp2 upb up dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* down outputs, 20 fF each
xdon dn qbd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdop dn qbd dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xdbn dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdbp2 dnb dn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* window, 26 kohm into 62 fF, discharged while up or dn
* Size the window for 1.0 ns at the fast corner, because the rppd and cap_cmim corners shorten the RC by 19 percent there.
xwpu window_top up dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xwpd window dn window_top dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xwnu window_low up vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwnd window_low dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwr window window_low vss rppd w=0.5u l=50u
xwc window vss cap_cmim w=6.4u l=6.4u

* window flag, sampled during the reset pulse
* The reset pulse falls before up and dn do, so the sample is taken before the window recharges.
xsp sample rst window vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xson outside sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsop outside sample dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xskn sample outside vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
xskp sample outside dvdd dvdd sg13_lv_pmos w=0.15u l=0.4u ng=1

* estimated routes, 10 to 30 um of Metal1 and Metal2
cw1 refb vss 1f
cw2 clkr vss 3f
cw3 fdivb vss 1f
cw4 clkd vss 2f
cw5 armu vss 1f
cw6 armd vss 1f
cw7 qbu vss 3f
cw8 qbd vss 3f
cw10 rst vss 3f
cw11 window_low vss 1f
cw12 sample vss 1f

.ends
