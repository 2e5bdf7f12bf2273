* Phase-frequency detector

.subckt pfd ref fdiv up upb dn dnb outside dvdd vss logic_route=0

* reference receiver, 1u/2u after the pad's 300 fF and 50 ohm, two stages to keep polarity
xrx1n refb ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrx1p refb ref dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xrx2n clkr refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrx2p clkr refb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* reference for the logic, a tap on the receiver into the route to the logic's port
* The tap keeps that route off clkr, which would otherwise slow the reference edge against fdiv's.
xtap1n ref_tap_b clkr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtap1p ref_tap_b clkr dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* 1u/2u into the route and the logic's input, about 20 fF
xtap2n ref_logic ref_tap_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtap2p ref_logic ref_tap_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
cwlogic ref_logic vss {logic_route}

* divider input buffer
* Keep the first fdiv inverter small, so its delay matches the receiver, which sees slow edges behind the pad.
xdv1n fdivb fdiv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdv1p fdivb fdiv dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* second fdiv stage sized as the receiver's second stage
xdv2n clkd fdivb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdv2p clkd fdivb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* up flip-flop, wide stack for sharp qbu edges
* Node armu is dynamic while clkr is high and holds the reset until clkr falls.
* 1u arm stack and 2u pull-down, enough to clear armu inside the reset pulse
xuap armtop_u rstd dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xubp armu clkr armtop_u dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xucn armu rstd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 4u evaluate stack, the widest devices, for a sharp qbu edge
xuep qbu armu dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xufn qbu clkr stack_u vss sg13_lv_nmos w=4u l=0.13u ng=1
xugn stack_u armu vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* 0.15u/0.4u keeper, far weaker than the 4u stack, so it never fights a transition
* Hold qbu with a weak keeper, because it floats for up to a reference period.
xukn qbu upi vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
xukp qbu upi dvdd dvdd sg13_lv_pmos w=0.15u l=0.4u ng=1

* down flip-flop, a copy of the up side so both edges see the same delay
xdap armtop_d rstd dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xdbp armd clkd armtop_d dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xdcn armd rstd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdep qbd armd dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdfn qbd clkd stack_d vss sg13_lv_nmos w=4u l=0.13u ng=1
xdgn stack_d armd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdkn qbd dni vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
xdkp qbd dni dvdd dvdd sg13_lv_pmos w=0.15u l=0.4u ng=1

* reset request, both flip-flops set
* 3u series pull-ups, so the two-high stack does not slow the rising edge of rst
xrsap rsta qbu dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xrsbp rst qbd rsta dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xrscn rst qbu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrsdn rst qbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset delay, 2 kohm of rppd into 30 fF and three inverters, for 490 ps pulses at tt
* The pump's up switch needs about 300 ps at slow to turn fully on, so a shorter reset pulse ends before
* it conducts and each side's pulse carries a lead charge of up to 20 fC. The pulses run about 350 ps at
* fast and 740 ps at slow. The pmos on the delay node releases the reset within three gate delays, so the
* flip-flops re-arm at once.
xrdan rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrdap rst_b rst dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xrdr rst_b rst_rc vss rppd w=0.5u l=4u
xrdc rst_rc vss cap_cmim w=4.5u l=4.5u
xrdf rst_rc rst dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xrd1n rst_d1 rst_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrd1p rst_d1 rst_rc dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xrd2n rst_d2 rst_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrd2p rst_d2 rst_d1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1u/2u into the four clear gates
xrd3n rstd rst_d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrd3p rstd rst_d2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* up outputs, about 40 fF each
* 1u/2u and 1u/3u stages into 2u/4u drivers, for the pump's lv level shifters and 150 um of route
* The always-on pass gate matches the delay of the inverter on the other side.
xutn upa dvdd qbu vss sg13_lv_nmos w=1u l=0.13u ng=1
xutp upa vss qbu dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xuin upi qbu vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xuip upi qbu dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xuon up upa vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xuop up upa dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xubn upb upi vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xubp2 upb upi dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* down outputs, about 40 fF each, sized as the up side
xdtn dna dvdd qbd vss sg13_lv_nmos w=1u l=0.13u ng=1
xdtp dna vss qbd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xdin dni qbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdip dni qbd dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xdon dn dna vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xdop dn dna dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xdbn dnb dni vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xdbp2 dnb dni dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* pulse detect, high while up or dn, 1u devices as it drives one inverter
xpsap pulse qbu dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xpsbp pulse qbd dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xpscn pulse qbu stack_p vss sg13_lv_nmos w=1u l=0.13u ng=1
xpsdn stack_p qbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpbn pulseb pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpbp pulseb pulse dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1

* window delay, 34 kohm into 62 fF
* Size the window for 1.0 ns of phase at the fast corner, so it reads near 1.3 ns at tt, because the RC
* alone falls 19 percent there. The window counts from the pulse's start, so it carries the reset pulse too.
* 0.5u/2u driver, its resistance small against the 34 kohm window resistor
xwdn drive pulseb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwdp drive pulseb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xwr drive window vss rppd w=0.5u l=65u
xwc window vss cap_cmim w=6.4u l=6.4u
* threshold, long channel against crowbar
xwtn lateb window vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xwtp lateb window dvdd dvdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* window flag, sampled as the pulse ends, minimum 0.3u to 0.5u devices since it runs at 125 MHz
xs1a s1top lateb dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1b s1a pulseb s1top dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1c s1a lateb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1d s1b pulseb dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1e s1b s1a s1bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1f s1bot pulseb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1g late s1b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1h late pulseb s1low vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1i s1low s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* flag retimed on the falling reference edge, small devices for a 125 MHz flag
* Change the flag half a cycle away from the rising edge, so logic clocked on the reference never samples it moving.
xs2a s2bot late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2b s2a clkr s2bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2c s2a late dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs2d s2b clkr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2e s2b s2a s2top dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2f s2top clkr dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2g insideb s2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2h insideb clkr s2high dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2i s2high s2b dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2n outside insideb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2p outside insideb dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1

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
cw21 rst_rc vss 1f
cw22 rstd vss 3f
cw11 upa vss 1f
cw12 upi vss 1f
cw13 dna vss 1f
cw14 dni vss 1f
cw15 pulse vss 2f
cw16 pulseb vss 2f
cw20 drive vss 1f
cw17 lateb vss 1f
cw18 late vss 1f
cw19 insideb vss 1f

.ends
