* Charge pump with quantisation DAC

.subckt charge_pump up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac_sign strobe cal vctrl ibias vmid avdd dvdd vss

* bias diode, 25 uA over 16 unit fingers
* The series device gated by dvdd puts the diode's drain at the same 0.3 V as the sinks below the switches, so the mirrors match.
xbias bias_low ibias vss vss sg13_hv_nmos w=16u l=1u ng=16
xbias_rep ibias dvdd bias_low vss sg13_hv_nmos w=4.8u l=0.45u ng=1

* pump bias gate, cut during calibration
xgate_pass ibias cal_hvb pump_gate vss sg13_hv_nmos w=1u l=0.45u ng=1
xgate_off pump_gate cal vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Hold the gate line against kicks through the large sinks' overlap, 1 pF
xgate_cap pump_gate vss cap_cmim w=26u l=26u

* up source, 25 uA reference into a 1:10 pmos mirror
xpref pref_low pump_gate vss vss sg13_hv_nmos w=16u l=1u ng=16
xpref_rep pref dvdd pref_low vss sg13_hv_nmos w=4.8u l=0.45u ng=1
xpdiode pref pref avdd avdd sg13_hv_pmos w=64u l=1u ng=16
xpsource up_source pref avdd avdd sg13_hv_pmos w=656u l=1u ng=164

* down sink, 250 uA over the unit finger
* The outputs carry 163 and 164 fingers against the diodes' 16, not 160, to centre the up/down mismatch over vctrl 0.4 to 2.1 V.
xnsink down_sink pump_gate vss vss sg13_hv_nmos w=163u l=1u ng=163

* input buffers, one inverter each so up and down see the same delay
xib1n up_buf upb vss vss sg13_lv_nmos w=5u l=0.13u ng=5
xib1p up_buf upb dvdd dvdd sg13_lv_pmos w=10u l=0.13u ng=5
xib2n upb_buf up vss vss sg13_lv_nmos w=5u l=0.13u ng=5
xib2p upb_buf up dvdd dvdd sg13_lv_pmos w=10u l=0.13u ng=5
xib3n dn_buf dnb vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xib3p dn_buf dnb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4
xib4n dnb_buf dn vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xib4p dnb_buf dn dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4

* up level shifter, current-mode pair into rppd loads
* The pair swings the pmos switch gates between about 0.8 and 1.8 V, and the up source sits near 2.2 V for headroom at vctrl 2.1 V.
xlsu_tail lsu_tail ibias vss vss sg13_hv_nmos w=256u l=1u ng=64
xlsu_a up_gate up_buf lsu_tail vss sg13_hv_nmos w=16u l=0.45u ng=8
xlsu_b up_gate_b upb_buf lsu_tail vss sg13_hv_nmos w=16u l=0.45u ng=8
xlsu_ra lsu_top up_gate vss rppd w=1u l=14u
xlsu_rb lsu_top up_gate_b vss rppd w=1u l=14u
xlsu_rtop avdd lsu_top vss rppd w=2u l=20u

* speed-up capacitors, most of the swing straight from the buffers
xlsu_ca upb_buf up_gate cap_cmim w=11u l=11u
xlsu_cb up_buf up_gate_b cap_cmim w=11u l=11u

* up steering pair, 32 um for headroom in triode at vctrl 2.1 V
xup_on vctrl up_gate up_source avdd sg13_hv_pmos w=32u l=0.4u ng=8
xup_off dummy up_gate_b up_source avdd sg13_hv_pmos w=32u l=0.4u ng=8

* down steering pair, gates at dvdd levels, sources near 0.3 V
xdn_on vctrl dn_buf down_sink vss sg13_hv_nmos w=48u l=0.45u ng=12
xdn_off dummy dnb_buf down_sink vss sg13_hv_nmos w=48u l=0.45u ng=12

