Bias currents, start-up and temperature
.options method=trap

.include circuits/bias.spice

* apply supplies
vavdd avdd 0 {avdd}
vss vss 0 0

* drive enable through 1 kohm, 50 ps edges
venable enable_source 0 dc {vdd} pulse(0 {vdd} 200n 50p 50p 3u 10u)
renable enable_source enable 1k

xbias enable ibias_cp ibias_vco ibias_div vmid avdd vss bias

* load with the pump input, estimated hv nmos diode
vsense_cp ibias_cp cp_load 0
xcp_load cp_load cp_load vss vss sg13_hv_nmos w=10u l=1u ng=1

* load with VCO and divider inputs, estimated npn diodes
vsense_vco ibias_vco vco_load 0
xvco_load vco_load vco_load vss vss npn13G2 Nx=1
vsense_div ibias_div div_load 0
xdiv_load div_load div_load vss vss npn13G2 Nx=1

* load vmid, estimated 0.2 pF of pump gates
cvmid_load vmid vss 0.2p

* read a 7 kohm rppd like the filter's R1
vr1 r1_top 0 1
xr1 r1_top 0 0 rppd w=1u l=26.98u

.control
* measure the enabled operating point
op
let icp = i(vsense_cp)
let r1 = 1/(-i(vr1))
let ibias_cp_ua = icp*1e6
let ibias_vco_ua = i(vsense_vco)*1e6
let ibias_div_ua = i(vsense_div)*1e6
let vmid_v = v(vmid)
let power_mw = -i(vavdd)*v(avdd)*1e3
let icp_r1_mv = icp*r1*1e3
echo ibias_cp_ua = $&ibias_cp_ua
echo ibias_vco_ua = $&ibias_vco_ua
echo ibias_div_ua = $&ibias_div_ua
echo vmid_v = $&vmid_v
echo power_mw = $&power_mw
echo icp_r1_mv = $&icp_r1_mv
let vce_q2 = v(xbias.ptat_gate) - v(xbias.ptat_emitter)
let vce_q3 = v(xbias.ctat_collector)
let hbt_vce_max_v = vecmax(vce_q2) > vecmax(vce_q3) ? vce_q2 : vce_q3
echo hbt_vce_max_v = $&hbt_vce_max_v

* find each output's compliance
* Each sense source lifts its output above the load diode; the top is where the current has fallen 2%.
set cp_limit = $&icp
set vco_limit = $&i(vsense_vco)
set div_limit = $&i(vsense_div)
dc vsense_cp 0 2 0.01
meas dc cp_compliance_v find v(ibias_cp) when i(vsense_cp)=$cp_limit*0.98
dc vsense_vco 0 2 0.01
meas dc vco_compliance_v find v(ibias_vco) when i(vsense_vco)=$vco_limit*0.98
dc vsense_div 0 2 0.01
meas dc div_compliance_v find v(ibias_div) when i(vsense_div)=$div_limit*0.98

* time start-up and turn-off
* The transient starts disabled from a dc of 0, with enable rising at 200 ns and falling at 3.2 us.
* Keep the 0.5 ns step limit, because at the slow corner a 2 ns limit aborts the start-up with a time step too small.
set enable_high = $&v(enable_source)
let half = v(enable_source)/2
set enable_half = $&half
alter venable dc = 0
tran 0.5n 6u 0 0.5n
meas tran startup_s trig v(enable) val=$enable_half rise=1 targ i(vsense_cp) val=$cp_limit*0.9 rise=1
meas tran vco_startup_s trig v(enable) val=$enable_half rise=1 targ i(vsense_vco) val=$vco_limit*0.9 rise=1
meas tran turnoff_s trig v(enable) val=$enable_half fall=1 targ i(vsense_cp) val=$cp_limit*0.1 fall=1
meas tran peak_cp_a max i(vsense_cp) from=200n to=3u
let points = length(time)
let value = i(vsense_cp)[points-1]*1e9
echo off_cp_na = $&value
let value = i(vsense_vco)[points-1]*1e9
echo off_vco_na = $&value
let value = -i(vavdd)[points-1]*v(avdd)[points-1]*1e6
echo off_power_uw = $&value

* sweep temperature at this corner's models
alter venable dc = $enable_high
foreach celsius -40 27 125
  option temp=$celsius
  set label = $celsius
  if $celsius < 0
    set label = m40
  end
  op
  let product = i(vsense_cp)/(-i(vr1))*1e3
  let current = i(vsense_cp)*1e6
  let power = -i(vavdd)*v(avdd)*1e3
  echo icp_r1_{$label}c_mv = $&product
  echo ibias_cp_{$label}c_ua = $&current
  echo power_{$label}c_mw = $&power
  set product_{$label} = $&product
end
compose products values $product_m40 $product_27 $product_125
let spread = 100*(vecmax(products) - vecmin(products))/mean(products)
echo icp_r1_spread_pct = $&spread
.endc

.end
