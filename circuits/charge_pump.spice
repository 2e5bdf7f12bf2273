* Charge pump with quantisation DAC

.subckt charge_pump up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vctrl ibias vmid avdd dvdd vss

* rail-to-rail transconductor, nmos and pmos pairs into one output
* Each half reaches the output only through mirrors, so the output swings near both rails at any input
* level, and one half alone still works where the other runs out of common-mode range.
.subckt pump_ota inp inn out nbias avdd vss tail=16 wn=32u wp=128u wln=16u wlp=64u
* Tails repeat the bias diode's 1 um finger; inputs are wide for low overdrive, so the pmos pair still
* conducts with its gates at 0.4 V; all mirrors are 1 um long, and each instance sets its own widths.
xtail_n tail_n nbias vss vss sg13_hv_nmos w={tail*1u} l=1u ng={tail}
xn_a nload_a inp tail_n vss sg13_hv_nmos w={wn} l=1u ng=4
xn_b nload_b inn tail_n vss sg13_hv_nmos w={wn} l=1u ng=4
xnl_a nload_a nload_a avdd avdd sg13_hv_pmos w={wlp} l=1u ng=4
xnl_b nload_b nload_b avdd avdd sg13_hv_pmos w={wlp} l=1u ng=4
xnc_a out nload_a avdd avdd sg13_hv_pmos w={wlp} l=1u ng=4
xnc_b nturn nload_b avdd avdd sg13_hv_pmos w={wlp} l=1u ng=4
xnt_d nturn nturn vss vss sg13_hv_nmos w={wln} l=1u ng=4
xnt_c out nturn vss vss sg13_hv_nmos w={wln} l=1u ng=4
xref_n pref nbias vss vss sg13_hv_nmos w={tail*1u} l=1u ng={tail}
xref_p pref pref avdd avdd sg13_hv_pmos w={tail*4u} l=1u ng={tail}
xtail_p tail_p pref avdd avdd sg13_hv_pmos w={tail*4u} l=1u ng={tail}
xp_a pload_a inp tail_p avdd sg13_hv_pmos w={wp} l=1u ng=8
xp_b pload_b inn tail_p avdd sg13_hv_pmos w={wp} l=1u ng=8
xpl_a pload_a pload_a vss vss sg13_hv_nmos w={wln} l=1u ng=4
xpl_b pload_b pload_b vss vss sg13_hv_nmos w={wln} l=1u ng=4
xpc_a out pload_a vss vss sg13_hv_nmos w={wln} l=1u ng=4
xpc_b pturn pload_b vss vss sg13_hv_nmos w={wln} l=1u ng=4
xpt_d pturn pturn avdd avdd sg13_hv_pmos w={wlp} l=1u ng=4
xpt_c out pturn avdd avdd sg13_hv_pmos w={wlp} l=1u ng=4
.ends pump_ota

* bias diode, 25 uA over 16 unit fingers
* The series device gated by dvdd puts the diode's drain at the same 0.3 V as the sinks below the switches, so the mirrors match.
xbias bias_low ibias vss vss sg13_hv_nmos w=16u l=1u ng=16
xbias_rep ibias dvdd bias_low vss sg13_hv_nmos w=4.8u l=0.45u ng=1

* down sink gate line, 20 kohm and 2 pF against kicks through the sink's overlap
* The sinks stay biased during calibration, so the balance loop below keeps its operating point.
xgate_r ibias pump_gate vss rppd w=1u l=20u
xgate_cap pump_gate vss cap_cmim w=36u l=36u

* DAC unit gate line, its own 20 kohm and 2 pF from the same diode
* The units switch every strobe and kick their line; on a line of its own that kick no longer moves the
* down sink, so Icp does not follow the code history.
xugate_r ibias unit_gate vss rppd w=1u l=20u
xugate_cap unit_gate vss cap_cmim w=36u l=36u

* up source, 164 fingers on the balanced pmos gate
xpsource up_source pgate avdd avdd sg13_hv_pmos w=656u l=1u ng=164

