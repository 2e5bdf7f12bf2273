* Charge pump bench
.include circuits/bias.spice
.include circuits/pfd.spice
.include circuits/charge_pump.spice
.include circuits/wires.spice
* gmin at 1e-11 S, because with slow models at -40 C the default 1e-12 S left the start with a NaN in the
* bias block's npn and no operating point at any vctrl; 1e-11 S moves no figure by a visible amount at tt
* A 1e12 ohm shunt on every node lets the transient start at -40 C at every vctrl level.
.options method=trap gmin=1e-11 rshunt=1e12

* supplies, the pump's own apart from the rest
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vabias avdd_bias 0 {avdd}
vdig dig 0 {vdd}

* bias block, enabled through 1 kohm
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias enable ibias ibias_vco ibias_div vmid avdd_bias 0 bias
* VCO and divider bias inputs, estimated npn diodes
xvco_load ibias_vco ibias_vco 0 0 npn13G2 Nx=1
xdiv_load ibias_div ibias_div 0 0 npn13G2 Nx=1

* Every timed source below is written by benches/charge_pump_pwl.py: fdiv edges every 8 input periods
* (M = 8) from 6.335 ns, 55 edges.

* strobe from the divider's flop, one 571.43 ps input period before each fdiv edge, 40 ps edges
* It passes through a copy of the divider's two-inverter strobe buffer, so the pump sees the divider's real
* output stage; the divider itself is left out to keep the bench short, and its bench checks the flop timing.
vstrobe strobe_source 0 pwl(0.0000n 0 10.3150n 0 10.3550n {vdd} 10.8864n {vdd} 10.9264n 0 14.8865n 0 14.9265n {vdd} 15.4579n {vdd}
+ 15.4979n 0 19.4579n 0 19.4979n {vdd} 20.0293n {vdd} 20.0693n 0 24.0294n 0 24.0694n {vdd} 24.6008n {vdd}
+ 24.6408n 0 28.6008n 0 28.6408n {vdd} 29.1722n {vdd} 29.2122n 0 33.1722n 0 33.2122n {vdd} 33.7436n {vdd}
+ 33.7836n 0 37.7437n 0 37.7837n {vdd} 38.3151n {vdd} 38.3551n 0 42.3151n 0 42.3551n {vdd} 42.8865n {vdd}
+ 42.9265n 0 46.8866n 0 46.9266n {vdd} 47.4580n {vdd} 47.4980n 0 51.4580n 0 51.4980n {vdd} 52.0294n {vdd}
+ 52.0694n 0 56.0294n 0 56.0694n {vdd} 56.6008n {vdd} 56.6408n 0 60.6009n 0 60.6409n {vdd} 61.1723n {vdd}
+ 61.2123n 0 65.1723n 0 65.2123n {vdd} 65.7437n {vdd} 65.7837n 0 69.7438n 0 69.7838n {vdd} 70.3152n {vdd}
+ 70.3552n 0 74.3152n 0 74.3552n {vdd} 74.8866n {vdd} 74.9266n 0 78.8866n 0 78.9266n {vdd} 79.4580n {vdd}
+ 79.4980n 0 83.4581n 0 83.4981n {vdd} 84.0295n {vdd} 84.0695n 0 88.0295n 0 88.0695n {vdd} 88.6009n {vdd}
+ 88.6409n 0 92.6010n 0 92.6410n {vdd} 93.1724n {vdd} 93.2124n 0 97.1724n 0 97.2124n {vdd} 97.7438n {vdd}
+ 97.7838n 0 101.7438n 0 101.7838n {vdd} 102.3152n {vdd} 102.3552n 0 106.3153n 0 106.3553n {vdd} 106.8867n
+ {vdd} 106.9267n 0 110.8867n 0 110.9267n {vdd} 111.4581n {vdd} 111.4981n 0 115.4582n 0 115.4982n {vdd}
+ 116.0296n {vdd} 116.0696n 0 120.0296n 0 120.0696n {vdd} 120.6010n {vdd} 120.6410n 0 124.6010n 0 124.6410n
+ {vdd} 125.1724n {vdd} 125.2124n 0 129.1725n 0 129.2125n {vdd} 129.7439n {vdd} 129.7839n 0 133.7439n 0
+ 133.7839n {vdd} 134.3153n {vdd} 134.3553n 0 138.3154n 0 138.3554n {vdd} 138.8868n {vdd} 138.9268n 0
+ 142.8868n 0 142.9268n {vdd} 143.4582n {vdd} 143.4982n 0 147.4582n 0 147.4982n {vdd} 148.0296n {vdd}
+ 148.0696n 0 152.0297n 0 152.0697n {vdd} 152.6011n {vdd} 152.6411n 0 156.6011n 0 156.6411n {vdd} 157.1725n
+ {vdd} 157.2125n 0 161.1726n 0 161.2126n {vdd} 161.7440n {vdd} 161.7840n 0 165.7440n 0 165.7840n {vdd}
+ 166.3154n {vdd} 166.3554n 0 170.3154n 0 170.3554n {vdd} 170.8868n {vdd} 170.9268n 0 174.8869n 0 174.9269n
+ {vdd} 175.4583n {vdd} 175.4983n 0 179.4583n 0 179.4983n {vdd} 180.0297n {vdd} 180.0697n 0 184.0298n 0
+ 184.0698n {vdd} 184.6012n {vdd} 184.6412n 0 188.6012n 0 188.6412n {vdd} 189.1726n {vdd} 189.2126n 0
+ 193.1726n 0 193.2126n {vdd} 193.7440n {vdd} 193.7840n 0 197.7441n 0 197.7841n {vdd} 198.3155n {vdd}
+ 198.3555n 0 202.3155n 0 202.3555n {vdd} 202.8869n {vdd} 202.9269n 0 206.8870n 0 206.9270n {vdd} 207.4584n
+ {vdd} 207.4984n 0 211.4584n 0 211.4984n {vdd} 212.0298n {vdd} 212.0698n 0 216.0298n 0 216.0698n {vdd}
+ 216.6012n {vdd} 216.6412n 0 220.6013n 0 220.6413n {vdd} 221.1727n {vdd} 221.2127n 0 225.1727n 0 225.2127n
+ {vdd} 225.7441n {vdd} 225.7841n 0 229.7442n 0 229.7842n {vdd} 230.3156n {vdd} 230.3556n 0 234.3156n 0
+ 234.3556n {vdd} 234.8870n {vdd} 234.9270n 0 238.8870n 0 238.9270n {vdd} 239.4584n {vdd} 239.4984n 0
+ 243.4585n 0 243.4985n {vdd} 244.0299n {vdd} 244.0699n 0 248.0299n 0 248.0699n {vdd} 248.6013n {vdd}
+ 248.6413n 0 252.6014n 0 252.6414n {vdd} 253.1728n {vdd} 253.2128n 0)
xsb1p strobe_qb strobe_source dig dig sg13_lv_pmos w=2u l=0.13u ng=1
xsb1n strobe_qb strobe_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsb2p strobe strobe_qb dig dig sg13_lv_pmos w=8u l=0.13u ng=4
xsb2n strobe strobe_qb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
cstrobe_qb strobe_qb 0 1f

