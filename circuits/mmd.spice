* Multi-modulus divider 8 to 31

.subckt mmd clk m0 m1 m2 m3 m4 fdiv strobe dvdd vss

* TSPC back end, samples x on the rising clock, out follows x
* stage 2, 1.5 um nmos stack discharges y within half a 1.9 GHz period
.subckt mmd_tspc x clk out dvdd vss size=1
xp2 y clk dvdd dvdd sg13_lv_pmos w={size*1u} l=0.13u ng=1
xn2a y x mid2 vss sg13_lv_nmos w={size*1.5u} l=0.13u ng=1
xn2b mid2 clk vss vss sg13_lv_nmos w={size*1.5u} l=0.13u ng=1
* stage 3 nmos kept weaker than stage 2 to keep the hold glitch shallow
xp3 out y dvdd dvdd sg13_lv_pmos w={size*2.5u} l=0.13u ng=1
xn3a out clk mid3 vss sg13_lv_nmos w={size*0.8u} l=0.13u ng=1
xn3b mid3 y vss vss sg13_lv_nmos w={size*0.8u} l=0.13u ng=1
* estimated route, 5 um of Metal1
cwy y vss 0.5f
.ends mmd_tspc

* clock receiver
* The first inverter has a strong nmos, so a clock parked at mid-rail (0.6 V)
* still gives a clean high on the internal clock and a defined DC state.
xkp clk_b clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xkn clk_b clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* second stage 6/3 um, about 40 fF of flop clock gates and route with 30 ps edges
xcp clock clk_b dvdd dvdd sg13_lv_pmos w=6u l=0.13u ng=3
xcn clock clk_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* cell 1 state, q1 next = not (q1 or (mod1 and m0))
* Full clock rate, so 2 um pmos against three in series and 1 um nmos, to settle within half a period.
xq1p1 q1u1 q1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xq1p2 q1u2 mod1 q1u1 dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xq1p3 q1u2 m0 q1u1 dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xq1p4 q1x clock q1u2 dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xq1n1 q1x q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xq1n2 q1x mod1 q1d1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xq1n3 q1d1 m0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xq1 q1x clock q1 dvdd vss mmd_tspc

* cell 1 modulus out, mod1 next = mod2 and q1
* 2 um pmos stack of three at the full clock rate; 0.6 um nmos, as o1x only falls while the clock is low.
xo1p1 o1u mod2_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xo1p2 o1u2 q1_b o1u dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xo1p3 o1x clock o1u2 dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xo1n1 o1x mod2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo1n2 o1x q1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmod1 o1x clock mod1 dvdd vss mmd_tspc

* mod1 complement, 1.6/0.8 um, so mod1 itself stays light
xi1p mod1_b mod1 dvdd dvdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xi1n mod1_b mod1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* retiming, fdiv high for two input periods after mod1
* Minimum and near-minimum devices, as these gates load only the next flop inputs.
xr1p1 r1u mod1_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xr1p2 r1x clock r1u dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xr1n1 r1x mod1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdelay r1x clock late dvdd vss mmd_tspc size=0.6
xr2p1 r2u mod1 dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xr2p2 r2u2 late r2u dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xr2p3 r2x clock r2u2 dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xr2n1 r2x mod1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2n2 r2x late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfdiv r2x clock fdiv_b dvdd vss mmd_tspc

* output drivers, about 15 fF on fdiv
* A TSPC output can rise only while the clock is high, so the flops feed
* small loads and these inverters drive the pins.
* 3/1.5 um, about 15 fF of detector and logic inputs with 20 ps edges
xf2p fdiv fdiv_b dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=2
xf2n fdiv fdiv_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* modulus load enable, high with mod1
* 3/1.5 um for the four latch pass gates and route.
xs1p load mod1_b dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=2
xs1n load mod1_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* strobe flop, a second copy of mod1 that drives only its buffer
* Both strobe edges then follow a rising clk edge through the same flop and two inverters,
* so the pump's DAC interval is one clk period.
xstrobe_ff o1x clock strobe_q dvdd vss mmd_tspc
* strobe buffer, taper of four into about 40 fF of pump inputs and route
xsd1p strobe_qb strobe_q dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xsd1n strobe_qb strobe_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsd2p strobe strobe_qb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4
xsd2n strobe strobe_qb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cell 2 clock from q1
* 2/1 um then 1.4/0.7 um, for cell 2 and 3 clock gates at half the input rate.
xc2p q1_b q1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xc2n q1_b q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc3p q1_clk q1_b dvdd dvdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xc3n q1_clk q1_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1