* balance amplifier, 1.6 uA tails for a slow loop
* The idle up current flows into the dummy node and the idle down current out of it. The amplifier moves
* pgate until the dummy node sits at vctrl with no help from the follower, so the up source matches the
* down sink at the voltage vctrl really has, even where the up source has little headroom.
xbalance dummy vctrl pgate ibias avdd vss pump_ota tail=1 wn=8u wp=16u wln=4u wlp=8u
* dominant pole of the balance loop, 15 pF to avdd so pgate follows the supply
xpgate_cap pgate avdd cap_cmim w=100u l=100u

* down sink, 250 uA over 160 unit fingers
xnsink down_sink pump_gate vss vss sg13_hv_nmos w=160u l=1u ng=160

* calibration inverse
xcalb_n cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcalb_p cal_b cal dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1

* input gates, up and down forced off during calibration
* Each switch sees one two-input gate, the on side a NOR with a doubled pmos stack and the off side a NAND
* with a doubled nmos stack. The down gates pull their turn-off edge slowly, 1.5 um in the NOR's pull-down
* and 3 um in the NAND's pull-up, so the down switch stays on longer and makes up for the up switch, whose
* gate rises through its rppd load and turns off late. The sizes centre the loop's zero-charge point at
* slow, which leaves a lone reset pulse there 15 to 54 fC over the control range.
xupon_n1 up_buf upb vss vss sg13_lv_nmos w=5u l=0.13u ng=5
xupon_n2 up_buf cal vss vss sg13_lv_nmos w=5u l=0.13u ng=5
xupon_p1 upon_mid upb dvdd dvdd sg13_lv_pmos w=20u l=0.13u ng=10
xupon_p2 up_buf cal upon_mid dvdd sg13_lv_pmos w=20u l=0.13u ng=10
xupoff_n1 upb_buf up upoff_mid vss sg13_lv_nmos w=10u l=0.13u ng=10
xupoff_n2 upoff_mid cal_b vss vss sg13_lv_nmos w=10u l=0.13u ng=10
xupoff_p1 upb_buf up dvdd dvdd sg13_lv_pmos w=10u l=0.13u ng=5
xupoff_p2 upb_buf cal_b dvdd dvdd sg13_lv_pmos w=10u l=0.13u ng=5
xdnon_n1 dn_buf dnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdnon_n2 dn_buf cal vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdnon_p1 dnon_mid dnb dvdd dvdd sg13_lv_pmos w=16u l=0.13u ng=8
xdnon_p2 dn_buf cal dnon_mid dvdd sg13_lv_pmos w=16u l=0.13u ng=8
xdnoff_n1 dnb_buf dn dnoff_mid vss sg13_lv_nmos w=8u l=0.13u ng=8
xdnoff_n2 dnoff_mid cal_b vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xdnoff_p1 dnb_buf dn dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1
xdnoff_p2 dnb_buf cal_b dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4

* up level shifter, an nmos pair pulling rppd loads from avdd
* The on side's device pulls its switch gate to its own triode drop, about 0.1 V, and the off side carries
* no current, so its gate sits at avdd and the off switch stays off hot. No speed-up capacitor: the gate
* falls fast through the nmos and rises over about a nanosecond through its load, so each switch turns
* on before its partner turns off and the up source's drain holds its voltage. Capacitors that lifted the
* rising gate by 1 V made the pair break before make (doc/failures/charge_pump-dac-clamped-shifter-speedup.md).
xlsu_a up_gate up_buf vss vss sg13_hv_nmos w=48u l=0.45u ng=24
xlsu_b up_gate_b upb_buf vss vss sg13_hv_nmos w=48u l=0.45u ng=24
xlsu_ra avdd up_gate vss rppd w=1u l=15u
xlsu_rb avdd up_gate_b vss rppd w=1u l=15u

