* CML to CMOS converter

.subckt cml2cmos in_p in_n out dvdd vss

* input coupling, 8u x 8u cmim (about 95 fF), large against the first gates
xcp in_p gate_p cap_cmim w=8u l=8u
xcn in_n gate_n cap_cmim w=8u l=8u

* self-biased first stage
* 38 um rppd feedback, about 20 kohm, puts the coupling corner near 80 MHz, far below 1.75 GHz
xrfp gate_p first_p vss rppd w=0.5u l=38u
xrfn gate_n first_n vss rppd w=0.5u l=38u
* 2u/4u inverters biased at their own trip point, the widest stage, for gain on a small swing
* and to keep about 0.5 V of swing into the larger second stage with slow models at -40 C
xn1p first_p gate_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1p first_p gate_p dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1n first_n gate_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1n first_n gate_n dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* gain stage, 1.5u/3u to reach both rails at 1.83 GHz with slow models at -40 C
* At 1u/2u it stopped short of its rails there, with its mean 50 mV above the next trip point, and
* the duty cycle reached 55.8%.
xn2p second_p first_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2p second_p first_p dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xn2n second_n first_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2n second_n first_n dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1

* third stage with cross-coupled restore
* The restore pair is a third of the stage drive, so it squares the edges and pulls the two
* phases into antiphase without holding a state of its own.
xn3p third_p second_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3p third_p second_p dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xn3n third_n second_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3n third_n second_n dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xnrp third_n third_p vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1
xprp third_n third_p dvdd dvdd sg13_lv_pmos w=0.7u l=0.13u ng=1
xnrn third_p third_n vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1
xprn third_p third_n dvdd dvdd sg13_lv_pmos w=0.7u l=0.13u ng=1

* output driver and its matching dummy
* 2u/4u in two fingers drives the mmd's first cell and the output buffer's input;
* the dummy loads third_n the same so both phases keep equal delay
xnout out third_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpout out third_p dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xndummy dummy third_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpdummy dummy third_n dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* estimated route, 10 um of Metal1 per stage node
cwgp gate_p vss 2f
cwgn gate_n vss 2f
cwfp first_p vss 2f
cwfn first_n vss 2f
cwsp second_p vss 2f
cwsn second_n vss 2f
cwtp third_p vss 3f
cwtn third_n vss 3f
cwd dummy vss 2f

.ends