* divider edge times for the measurement windows
vfdiv fdiv 0 pwl(0.0000n 0 6.3250n 0 6.3450n {vdd} 7.4650n {vdd} 7.4850n 0 10.8964n 0 10.9164n {vdd} 12.0364n {vdd}
+ 12.0564n 0 15.4679n 0 15.4879n {vdd} 16.6079n {vdd} 16.6279n 0 20.0393n 0 20.0593n {vdd} 21.1793n {vdd}
+ 21.1993n 0 24.6108n 0 24.6308n {vdd} 25.7508n {vdd} 25.7708n 0 29.1822n 0 29.2022n {vdd} 30.3222n {vdd}
+ 30.3422n 0 33.7536n 0 33.7736n {vdd} 34.8936n {vdd} 34.9136n 0 38.3251n 0 38.3451n {vdd} 39.4651n {vdd}
+ 39.4851n 0 42.8965n 0 42.9165n {vdd} 44.0365n {vdd} 44.0565n 0 47.4680n 0 47.4880n {vdd} 48.6080n {vdd}
+ 48.6280n 0 52.0394n 0 52.0594n {vdd} 53.1794n {vdd} 53.1994n 0 56.6108n 0 56.6308n {vdd} 57.7508n {vdd}
+ 57.7708n 0 61.1823n 0 61.2023n {vdd} 62.3223n {vdd} 62.3423n 0 65.7537n 0 65.7737n {vdd} 66.8937n {vdd}
+ 66.9137n 0 70.3252n 0 70.3452n {vdd} 71.4652n {vdd} 71.4852n 0 74.8966n 0 74.9166n {vdd} 76.0366n {vdd}
+ 76.0566n 0 79.4680n 0 79.4880n {vdd} 80.6080n {vdd} 80.6280n 0 84.0395n 0 84.0595n {vdd} 85.1795n {vdd}
+ 85.1995n 0 88.6109n 0 88.6309n {vdd} 89.7509n {vdd} 89.7709n 0 93.1824n 0 93.2024n {vdd} 94.3224n {vdd}
+ 94.3424n 0 97.7538n 0 97.7738n {vdd} 98.8938n {vdd} 98.9138n 0 102.3252n 0 102.3452n {vdd} 103.4652n {vdd}
+ 103.4852n 0 106.8967n 0 106.9167n {vdd} 108.0367n {vdd} 108.0567n 0 111.4681n 0 111.4881n {vdd} 112.6081n
+ {vdd} 112.6281n 0 116.0396n 0 116.0596n {vdd} 117.1796n {vdd} 117.1996n 0 120.6110n 0 120.6310n {vdd}
+ 121.7510n {vdd} 121.7710n 0 125.1824n 0 125.2024n {vdd} 126.3224n {vdd} 126.3424n 0 129.7539n 0 129.7739n
+ {vdd} 130.8939n {vdd} 130.9139n 0 134.3253n 0 134.3453n {vdd} 135.4653n {vdd} 135.4853n 0 138.8968n 0
+ 138.9168n {vdd} 140.0368n {vdd} 140.0568n 0 143.4682n 0 143.4882n {vdd} 144.6082n {vdd} 144.6282n 0
+ 148.0396n 0 148.0596n {vdd} 149.1796n {vdd} 149.1996n 0 152.6111n 0 152.6311n {vdd} 153.7511n {vdd}
+ 153.7711n 0 157.1825n 0 157.2025n {vdd} 158.3225n {vdd} 158.3425n 0 161.7540n 0 161.7740n {vdd} 162.8940n
+ {vdd} 162.9140n 0 166.3254n 0 166.3454n {vdd} 167.4654n {vdd} 167.4854n 0 170.8968n 0 170.9168n {vdd}
+ 172.0368n {vdd} 172.0568n 0 175.4683n 0 175.4883n {vdd} 176.6083n {vdd} 176.6283n 0 180.0397n 0 180.0597n
+ {vdd} 181.1797n {vdd} 181.1997n 0 184.6112n 0 184.6312n {vdd} 185.7512n {vdd} 185.7712n 0 189.1826n 0
+ 189.2026n {vdd} 190.3226n {vdd} 190.3426n 0 193.7540n 0 193.7740n {vdd} 194.8940n {vdd} 194.9140n 0
+ 198.3255n 0 198.3455n {vdd} 199.4655n {vdd} 199.4855n 0 202.8969n 0 202.9169n {vdd} 204.0369n {vdd}
+ 204.0569n 0 207.4684n 0 207.4884n {vdd} 208.6084n {vdd} 208.6284n 0 212.0398n 0 212.0598n {vdd} 213.1798n
+ {vdd} 213.1998n 0 216.6112n 0 216.6312n {vdd} 217.7512n {vdd} 217.7712n 0 221.1827n 0 221.2027n {vdd}
+ 222.3227n {vdd} 222.3427n 0 225.7541n 0 225.7741n {vdd} 226.8941n {vdd} 226.9141n 0 230.3256n 0 230.3456n
+ {vdd} 231.4656n {vdd} 231.4856n 0 234.8970n 0 234.9170n {vdd} 236.0370n {vdd} 236.0570n 0 239.4684n 0
+ 239.4884n {vdd} 240.6084n {vdd} 240.6284n 0 244.0399n 0 244.0599n {vdd} 245.1799n {vdd} 245.1999n 0
+ 248.6113n 0 248.6313n {vdd} 249.7513n {vdd} 249.7713n 0 253.1828n 0 253.2028n {vdd} 254.3228n {vdd}
+ 254.3428n 0)