* up steering pair, 16 um, its gate at ground in triode at vctrl 2.1 V
xup_on vctrl up_gate up_source avdd sg13_hv_pmos w=16u l=0.4u ng=4
xup_off dummy up_gate_b up_source avdd sg13_hv_pmos w=16u l=0.4u ng=4

* down steering pair, gates at dvdd levels, sources near 0.3 V
xdn_on vctrl dn_buf down_sink vss sg13_hv_nmos w=48u l=0.45u ng=12
xdn_off dummy dnb_buf down_sink vss sg13_hv_nmos w=48u l=0.45u ng=12

* dummy follower, 12.5 uA tails, rail to rail over vctrl 0.4 to 2.1 V
* Its transconductance is kept low, because any offset between it and the balance amplifier times that
* transconductance becomes a standing current that the balance loop puts into the up source.
xfollow vctrl dummy dummy ibias avdd vss pump_ota tail=8 wn=32u wp=128u wln=16u wlp=64u

* dummy node reservoir, 20 pF, within about 10 mV through a 600 ps pump pulse
xcdummy dummy vss cap_cmim w=115u l=115u

* calibration levels, cal_hvb at avdd when idle
* Use rppd here, because rhigh returned NaN in the first Newton step of a cold start and forced gmin stepping.
xcal_pull cal_hvb cal vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xcal_load avdd cal_hvb vss rppd w=0.5u l=160u
xcal_hvn cal_hv cal_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcal_hvp cal_hv cal_hvb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* calibration preset, a buffer from vmid onto vctrl, biased only while cal is high
* The balance loop keeps running through calibration, because the follower still copies vctrl onto the dummy node.
xcal_bias_on cal_bias cal_hv ibias vss sg13_hv_nmos w=2u l=0.45u ng=1
xcal_bias_off cal_bias cal_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpreset vmid preset_out preset_out cal_bias avdd vss pump_ota tail=64 wn=64u wp=256u wln=32u wlp=128u

* strobe tree, two stages on both polarities
* The true side is two inverters and the inverse side a pass gate and an inverter, so every bit sees
* both edges at the same time. The gates load these lines more when their bit is set, so the lines' edges
* move with the code; at a third of these widths that cost 2.3% of sign split and 3.6% of size split at slow.
xst1_n strobe_1b strobe vss vss sg13_lv_nmos w=9u l=0.13u ng=6
xst1_p strobe_1b strobe dvdd dvdd sg13_lv_pmos w=18u l=0.13u ng=9
xsp1_n strobe_1p dvdd strobe vss sg13_lv_nmos w=9u l=0.13u ng=6
xsp1_p strobe_1p vss strobe dvdd sg13_lv_pmos w=9u l=0.13u ng=6
xst2_n strobe_t strobe_1b vss vss sg13_lv_nmos w=36u l=0.13u ng=18
xst2_p strobe_t strobe_1b dvdd dvdd sg13_lv_pmos w=72u l=0.13u ng=36
xsp2_n strobe_tb strobe_1p vss vss sg13_lv_nmos w=36u l=0.13u ng=18
xsp2_p strobe_tb strobe_1p dvdd dvdd sg13_lv_pmos w=72u l=0.13u ng=36

* code latch, open from 0.35 ns or more after strobe falls until strobe rises
* The pins change 0.4 to 2 ns after the fdiv edge, while the units' gates may still be turning off from
* the strobe that ended at that edge. Each bit passes its pin through a transmission gate onto the bit
* inverter's input, and the gate opens only when both strobe_t and a copy of it whose fall is delayed by
* an rppd and cap_cmim pair are low, so a code that changes early never reaches the strobe it does not
* belong to. strobe_t empties the delay's capacitor at once through its own device, so the delay after
* each fall starts from the same level whatever the strobe's width.
* The held node is dynamic for 1 to 2 ns, and for up to 1 ns of that the pin may already carry the next
* code; the pump bench changes its pins 0.4 ns after fdiv, inside that time, at every corner and crossing.
xdl1_n hold_rc_in strobe_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl1_p hold_rc_in strobe_t dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl_r hold_rc_in hold_rc vss rppd w=0.5u l=6u
xdl_c hold_rc vss cap_cmim w=7u l=7u
xdl_s hold_rc strobe_t vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdl2_n strobe_d hold_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl2_p strobe_d hold_rc dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xop_n1 open strobe_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xop_n2 open strobe_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xop_p1 open_m strobe_t dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xop_p2 open strobe_d open_m dvdd sg13_lv_pmos w=4u l=0.13u ng=2
xopb_n open_b open vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xopb_p open_b open dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2
cw_open open vss 6f
cw_open_b open_b vss 6f

