* Cross-coupled HBT tank VCO

.subckt vco tank_p tank_n vctrl band0 band1 band2 ibias avdd dvdd vss

* bias ladder, 100 uA from avdd, varactor taps 220 mV apart
xrl1 avdd bias_5 vss rppd w=0.5u l=4u
xrl2 bias_5 bias_4 vss rppd w=0.5u l=4u
xrl3 bias_4 base_bias vss rppd w=0.5u l=2.84u
xrl4 base_bias bias_3 vss rppd w=0.5u l=0.9u
xrl5 bias_3 bias_2 vss rppd w=0.5u l=4u
xrl6 bias_2 bias_1 vss rppd w=0.5u l=4u
xrl7 bias_1 vss vss rppd w=0.5u l=27u

* cross-coupled pair, bases AC-coupled from the opposite collector
* The bases sit near avdd - 0.6 V, so the peak Vce stays near 1.5 V against the model's 1.6 V.
* Self-heating is off and dtemp holds the mean rise of a self-heating run, because the
* VBIC thermal node can stop a long transient at the loop's step.
xqp tank_p base_p emitter vss npn13G2 Nx=4 selft=0 dtemp=9
xqn tank_n base_n emitter vss npn13G2 Nx=4 selft=0 dtemp=9
xcbp tank_n base_p cap_cmim w=20u l=20u
xcbn tank_p base_n cap_cmim w=20u l=20u
xrbp base_bias base_p vss rppd w=0.5u l=19u
xrbn base_bias base_n vss rppd w=0.5u l=19u

* tail mirror, 100 uA reference to 3.7 mA
xqref ibias ibias reference_emitter vss npn13G2 Nx=1 selft=0 dtemp=1
xreref reference_emitter vss vss rppd w=0.5u l=7.5u
xrtb ibias tail_base vss rppd w=1u l=0.5u
xctb tail_base vss cap_cmim w=29u l=29u
xqtail emitter tail_base tail_emitter vss npn13G2 Nx=8 selft=0 dtemp=5
xretail tail_emitter vss vss rppd w=10u l=3.12u

* varactor slices, gates AC-coupled, channels on vctrl
* Thick-oxide devices are used because a 1.2 V gate cannot take the 1.7 V control range plus swing.
* The two halves of each slice sit on adjacent taps, so six transitions spread Kvco over the range.
* The plain model (rfmode=0) is used because the rf form doubles the VCO's simulation time and moves
* no band by more than 0.14%.
xcv1p tank_p gate1_p cap_cmim w=29u l=29u
xcv1n tank_n gate1_n cap_cmim w=29u l=29u
xrv1p bias_1 gate1_p vss rppd w=0.5u l=38u
xrv1n bias_2 gate1_n vss rppd w=0.5u l=38u
xmv1p vctrl gate1_p vctrl vss sg13_hv_nmos w=118u l=0.45u ng=25
xmv1n vctrl gate1_n vctrl vss sg13_hv_nmos w=118u l=0.45u ng=25

xcv2p tank_p gate2_p cap_cmim w=29u l=29u
xcv2n tank_n gate2_n cap_cmim w=29u l=29u
xrv2p bias_3 gate2_p vss rppd w=0.5u l=38u
xrv2n bias_4 gate2_n vss rppd w=0.5u l=38u
xmv2p vctrl gate2_p vctrl vss sg13_hv_nmos w=118u l=0.45u ng=25
xmv2n vctrl gate2_n vctrl vss sg13_hv_nmos w=118u l=0.45u ng=25

xcv3p tank_p gate3_p cap_cmim w=29u l=29u
xcv3n tank_n gate3_n cap_cmim w=29u l=29u
xrv3p bias_5 gate3_p vss rppd w=0.5u l=38u
xrv3n avdd gate3_n vss rppd w=0.5u l=38u
xmv3p vctrl gate3_p vctrl vss sg13_hv_nmos w=118u l=0.45u ng=25
xmv3n vctrl gate3_n vctrl vss sg13_hv_nmos w=118u l=0.45u ng=25

* top slice, thick-oxide pmos with its well on the coupled node
* A pmos with the control on its gate switches about 0.25 V higher than the nmos slices,
* because the gate bias of those cannot exceed avdd. Keep this pair on the quasi-static
* model (rfmode=0), since its rf form aborts the transient at -40 C in strong inversion.
xcv4p tank_p plate4_p cap_cmim w=29u l=29u
xcv4n tank_n plate4_n cap_cmim w=29u l=29u
xrv4p avdd plate4_p vss rppd w=0.5u l=38u
xrv4n avdd plate4_n vss rppd w=0.5u l=38u
xmv4p plate4_p vctrl plate4_p plate4_p sg13_hv_pmos w=74u l=0.6u ng=15
xmv4n plate4_n vctrl plate4_n plate4_n sg13_hv_pmos w=74u l=0.6u ng=15

* fixed tank capacitance
xcfix tank_p tank_n cap_cmim w=29.3u l=29.3u

* band bank, band0 is the LSB and a set bit lowers the frequency
xcb0p tank_p bank0_p cap_cmim w=11.5u l=11.5u
xcb0n tank_n bank0_n cap_cmim w=11.5u l=11.5u
xmb0 bank0_p band0 bank0_n vss sg13_lv_nmos w=24u l=0.13u ng=8
xrb0p bank0_p vss vss rppd w=0.5u l=38u
xrb0n bank0_n vss vss rppd w=0.5u l=38u

xcb1p tank_p bank1_p cap_cmim w=16.3u l=16.3u
xcb1n tank_n bank1_n cap_cmim w=16.3u l=16.3u
xmb1 bank1_p band1 bank1_n vss sg13_lv_nmos w=48u l=0.13u ng=16
xrb1p bank1_p vss vss rppd w=0.5u l=38u
xrb1n bank1_n vss vss rppd w=0.5u l=38u

xcb2p tank_p bank2_p cap_cmim w=23u l=23u
xcb2n tank_n bank2_n cap_cmim w=23u l=23u
xmb2 bank2_p band2 bank2_n vss sg13_lv_nmos w=96u l=0.13u ng=32
xrb2p bank2_p vss vss rppd w=0.5u l=38u
xrb2n bank2_n vss vss rppd w=0.5u l=38u

* estimated route, 30 um of Metal2 per base
cwbp base_p vss 5f
cwbn base_n vss 5f

* estimated route, 20 um of Metal1 at the emitters
cwe emitter vss 3f

* estimated route, 20 um of Metal2 per varactor gate
cwg1p gate1_p vss 3f
cwg1n gate1_n vss 3f
cwg2p gate2_p vss 3f
cwg2n gate2_n vss 3f
cwg3p gate3_p vss 3f
cwg3n gate3_n vss 3f
cwg4p plate4_p vss 3f
cwg4n plate4_n vss 3f

* estimated route, 20 um of Metal2 per bank node
cwb0p bank0_p vss 3f
cwb0n bank0_n vss 3f
cwb1p bank1_p vss 3f
cwb1n bank1_n vss 3f
cwb2p bank2_p vss 3f
cwb2n bank2_n vss 3f

* estimated route, 60 um of Metal2 on vctrl
cwv vctrl vss 8f

.ends