* dummy follower, 100 uA tail
* One nmos pair is enough because the dummy only has to track vctrl closely near the top of the range, where the up source has least headroom.
xamp_tail amp_tail ibias vss vss sg13_hv_nmos w=64u l=1u ng=16
xamp_in amp_mirror amp_in amp_tail vss sg13_hv_nmos w=32u l=1u ng=8
xamp_fb dummy dummy amp_tail vss sg13_hv_nmos w=32u l=1u ng=8
xamp_load amp_mirror amp_mirror avdd avdd sg13_hv_pmos w=16u l=2u ng=4
xamp_out dummy amp_mirror avdd avdd sg13_hv_pmos w=16u l=2u ng=4

* dummy node reservoir, 2 pF
xcdummy dummy vss cap_cmim w=36u l=36u

* calibration levels, cal_hvb at avdd when idle
* Use rppd here, because rhigh returned NaN in the first Newton step of a cold start and forced gmin stepping.
xcal_pull cal_hvb cal vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xcal_load avdd cal_hvb vss rppd w=0.5u l=160u
xcal_hvn cal_hv cal_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcal_hvp cal_hv cal_hvb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* follower input, vctrl or vmid
* The vmid switch overrides the 42 kohm from vctrl, and the loop through the preset switch still settles exactly at vmid.
* Both calibration switches are nmos with 2.5 V on the gate, because a pmos with its well on avdd barely conducts at 1.25 V.
xamp_rin vctrl amp_in vss rppd w=0.5u l=80u
xsel_mid amp_in cal_hv vmid vss sg13_hv_nmos w=2u l=0.45u ng=1

* preset switch, follower output onto vctrl
xpreset vctrl cal_hv dummy vss sg13_hv_nmos w=8u l=0.45u ng=2

* strobe inverter and matching pass gate
xsb_n strobe_b strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xsb_p strobe_b strobe dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4
xgt_n strobe_pass dvdd strobe vss sg13_lv_nmos w=4u l=0.13u ng=2
xgt_p strobe_pass vss strobe dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* code latches, open while strobe is low
* A single pmos first passes a cleared bit only down to about 0.5 V, which still leaves the hv bit switches off.
xl0 bit0 strobe dac0 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl1 bit1 strobe dac1 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl2 bit2 strobe dac2 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl3 bit3 strobe dac3 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl4 bit4 strobe dac4 dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* sign latch and driven sign rails
xls_n sign_held strobe_b dac_sign vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xls_p sign_held strobe dac_sign dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsi1n sign_b sign_held vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsi1p sign_b sign_held dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xsi2n sign sign_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsi2p sign sign_b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* sink gates, strobe inverters powered from the sign rails
* The on gate's pmos runs from sign_b and the off gate's nmos from sign, so a set sign holds the pair in its off state without a logic gate.
xsk1n strobe_sink strobe_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xsk1p strobe_sink strobe_b sign_b dvdd sg13_lv_pmos w=8u l=0.13u ng=4
xsk2n sink_n strobe_pass sign vss sg13_lv_nmos w=3u l=0.13u ng=2
xsk2p sink_n strobe_pass dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4

* source gates, the same with the rails swapped
xsr1n strobe_source strobe_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsr1p strobe_source strobe_b sign dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xsr2n source_n strobe_pass sign_b vss sg13_lv_nmos w=2u l=0.13u ng=1
xsr2p source_n strobe_pass dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2

* DAC cells, binary over the unit finger of the bias diode
xc0 cell0 pump_gate vss vss sg13_hv_nmos w=10u l=1u ng=10
xc1 cell1 pump_gate vss vss sg13_hv_nmos w=20u l=1u ng=20
xc2 cell2 pump_gate vss vss sg13_hv_nmos w=40u l=1u ng=40
xc3 cell3 pump_gate vss vss sg13_hv_nmos w=80u l=1u ng=80
xc4 cell4 pump_gate vss vss sg13_hv_nmos w=160u l=1u ng=160