* DAC sink bits, offset binary, u = code + 20 units into vctrl through the strobe
* The logic drives the pins with the unsigned unit count u = code + 20, dac5 the bit of weight 32.
* Every bit repeats one unit through the multiplier, so each unit gives the same charge whatever the code.
* The units never stop: outside the strobe, or with their bit clear, they sink from the dummy node, so
* their common node holds its voltage whatever the code.
* In each unit the cell is a tenth of the down sink's fingers on the units' own gate line, and the pair
* runs at the down pair's current density. The on gate is a NOR and the off gate a NAND, each with the
* bit at the supply end of its stack, and both pull up harder than down, so the pair's gates cross high.
* The NOR takes each bit's inverse from its inverter and the NAND the latch's held node itself.

* bit 0, 1 unit
xlt0_n bitq0 open dac0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlt0_p bitq0 open_b dac0 dvdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xbi0_n bit0_b bitq0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xbi0_p bit0_b bitq0 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xon0_n1 sink_on0 strobe_tb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xon0_n2 sink_on0 bit0_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xon0_p1 sink_on0_m bit0_b dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xon0_p2 sink_on0 strobe_tb sink_on0_m dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xoff0_n1 sink_off0_m bitq0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xoff0_n2 sink_off0 strobe_t sink_off0_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xoff0_p1 sink_off0 strobe_t dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xoff0_p2 sink_off0 bitq0 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xcell0 sink_cell0 unit_gate vss vss sg13_hv_nmos w=10u l=1u ng=10 m=1
xks0_on vctrl sink_on0 sink_cell0 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1
xks0_off dummy sink_off0 sink_cell0 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1
cw_on0 sink_on0 vss 0.4f
cw_off0 sink_off0 vss 0.4f
cw_cell0 sink_cell0 vss 0.3f

* bit 1, 2 units
xlt1_n bitq1 open dac1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlt1_p bitq1 open_b dac1 dvdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xbi1_n bit1_b bitq1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xbi1_p bit1_b bitq1 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=2
xon1_n1 sink_on1 strobe_tb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2
xon1_n2 sink_on1 bit1_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2
xon1_p1 sink_on1_m bit1_b dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=2
xon1_p2 sink_on1 strobe_tb sink_on1_m dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=2
xoff1_n1 sink_off1_m bitq1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
xoff1_n2 sink_off1 strobe_t sink_off1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
xoff1_p1 sink_off1 strobe_t dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=2
xoff1_p2 sink_off1 bitq1 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=2
xcell1 sink_cell1 unit_gate vss vss sg13_hv_nmos w=10u l=1u ng=10 m=2
xks1_on vctrl sink_on1 sink_cell1 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=2
xks1_off dummy sink_off1 sink_cell1 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=2
cw_on1 sink_on1 vss 0.8f
cw_off1 sink_off1 vss 0.8f
cw_cell1 sink_cell1 vss 0.6f