* detector, reference pin behind 50 ohm and its pad, divider edge behind 100 ohm
* Cycle 2 clears the detector, cycle 4 gives a 3 ns up pulse, cycle 5 a 3 ns down pulse and cycle 6 the
* reset pulse alone; cycles 51 to 53 repeat the up, down and reset pulses after the long run of one code.
vref ref_source 0 pwl(0.0000n 0 11.9060n 0 12.0060n {vdd} 12.9060n {vdd} 13.0060n 0 20.8490n 0 20.9490n {vdd} 21.8490n {vdd}
+ 21.9490n 0 28.4210n 0 28.5210n {vdd} 29.4210n {vdd} 29.5210n 0 30.1920n 0 30.2920n {vdd} 31.1920n {vdd}
+ 31.2920n 0 235.7070n 0 235.8070n {vdd} 236.7070n {vdd} 236.8070n 0 243.2784n 0 243.3784n {vdd} 244.2784n
+ {vdd} 244.3784n 0 245.0499n 0 245.1499n {vdd} 246.0499n {vdd} 246.1499n 0)
rref ref_source ref 50
cpad ref 0 300f
vfd fdiv_source 0 pwl(0.0000n 0 11.9060n 0 12.0060n {vdd} 12.9060n {vdd} 13.0060n 0 23.8490n 0 23.9490n {vdd} 24.8490n {vdd}
+ 24.9490n 0 25.4210n 0 25.5210n {vdd} 26.4210n {vdd} 26.5210n 0 30.1920n 0 30.2920n {vdd} 31.1920n {vdd}
+ 31.2920n 0 238.7070n 0 238.8070n {vdd} 239.7070n {vdd} 239.8070n 0 240.2784n 0 240.3784n {vdd} 241.2784n
+ {vdd} 241.3784n 0 245.0499n 0 245.1499n {vdd} 246.0499n {vdd} 246.1499n 0)
rfd fdiv_source fdiv_pfd 100
xpfd ref fdiv_pfd up upb dn dnb outside dig 0 pfd logic_route={wire_reference}
cout outside 0 5f

