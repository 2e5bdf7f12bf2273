* Gated output clock buffer

.subckt out_buffer in clk_en out dvdd vss

* TSPC back end, samples x on the rising clock, out follows x
.subckt out_buffer_tspc x clk out dvdd vss
xp2 y clk dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2a y x mid2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xn2b mid2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xp3 out y dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3a out clk mid3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn3b mid3 y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* estimated route, 5 um of Metal1
cwy y vss 0.5f
.ends out_buffer_tspc

* local clock, enable is sampled on the falling edge of in
xcp in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xcn in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* two-flop synchroniser
* Both flops sample while in falls, so enable moves only while in is low and
* the gate below never cuts a pulse. The hold glitch of a TSPC output also
* falls in that low half, where the NAND ignores it.
xs1p s1u clk_en dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs1c s1x in_b s1u dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs1n s1x clk_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync1 s1x in_b first_b dvdd vss out_buffer_tspc
xs2p s2u first_b dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs2c s2x in_b s2u dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs2n s2x first_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsync2 s2x in_b enable dvdd vss out_buffer_tspc

* gate, out held low while enable is low
xgp1 gate in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xgp2 gate enable dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xgn1 gate in gmid vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xgn2 gmid enable vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* taper of about four
xd1p drive1 gate dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=2
xd1n drive1 gate vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xd2p drive2 drive1 dvdd dvdd sg13_lv_pmos w=12u l=0.13u ng=4
xd2n drive2 drive1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* last stage, 200 fF at 1.75 GHz with 20-80% under 60 ps
xd3p out drive2 dvdd dvdd sg13_lv_pmos w=44u l=0.13u ng=12
xd3n out drive2 vss vss sg13_lv_nmos w=22u l=0.13u ng=6

* estimated route, 20 um of Metal1 each
cwinb in_b vss 1.5f
cwenable enable vss 1f
cwgate gate vss 1f
* estimated route, 30 um of Metal2 each
cwdrive1 drive1 vss 2f
cwdrive2 drive2 vss 3f

.ends out_buffer