* modulus latches, open while load is high
* 0.5 um pass gates override the 0.15/1 um keepers; 0.3 um inverters keep the stored node light.
* The stored node p drives the cells directly, held by a long-channel keeper
* that the pass gate overrides. m0 needs no latch as cell 1 reads it only at
* the fdiv edge.
xl1n m1 load p1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1p m1 mod1_b p1 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl1ip p1_b p1 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xl1in p1_b p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xl1kp p1 p1_b dvdd dvdd sg13_lv_pmos w=0.15u l=1u ng=1
xl1kn p1 p1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xl2n m2 load p2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p m2 mod1_b p2 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl2ip p2_b p2 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xl2in p2_b p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xl2kp p2 p2_b dvdd dvdd sg13_lv_pmos w=0.15u l=1u ng=1
xl2kn p2 p2_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xl3n m3 load p3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3p m3 mod1_b p3 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl3ip p3_b p3 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xl3in p3_b p3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xl3kp p3 p3_b dvdd dvdd sg13_lv_pmos w=0.15u l=1u ng=1
xl3kn p3 p3_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xl4n m4 load p4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl4p m4 mod1_b p4 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl4ip p4_b p4 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xl4in p4_b p4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xl4kp p4 p4_b dvdd dvdd sg13_lv_pmos w=0.15u l=1u ng=1
xl4kn p4 p4_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* cell 2 state, q2 next = not (q2 or (mod2 and p1))
* Half the input rate at most, so 1 um pmos stacks and 0.4 um nmos.
xq2p1 q2u1 q2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq2p2 q2u2 mod2 q2u1 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq2p3 q2u2 p1 q2u1 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq2p4 q2x q1_clk q2u2 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq2n1 q2x q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xq2n2 q2x mod2 q2d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xq2n3 q2d1 p1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xq2 q2x q1_clk q2 dvdd vss mmd_tspc size=0.6

* cell 2 modulus out, mod2 next = mod3 and q2
* Near-minimum devices; mod2 loads one gate of cell 1 and one of cell 2.
xo2p1 o2u mod3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo2p2 o2u q2 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo2p3 o2x q1_clk o2u dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo2n1 o2x mod3 o2d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xo2n2 o2d1 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmod2 o2x q1_clk mod2_b dvdd vss mmd_tspc size=0.6
xi2p mod2 mod2_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n mod2 mod2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* cell 3 state, q3 next = not (q3 or (mod3 and p2))
* A quarter of the input rate at most, so 1 um pmos stacks and 0.3 um nmos.
xq3p1 q3u1 q3 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq3p2 q3u2 mod3 q3u1 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq3p3 q3u2 p2 q3u1 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq3p4 q3x q2 q3u2 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq3n1 q3x q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq3n2 q3x mod3 q3d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq3n3 q3d1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq3 q3x q2 q3 dvdd vss mmd_tspc size=0.4

* cell 3 modulus out, mod3 next = mod4 and q3
* Near-minimum devices for light loads at a quarter rate.
xo3p1 o3u mod4 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo3p2 o3u q3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo3p3 o3x q2 o3u dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo3n1 o3x mod4 o3d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo3n2 o3d1 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmod3 o3x q2 mod3_b dvdd vss mmd_tspc size=0.4
xi3p mod3 mod3_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi3n mod3 mod3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* cell 4 state, q4 next = not (q4 or (mod4 and p3) or not p4)
* With m4 low, cell 4 is parked at q4 = 0 and mod4 = 1, the state it holds at the
* end of every four-cell cycle, so a change from M below 16 to 16 or above counts
* right from its first interval. mod4 then also stands in for the extension OR gate.
* An eighth of the input rate at most, so 1 um pmos stacks and 0.3 um nmos.
xq4p0 q4u0 p4_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4p1 q4u1 q4 q4u0 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4p2 q4u2 mod4 q4u1 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4p3 q4u2 p3 q4u1 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4p4 q4x q3 q4u2 dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4n1 q4x q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq4n0 q4x p4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq4n2 q4x mod4 q4d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq4n3 q4d1 p3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq4 q4x q3 q4 dvdd vss mmd_tspc size=0.4

* cell 4 modulus out, mod4 next = q4 or not p4
* Near-minimum devices for light loads at an eighth of the rate.
xo4p1 o4u q4 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo4p2 o4u2 p4_b o4u dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo4p3 o4x q3 o4u2 dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo4n1 o4x q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo4n2 o4x p4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmod4 o4x q3 mod4_b dvdd vss mmd_tspc size=0.4
xi4p mod4 mod4_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi4n mod4 mod4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* estimated route, 40 um of Metal2
cwclk clock vss 4f
* estimated route, 15 um of Metal1 each
cwq1 q1 vss 1f
cwq1b q1_b vss 1.5f
cwq1c q1_clk vss 1.5f
cwmod1 mod1 vss 2f
cwmod1b mod1_b vss 2f
cwstrobeq strobe_q vss 0.5f
cwstrobeqb strobe_qb vss 1f
cwmod2b mod2_b vss 1f
cwlate late vss 0.5f
cwfdivb fdiv_b vss 0.5f
* estimated route, 20 um of Metal2 each
cwq2 q2 vss 1.5f
cwq3 q3 vss 1.5f
cwq4 q4 vss 1f
cwmod2 mod2 vss 1f
cwmod3 mod3 vss 1f
cwmod4 mod4 vss 1f
cwp1 p1 vss 1f
cwp2 p2 vss 1f
cwp3 p3 vss 1f
cwp4 p4_b vss 1f

.ends mmd