* DAC pins from the logic, the unit count u = code + 20 in binary, 40 ps edges through 500 ohm
* Each pin changes 0.4 ns after the fdiv edge, the earliest the logic may, for the strobe that ends at the
* next edge. The pins hold code 0 (u = 20) until edge 7; from edge 8 the strobes carry the codes
* 0, 0, 1, 0, -1, 0, 17, 0, -17, 0, 4, 0, -4, 0, 2, 0, -2, 0, 8, 0, -8, 0, 16, 0, -16, 0,
* then 16 strobes of code 17 (u = 37), then code 0 again.
vdac0 dac0_source 0 pwl(0.0000n 0 43.3065n 0 43.3465n {vdd} 47.8780n {vdd} 47.9180n 0 52.4494n 0 52.4894n {vdd} 57.0208n {vdd}
+ 57.0608n 0 61.5923n 0 61.6323n {vdd} 66.1637n {vdd} 66.2037n 0 70.7352n 0 70.7752n {vdd} 75.3066n {vdd}
+ 75.3466n 0 153.0211n 0 153.0611n {vdd} 226.1641n {vdd} 226.2041n 0)
vdac1 dac1_source 0 pwl(0.0000n 0 52.4494n 0 52.4894n {vdd} 57.0208n {vdd} 57.0608n 0 70.7352n 0 70.7752n {vdd} 75.3066n {vdd}
+ 75.3466n 0 98.1638n 0 98.2038n {vdd} 102.7352n {vdd} 102.7752n 0 107.3067n 0 107.3467n {vdd} 111.8781n {vdd}
+ 111.9181n 0)
vdac2 dac2_source 0 pwl(0.0000n {vdd} 52.4494n {vdd} 52.4894n 0 57.0208n 0 57.0608n {vdd} 70.7352n {vdd} 70.7752n 0 75.3066n 0
+ 75.3466n {vdd} 79.8780n {vdd} 79.9180n 0 84.4495n 0 84.4895n {vdd} 89.0209n {vdd} 89.0609n 0 93.5924n 0
+ 93.6324n {vdd} 107.3067n {vdd} 107.3467n 0 111.8781n 0 111.9181n {vdd})
vdac3 dac3_source 0 pwl(0.0000n 0 79.8780n 0 79.9180n {vdd} 84.4495n {vdd} 84.4895n 0 116.4496n 0 116.4896n {vdd} 121.0210n {vdd}
+ 121.0610n 0 125.5924n 0 125.6324n {vdd} 130.1639n {vdd} 130.2039n 0)
vdac4 dac4_source 0 pwl(0.0000n {vdd} 61.5923n {vdd} 61.6323n 0 66.1637n 0 66.2037n {vdd} 70.7352n {vdd} 70.7752n 0 75.3066n 0
+ 75.3466n {vdd} 125.5924n {vdd} 125.6324n 0 130.1639n 0 130.2039n {vdd} 134.7353n {vdd} 134.7753n 0 139.3068n
+ 0 139.3468n {vdd} 143.8782n {vdd} 143.9182n 0 148.4496n 0 148.4896n {vdd} 153.0211n {vdd} 153.0611n 0
+ 226.1641n 0 226.2041n {vdd})
vdac5 dac5_source 0 pwl(0.0000n 0 61.5923n 0 61.6323n {vdd} 66.1637n {vdd} 66.2037n 0 134.7353n 0 134.7753n {vdd} 139.3068n {vdd}
+ 139.3468n 0 153.0211n 0 153.0611n {vdd} 226.1641n {vdd} 226.2041n 0)
rdac0 dac0_source dac0 500
rdac1 dac1_source dac1 500
rdac2 dac2_source dac2 500
rdac3 dac3_source dac3 500
rdac4 dac4_source dac4 500
rdac5 dac5_source dac5 500