* bit 2, 4 units
xlt2_n bitq2 open dac2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlt2_p bitq2 open_b dac2 dvdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xbi2_n bit2_b bitq2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xbi2_p bit2_b bitq2 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=4
xon2_n1 sink_on2 strobe_tb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4
xon2_n2 sink_on2 bit2_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4
xon2_p1 sink_on2_m bit2_b dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=4
xon2_p2 sink_on2 strobe_tb sink_on2_m dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=4
xoff2_n1 sink_off2_m bitq2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
xoff2_n2 sink_off2 strobe_t sink_off2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
xoff2_p1 sink_off2 strobe_t dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=4
xoff2_p2 sink_off2 bitq2 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=4
xcell2 sink_cell2 unit_gate vss vss sg13_hv_nmos w=10u l=1u ng=10 m=4
xks2_on vctrl sink_on2 sink_cell2 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=4
xks2_off dummy sink_off2 sink_cell2 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=4
cw_on2 sink_on2 vss 1.6f
cw_off2 sink_off2 vss 1.6f
cw_cell2 sink_cell2 vss 1.2f

* bit 3, 8 units
xlt3_n bitq3 open dac3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlt3_p bitq3 open_b dac3 dvdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xbi3_n bit3_b bitq3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xbi3_p bit3_b bitq3 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=8
xon3_n1 sink_on3 strobe_tb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8
xon3_n2 sink_on3 bit3_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8
xon3_p1 sink_on3_m bit3_b dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=8
xon3_p2 sink_on3 strobe_tb sink_on3_m dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=8
xoff3_n1 sink_off3_m bitq3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
xoff3_n2 sink_off3 strobe_t sink_off3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
xoff3_p1 sink_off3 strobe_t dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=8
xoff3_p2 sink_off3 bitq3 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=8
xcell3 sink_cell3 unit_gate vss vss sg13_hv_nmos w=10u l=1u ng=10 m=8
xks3_on vctrl sink_on3 sink_cell3 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=8
xks3_off dummy sink_off3 sink_cell3 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=8
cw_on3 sink_on3 vss 3.2f
cw_off3 sink_off3 vss 3.2f
cw_cell3 sink_cell3 vss 2.4f

* bit 4, 16 units
xlt4_n bitq4 open dac4 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xlt4_p bitq4 open_b dac4 dvdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xbi4_n bit4_b bitq4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xbi4_p bit4_b bitq4 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=16
xon4_n1 sink_on4 strobe_tb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
xon4_n2 sink_on4 bit4_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
xon4_p1 sink_on4_m bit4_b dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=16
xon4_p2 sink_on4 strobe_tb sink_on4_m dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=16
xoff4_n1 sink_off4_m bitq4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
xoff4_n2 sink_off4 strobe_t sink_off4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
xoff4_p1 sink_off4 strobe_t dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=16
xoff4_p2 sink_off4 bitq4 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=16
xcell4 sink_cell4 unit_gate vss vss sg13_hv_nmos w=10u l=1u ng=10 m=16
xks4_on vctrl sink_on4 sink_cell4 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=16
xks4_off dummy sink_off4 sink_cell4 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=16
cw_on4 sink_on4 vss 6.4f
cw_off4 sink_off4 vss 6.4f
cw_cell4 sink_cell4 vss 4.8f

* bit 5, 32 units
xlt5_n bitq5 open dac5 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xlt5_p bitq5 open_b dac5 dvdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xbi5_n bit5_b bitq5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
xbi5_p bit5_b bitq5 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=32
xon5_n1 sink_on5 strobe_tb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32
xon5_n2 sink_on5 bit5_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32
xon5_p1 sink_on5_m bit5_b dvdd dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=32
xon5_p2 sink_on5 strobe_tb sink_on5_m dvdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=32
xoff5_n1 sink_off5_m bitq5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32
xoff5_n2 sink_off5 strobe_t sink_off5_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32
xoff5_p1 sink_off5 strobe_t dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=32
xoff5_p2 sink_off5 bitq5 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=32
xcell5 sink_cell5 unit_gate vss vss sg13_hv_nmos w=10u l=1u ng=10 m=32
xks5_on vctrl sink_on5 sink_cell5 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=32
xks5_off dummy sink_off5 sink_cell5 vss sg13_hv_nmos w=3u l=0.45u ng=1 m=32
cw_on5 sink_on5 vss 12.8f
cw_off5 sink_off5 vss 12.8f
cw_cell5 sink_cell5 vss 9.6f