* DAC bit switches
xs0 dac_cells bit0 cell0 vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xs1 dac_cells bit1 cell1 vss sg13_hv_nmos w=3u l=0.45u ng=1
xs2 dac_cells bit2 cell2 vss sg13_hv_nmos w=6u l=0.45u ng=2
xs3 dac_cells bit3 cell3 vss sg13_hv_nmos w=12u l=0.45u ng=4
xs4 dac_cells bit4 cell4 vss sg13_hv_nmos w=24u l=0.45u ng=8

* DAC sink pair, the off side feeds the source mirror
* The cells sit directly under this pair, and 40 um trades their headroom at full code against the charge the common node dumps into vctrl at 0.4 V.
xdn_dac_on vctrl strobe_sink dac_cells vss sg13_hv_nmos w=40u l=0.45u ng=10
xdn_dac_off dac_mirror sink_n dac_cells vss sg13_hv_nmos w=40u l=0.45u ng=10

* DAC source mirror, sized for 500 uA in 0.3 V
* One LSB always flows in the diode so it never slews up from zero, and exactly that LSB is taken out again below the copy.
xd1 dac_mirror dac_mirror avdd avdd sg13_hv_pmos w=64u l=0.5u ng=16
xdsource dac_source dac_mirror avdd avdd sg13_hv_pmos w=64u l=0.5u ng=16
xckeep dac_mirror pump_gate vss vss sg13_hv_nmos w=10u l=1u ng=10
xkeep_n dac_source pump_gate vss vss sg13_hv_nmos w=10u l=1u ng=10

* cell trickle, 0.1 LSB
* The cell node would float at code 0, so 0.1 LSB always flows and shows as a 0.1 LSB excess on either sign.
xtrickle dac_cells pump_gate vss vss sg13_hv_nmos w=1u l=1u ng=1

* DAC source level shifter
xlsd_tail lsd_tail ibias vss vss sg13_hv_nmos w=128u l=1u ng=32
xlsd_a dac_gate strobe_source lsd_tail vss sg13_hv_nmos w=16u l=0.45u ng=8
xlsd_b dac_gate_b source_n lsd_tail vss sg13_hv_nmos w=16u l=0.45u ng=8
xlsd_ra lsd_top dac_gate vss rppd w=1u l=25u
xlsd_rb lsd_top dac_gate_b vss rppd w=1u l=25u
xlsd_rtop avdd lsd_top vss rppd w=2u l=38u

* speed-up capacitors
xlsd_ca source_n dac_gate cap_cmim w=8u l=8u
xlsd_cb strobe_source dac_gate_b cap_cmim w=8u l=8u

* DAC source pair, idle current to ground
xup_dac_on vctrl dac_gate dac_source avdd sg13_hv_pmos w=32u l=0.4u ng=8
xup_dac_off vss dac_gate_b dac_source avdd sg13_hv_pmos w=32u l=0.4u ng=8

* estimated routes, 20 to 60 um of Metal2
cw1 up_gate vss 4f
cw2 up_gate_b vss 4f
cw3 up_source vss 6f
cw4 down_sink vss 6f
cw5 up_buf vss 2f
cw6 upb_buf vss 2f
cw7 dn_buf vss 2f
cw8 dnb_buf vss 2f
cw9 dac_gate vss 4f
cw10 dac_gate_b vss 4f
cw11 dac_source vss 6f
cw12 dac_cells vss 8f
cw13 strobe_sink vss 2f
cw14 sink_n vss 2f
cw15 strobe_b vss 3f
cw16 dac_mirror vss 8f
cw17 pump_gate vss 8f
cw18 amp_in vss 3f
cw19 strobe_pass vss 3f
cw20 source_n vss 2f
cw21 strobe_source vss 2f
cw22 sign vss 3f
cw23 sign_b vss 3f
cw24 bit0 vss 2f
cw25 bit1 vss 2f
cw26 bit2 vss 2f
cw27 bit3 vss 2f
cw28 bit4 vss 2f

.ends