* calibration request, gain 0 or 1 times dvdd
ecal cal_source 0 dig 0 0
rcal cal_source cal 1k

* vctrl forced through a switch, released for the calibration run
* The control is 1 + gain * release, so a gain of -1 opens the switch at 5 ns.
vone one 0 1
vrelease release 0 pwl(0 0 5n 0 5.1n 1)
erelease hold one release 0 0
sforce vctrl vforce hold 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vforce vforce 0 1.25

* estimated loop filter input, 100 pF
xcload vctrl 0 cap_cmim w=258u l=258u

* routes between the blocks
cw_ref ref 0 {wire_reference_in}
cw_fdiv fdiv_pfd 0 {wire_fdiv}
cw_outside outside 0 {wire_outside}
cw_up up 0 {wire_detector}
cw_upb upb 0 {wire_detector}
cw_dn dn 0 {wire_detector}
cw_dnb dnb 0 {wire_detector}
cw_strobe strobe 0 {wire_strobe}
cw_dac0 dac0 0 {wire_dac}
cw_dac1 dac1 0 {wire_dac}
cw_dac2 dac2 0 {wire_dac}
cw_dac3 dac3 0 {wire_dac}
cw_dac4 dac4 0 {wire_dac}
cw_dac5 dac5 0 {wire_dac}
cw_cal cal 0 {wire_dac}
cw_vcp vctrl 0 {wire_pump_out}
cw_enable enable 0 {wire_enable}
cw_ib_cp ibias 0 {wire_bias_pump}
cw_ib_vco ibias_vco 0 {wire_bias_vco}
cw_ib_div ibias_div 0 {wire_bias_divider}
cw_vmid vmid 0 {wire_vmid}

* start-up guess for the balanced gate near its tt level, detector reset
.nodeset v(xdut.pgate)=1.72
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}

* device under test
xdut up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vctrl ibias vmid avdd dvdd 0 charge_pump

.control
set noaskquit
* the default trim this pump asks of the logic, which scales the codes by (112 + trim) / 128; the logic's
* QNC register reset to 16 when this was written, so the logic's default has to follow
let trim_default = 18
set trim_default = "$&trim_default"
* Figures over the levels are kept in variables, because each run's vectors go with its plot.
set gain_min = 1e9
set gain_max = -1e9
set gain_err_window = 0
set gain_err_ends = 0
set wrong = 0
set mismatch_worst = 0
set reset_worst = 0
set zero_worst = 0
set leak_worst = 0
set headroom_least = 9
set split_sign_worst = 0
set split_size_worst = 0
set failed_levels = 0