* fixed source, 20 units into vctrl through every strobe, biased from the units' own gate line
* A replica of 4 units on unit_gate, its drain held near the cells' 0.3 V by a device gated at dvdd,
* feeds a pmos diode that the 20-unit source mirrors five times, so common noise on the units' line
* moves the fixed source with the units and cancels at code 0. Both are 1.5 times the up source's finger
* count a unit, for headroom at vctrl 2.1 V at slow, where the up source's width left the fixed source
* 8% short and the balance loop put that into the up source (4.4% mismatch).
xfref fref_low unit_gate vss vss sg13_hv_nmos w=40u l=1u ng=40
xfref_c fref dvdd fref_low vss sg13_hv_nmos w=12u l=0.45u ng=3
xfdiode fref fref avdd avdd sg13_hv_pmos w=248u l=1u ng=62
xfixed_source fixed_source fref avdd avdd sg13_hv_pmos w=1240u l=1u ng=310
xfixed_on vctrl fixed_gate fixed_source avdd sg13_hv_pmos w=30u l=0.4u ng=8
xfixed_off dummy fixed_gate_b fixed_source avdd sg13_hv_pmos w=30u l=0.4u ng=8

* fixed source level shifter, the up shifter's form, switched by the units' own strobe lines
xlsd_a fixed_gate strobe_t vss vss sg13_hv_nmos w=60u l=0.45u ng=30
xlsd_b fixed_gate_b strobe_tb vss vss sg13_hv_nmos w=60u l=0.45u ng=30
xlsd_ra avdd fixed_gate vss rppd w=1.25u l=15u
xlsd_rb avdd fixed_gate_b vss rppd w=1.25u l=15u

* balance source, 43 units into the dummy node at all times
* The units sink 63 from the dummy node outside the strobe and the fixed source gives back 20, so this
* source gives the rest, and the balance loop still matches up against down.
* Its cascode sits at a static copy of the up shifter's on level, so the source sees the up source's drain
* voltage at every vctrl.
xbalance_source balance_source pgate avdd avdd sg13_hv_pmos w=41u l=1u ng=10 m=43
xbalance_cascode dummy on_level balance_source avdd sg13_hv_pmos w=1u l=0.4u ng=1 m=43

* on level copy, the up shifter's on side at an eighth: eight times its load on an eighth of its device
xlevel_on on_level dvdd vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xlevel_r avdd on_level vss rppd w=0.5u l=60u

* preset isolation, an hv pass gate that joins the preset's output to vctrl only while cal is high
* Joined directly, the output stage's 256 um of pmos and 64 um of nmos drain leaked about 13 nA into vctrl
* with fast models at 125 C and 0.4 V; through the pass gate the pump's whole idle current there is 5.4 nA.
xpreset_n vctrl cal_hv preset_out vss sg13_hv_nmos w=8u l=0.45u ng=2
xpreset_p vctrl cal_hvb preset_out avdd sg13_hv_pmos w=16u l=0.4u ng=4

* estimated routes, 20 to 60 um of Metal2
cw1 up_gate vss 4f
cw2 up_gate_b vss 4f
cw3 up_source vss 6f
cw4 down_sink vss 6f
cw5 up_buf vss 2f
cw6 upb_buf vss 2f
cw7 dn_buf vss 2f
cw8 dnb_buf vss 2f
cw9 fixed_gate vss 8f
cw10 fixed_gate_b vss 8f
cw11 fixed_source vss 12f
cw12 strobe_1b vss 2f
cw13 strobe_1p vss 2f
cw14 strobe_t vss 12f
cw15 strobe_tb vss 12f
cw16 balance_source vss 12f
cw17 pump_gate vss 16f
cw19 unit_gate vss 16f
cw20 fref vss 12f
cw18 cal_bias vss 2f
cw29 pgate vss 20f

.ends
