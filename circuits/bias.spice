* Constant-gm bias

.subckt bias enable ibias_cp ibias_vco ibias_div vmid avdd vss

* enable level shift, disable is high at avdd while enable is low
* The pull-up is a 10 um long pmos, so it costs about 2 uA while the block runs.
xshift disable enable vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xshift_load disable vss avdd avdd sg13_hv_pmos w=0.3u l=10u ng=1

* delta-Vbe core, 8:1 emitters, 8.1 uA over 6.85 kohm
* Self-heating is off on the HBTs, as in the VCO and divider, because the kit's thermal node
* gives NaN at the loop's time step; at these currents the rise is under 0.1 K.
xq1 ptat_base ptat_base vss vss npn13G2 Nx=1 selft=0
xq2 ptat_gate ptat_base ptat_emitter vss npn13G2 Nx=8 selft=0
xrp ptat_emitter vss vss rppd w=1u l=26.37u
xm1 ptat_base ptat_gate avdd avdd sg13_hv_pmos w=4u l=2u ng=2
xm2 ptat_gate ptat_gate avdd avdd sg13_hv_pmos w=4u l=2u ng=2

* Vbe over R cell, 16.9 uA over 43.7 kohm
* The 8.1 to 16.9 uA split makes Icp times an rppd resistor flat within 1% from -40 to 125 C.
* Retune both resistors together, because either one moves the total and the slope.
xq3 ctat_collector ctat_base vss vss npn13G2 Nx=1 selft=0
xrn ctat_base vss vss rppd w=1u l=169.8u
xm3 ctat_gate ctat_drive ctat_base vss sg13_hv_nmos w=4u l=1u ng=2
xm4 ctat_gate ctat_gate avdd avdd sg13_hv_pmos w=4u l=2u ng=2
xm5 ctat_drive ctat_gate avdd avdd sg13_hv_pmos w=4u l=2u ng=2

* collector drop, 0.6 V at 16.9 uA
* Vbe plus the gate drive of m3 would put 1.8 V across q3, above the HBT's 1.6 V collector-emitter limit.
xrc ctat_drive ctat_collector vss rppd w=1u l=139.5u

* start-up, one kick for each loop
* Keep the kick devices weak (about 10 uA). A strong kick pulls ctat_gate so low that m3 has no drain voltage, and the Vbe cell then stays off.
* The sense devices are MOS, because an npn sense sat at 11 mV across and stopped the transient's first step.
xptat_sense ptat_kick ptat_base vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xptat_pull ptat_kick disable avdd avdd sg13_hv_pmos w=0.3u l=10u ng=1
xptat_clear ptat_kick disable vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xptat_kick ptat_gate ptat_kick vss vss sg13_hv_nmos w=0.3u l=8u ng=1
xctat_sense ctat_kick ctat_base vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xctat_pull ctat_kick disable avdd avdd sg13_hv_pmos w=0.3u l=10u ng=1
xctat_clear ctat_kick disable vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xctat_kick ctat_gate ctat_kick vss vss sg13_hv_nmos w=0.3u l=8u ng=1

* power-down, both loops to the zero state
xptat_off ptat_base disable vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xctat_off ctat_drive disable vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* pump output, 1:1 from each loop
xcp_ptat ibias_cp ptat_gate avdd avdd sg13_hv_pmos w=4u l=2u ng=2
xcp_ctat ibias_cp ctat_gate avdd avdd sg13_hv_pmos w=4u l=2u ng=2

* VCO and divider outputs, 4:1 from each loop
xvco_ptat ibias_vco ptat_gate avdd avdd sg13_hv_pmos w=16u l=2u ng=8
xvco_ctat ibias_vco ctat_gate avdd avdd sg13_hv_pmos w=16u l=2u ng=8
xdiv_ptat ibias_div ptat_gate avdd avdd sg13_hv_pmos w=16u l=2u ng=8
xdiv_ctat ibias_div ctat_gate avdd avdd sg13_hv_pmos w=16u l=2u ng=8

* mid-rail divider, 25 uA, 25 kohm source
* The lower resistor is 0.5 kohm short to make up for the switch below it.
xrtop avdd vmid vss rppd w=1u l=194u
xrbottom vmid divider_foot vss rppd w=1u l=192u
xfoot divider_foot enable vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xcmid vmid vss cap_cmim w=36.5u l=36.5u

* estimated route, 30 um of Metal2
cw1 ptat_base vss 4f
cw2 ptat_gate vss 4f
cw3 ctat_base vss 4f
cw4 ctat_drive vss 4f
cw6 ctat_collector vss 4f
cw5 ctat_gate vss 4f

.ends