foreach tag 125 040 080 170 210
  let level = $tag / 100
  alter vforce dc = $&level
  * the level 1.25 V also runs the long run of code 17 and the held pulses after it, to edge 55
  let first_edge = 6.335e-9
  let cycle = 8 * 571.43e-12
  * Other levels stop after the first 14 code slots to save time.
  let stop = first_edge + 22 * cycle + 2.5e-9
  let count = 14
  if $tag = 125
    let stop = first_edge + 54 * cycle + 1e-9
    let count = 26
  end
  echo "charge_pump bench: vctrl $&level V, $&count DAC code slots"
  tran 1p $&stop 0 10p

  * plan again in the new plot
  let period = 571.43e-12
  let cycle = 8 * period
  let first_edge = 6.335e-9
  let dac_first = 8
  let codes = vector(26)
  let n = 0
  foreach code 0 0 1 0 -1 0 17 0 -17 0 4 0 -4 0 2 0 -2 0 8 0 -8 0 16 0 -16 0
    let codes[n] = $code
    let n = n + 1
  end
  let count = 14
  if $tag = 125
    let count = 26
  end
  let th = v(dig)[0] / 2
  let avdd_v = v(avdd)[0]

  * fdiv edges of the cycles used
  let edges = vector(60)
  let j = 1
  let last_cycle = dac_first + count
  if $tag = 125
    let last_cycle = 54
  end
  while j <= last_cycle
    let look = first_edge + (j - 1) * cycle - 1.5e-9
    meas tran edge_at when v(fdiv)=$&th rise=1 from=$&look
    let edges[j] = edge_at
    let j = j + 1
  end

  * a run without an operating point leaves the edge list at its index values
  if edges[3] >= 1
    let failed_now = $failed_levels + 1
    set failed_levels = "$&failed_now"
    echo "charge_pump bench: no transient at vctrl $&level V, its figures are missing"
  end

  * idle current, held up and down currents, reset pulse charge
  * The idle window opens 2.2 ns after the edge, after the code 0 strobe's last charge. The reset pulse's
  * charge is that of the window after edge 6 less that of the same window after edge 7, since both hold
  * the end of a code 0 strobe and only the first the detector's reset pulse.
  let a = edges[3] + 2.2e-9
  let b = edges[3] + 3.6e-9
  meas tran idle avg i(vforce) from=$&a to=$&b
  meas tran pgate_v avg v(xdut.pgate) from=$&a to=$&b
  let a = edges[4] + 2.8e-9
  let b = edges[4] + 3.7e-9
  meas tran iup avg i(vforce) from=$&a to=$&b
  let a = edges[5] + 2.8e-9
  let b = edges[5] + 3.7e-9
  meas tran idn avg i(vforce) from=$&a to=$&b
  let a = edges[6] + 0.3e-9
  let b = edges[6] + 3.6e-9
  meas tran qboth integ i(vforce) from=$&a to=$&b
  let a = edges[7] + 0.3e-9
  let b = edges[7] + 3.6e-9
  meas tran qquiet integ i(vforce) from=$&a to=$&b
  let up_ua = (iup - idle) * 1e6
  let down_ua = (idle - idn) * 1e6
  let icp = (up_ua + down_ua) / 2 * 1e-6
  let mismatch = 100 * (up_ua - down_ua) / ((up_ua + down_ua) / 2)
  let reset_fc = (qboth - qquiet) * 1e15
  let leak_na = idle * 1e9
  let headroom = pgate_v
  if avdd_v - pgate_v < headroom
    let headroom = avdd_v - pgate_v
  end
  echo "up_vc{$tag}_ua = $&up_ua"
  echo "down_vc{$tag}_ua = $&down_ua"
  echo "mismatch_vc{$tag}_pct = $&mismatch"
  echo "reset_charge_vc{$tag}_fc = $&reset_fc"
  echo "leak_vc{$tag}_na = $&leak_na"
  echo "pgate_vc{$tag}_v = $&pgate_v"
  if abs(mismatch) > abs($mismatch_worst)
    set mismatch_worst = "$&mismatch"
  end
  if abs(reset_fc) > abs($reset_worst)
    set reset_worst = "$&reset_fc"
  end
  if abs(leak_na) > abs($leak_worst)
    set leak_worst = "$&leak_na"
  end
  if headroom < $headroom_least
    set headroom_least = "$&headroom"
  end

  * DAC charge of each strobe over the whole cycle, against the code 0 cycles beside it
  * The windows join end to end 2 ns after each fdiv edge, where no strobe acts, so each holds one
  * strobe's whole pulse with its late tail, and the pin change 0.4 ns after the edge before it.
  let lsb = icp * period / 16
  let charge = vector(count)
  let n = 0
  while n < count
    let j = dac_first + n
    let a = edges[j - 1] + 2.0e-9
    let b = edges[j] + 2.0e-9
    meas tran q_code integ i(vforce) from=$&a to=$&b
    let charge[n] = q_code
    let n = n + 1
  end
  let offset_lsb = (charge[1] - charge[0]) / lsb
  echo "dac_zero_repeat_vc{$tag}_lsb = $&offset_lsb"

  * code 0 strobe charge against the idle current just after it, in the first two code 0 cycles
  let zero_sum = 0
  let n = 0
  while n < 2
    let j = dac_first + n
    let a = edges[j] - 1.5e-9
    let b = edges[j] + 2.2e-9
    meas tran q_zero integ i(vforce) from=$&a to=$&b
    let a = edges[j] + 2.2e-9
    let b = edges[j] + 3.6e-9
    meas tran i_after avg i(vforce) from=$&a to=$&b
    let zero_sum = zero_sum + (q_zero - i_after * 3.7e-9)
    let n = n + 1
  end
  let zero_lsb = zero_sum / 2 / lsb
  echo "dac_zero_offset_vc{$tag}_lsb = $&zero_lsb"
  if abs(zero_lsb) > abs($zero_worst)
    set zero_worst = "$&zero_lsb"
  end

  let sum_pos = 0
  let sum_neg = 0
  let sum_small = 0
  let sum_large = 0
  let n_pos = 0
  let n_neg = 0
  let n_small = 0
  let n_large = 0
  let err_level = 0
  let n = 2
  while n < count - 1
    let code = codes[n]
    if code <> 0
      * charge in LSB, sink counted positive
      let local = (charge[n - 1] + charge[n + 1]) / 2
      let value = (local - charge[n]) / lsb
      let gain = value / code
      let err = abs(gain * (112 + trim_default) / 128 - 1) * 100
      if err > err_level
        let err_level = err
      end
      if value * code <= 0
        let wrong_now = $wrong + 1
        set wrong = "$&wrong_now"
        echo "charge_pump bench: code $&code has the wrong sign at vctrl $&level V"
      end
      if gain < $gain_min
        set gain_min = "$&gain"
      end
      if gain > $gain_max
        set gain_max = "$&gain"
      end
      if code > 0
        let sum_pos = sum_pos + gain
        let n_pos = n_pos + 1
      else
        let sum_neg = sum_neg + gain
        let n_neg = n_neg + 1
      end
      if abs(code) <= 4
        let sum_small = sum_small + gain
        let n_small = n_small + 1
      end
      if abs(code) >= 16
        let sum_large = sum_large + gain
        let n_large = n_large + 1
      end
      if code < 0
        let name = -code
        echo "dac_code_m{$&name}_vc{$tag}_lsb = $&value"
      else
        echo "dac_code_p{$&code}_vc{$tag}_lsb = $&value"
      end
    end
    let n = n + 1
  end
  echo "dac_gain_error_vc{$tag}_pct = $&err_level"
  if $tag = 040
    if err_level > $gain_err_ends
      set gain_err_ends = "$&err_level"
    end
  end
  if $tag = 210
    if err_level > $gain_err_ends
      set gain_err_ends = "$&err_level"
    end
  end
  if $tag = 080
    if err_level > $gain_err_window
      set gain_err_window = "$&err_level"
    end
  end
  if $tag = 125
    if err_level > $gain_err_window
      set gain_err_window = "$&err_level"
    end
  end
  if $tag = 170
    if err_level > $gain_err_window
      set gain_err_window = "$&err_level"
    end
  end
  let gain_pos = sum_pos / n_pos
  let gain_neg = sum_neg / n_neg
  let gain_small = sum_small / n_small
  let gain_large = sum_large / n_large
  let split_sign = 200 * (gain_pos - gain_neg) / (gain_pos + gain_neg)
  let split_size = 200 * (gain_small - gain_large) / (gain_small + gain_large)
  echo "dac_gain_pos_vc{$tag} = $&gain_pos"
  echo "dac_gain_neg_vc{$tag} = $&gain_neg"
  echo "dac_gain_small_vc{$tag} = $&gain_small"
  echo "dac_gain_large_vc{$tag} = $&gain_large"
  echo "dac_split_sign_vc{$tag}_pct = $&split_sign"
  echo "dac_split_size_vc{$tag}_pct = $&split_size"
  if abs(split_sign) > abs($split_sign_worst)
    set split_sign_worst = "$&split_sign"
  end
  if abs(split_size) > abs($split_size_worst)
    set split_size_worst = "$&split_size"
  end

  if $tag = 125
    * Icp again after 16 strobes of code 17, from the held pulses after edges 51 and 52
    let a = edges[50] + 2.2e-9
    let b = edges[50] + 3.6e-9
    meas tran idle_late avg i(vforce) from=$&a to=$&b
    let a = edges[51] + 2.8e-9
    let b = edges[51] + 3.7e-9
    meas tran iup_late avg i(vforce) from=$&a to=$&b
    let a = edges[52] + 2.8e-9
    let b = edges[52] + 3.7e-9
    meas tran idn_late avg i(vforce) from=$&a to=$&b
    let icp_late = ((iup_late - idle_late) + (idle_late - idn_late)) / 2
    let icp_ua = icp * 1e6
    let icp_late_ua = icp_late * 1e6
    let icp_shift = 100 * (icp_late - icp) / icp
    echo "icp_vc125_ua = $&icp_ua"
    echo "icp_after_run_ua = $&icp_late_ua"
    echo "icp_run_shift_pct = $&icp_shift"

    * strobe width at the pump pin and at the 32-unit bit's on gate, and the latch's opening after the strobe
    let a = edges[dac_first + 6] - 1.5e-9
    meas tran strobe_rise when v(strobe)=$&th rise=1 from=$&a
    meas tran strobe_fall when v(strobe)=$&th fall=1 from=strobe_rise
    meas tran sink_rise when v(xdut.sink_on5)=$&th rise=1 from=$&a
    meas tran sink_fall when v(xdut.sink_on5)=$&th fall=1 from=sink_rise
    meas tran latch_open when v(xdut.open)=$&th rise=1 from=strobe_fall
    let interval_ps = (strobe_fall - strobe_rise) * 1e12
    let sink_interval_ps = (sink_fall - sink_rise) * 1e12
    let fdiv_lead_ps = (strobe_fall - edges[dac_first + 6]) * 1e12
    let latch_ps = (latch_open - strobe_fall) * 1e12
    echo "dac_interval_ps = $&interval_ps"
    echo "dac_sink_interval_ps = $&sink_interval_ps"
    echo "strobe_fall_after_fdiv_ps = $&fdiv_lead_ps"
    echo "latch_open_after_strobe_ps = $&latch_ps"
    let a = edges[2]
    let b = edges[dac_first + count]
    meas tran ia_run avg i(vavdd) from=$&a to=$&b
    meas tran id_run avg i(vdvdd) from=$&a to=$&b
    let avdd_mw = -ia_run * v(avdd)[0] * 1e3
    let dvdd_mw = -id_run * v(dvdd)[0] * 1e3
    echo "avdd_power_mw = $&avdd_mw"
    echo "dvdd_power_mw = $&dvdd_mw"
  end
  rusage time
  destroy all
end

* figures over the levels
let gain_min = $gain_min
let gain_max = $gain_max
let gain_mid = (gain_min + gain_max) / 2
let trim = floor(128 / gain_mid - 112 + 0.5)
if trim < 0
  let trim = 0
end
if trim > 31
  let trim = 31
end
let mismatch_max = abs($mismatch_worst)
let reset_max = abs($reset_worst)
let zero_max = abs($zero_worst)
let leak_max = abs($leak_worst)
let headroom_min = $headroom_least
let split_sign_max = abs($split_sign_worst)
let split_size_max = abs($split_size_worst)
let err_window = $gain_err_window
let err_ends = $gain_err_ends
let wrong = $wrong
echo "mismatch_max_pct = $&mismatch_max"
echo "pgate_headroom_min_v = $&headroom_min"
echo "leak_max_na = $&leak_max"
echo "reset_charge_max_fc = $&reset_max"
echo "dac_zero_offset_max_lsb = $&zero_max"
echo "dac_gain_min = $&gain_min"
echo "dac_gain_max = $&gain_max"
echo "dac_gain_error_window_pct = $&err_window"
echo "dac_gain_error_ends_pct = $&err_ends"
echo "dac_split_sign_pct = $&split_sign_max"
echo "dac_split_size_pct = $&split_size_max"
echo "dac_wrong_sign = $&wrong"
echo "dac_trim_best = $&trim"
let failed = $failed_levels
echo "failed_levels = $&failed"

* calibration preset from 0.4 V, with the pump and DAC held off by cal
echo "charge_pump bench: calibration preset"
alter vforce dc = 0.4
alter @ecal[gain] = 1
alter @erelease[gain] = -1
tran 2n 3u 0 2n
meas tran cal_end avg v(vctrl) from=2.9u to=3u
meas tran cal_vmid avg v(vmid) from=2.9u to=3u
let cal_error_mv = (cal_end - cal_vmid) * 1e3
echo "cal_vctrl_v = $&cal_end"
echo "cal_error_mv = $&cal_error_mv"
rusage time
.endc

.end
