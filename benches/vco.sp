* VCO tuning over every band
.param vc=1.25 b0=0 b1=0 b2=0

.include circuits/coil_pi.spice
.include circuits/vco.spice
.include circuits/div2_cml.spice

* supplies, the divider on its own source
vavdd avdd 0 {avdd}
vdivdd div_avdd 0 {avdd}
vdvdd dvdd 0 {vdd}

* bias currents in place of the bias block
ibvco avdd ibias dc 100u
ibdiv div_avdd div_ibias dc 100u

* control voltage through the loop filter's output resistance
vvctrl vctrl_source 0 dc {vc} ac 1
rvctrl vctrl_source vctrl 10k

* band code, dvdd levels
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}

* tank, oscillator and first divider
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ibias avdd dvdd 0 vco
xdiv tank_p tank_n div_p div_n div_ibias div_avdd 0 div2_cml

* estimated cml2cmos input
cdp div_p 0 20f
cdn div_n 0 20f

* start-up kick
* The operating point is solved with the tank held 40 mV apart, so the coil carries about
* 18 mA at t = 0 and the oscillation starts close to its final amplitude.
.ic v(tank_p)={avdd+0.02} v(tank_n)={avdd-0.02}

.options method=trap

.control
echo "vco: 8 bands at vctrl 0.4, 1.25 and 2.1 V"
let flow = vector(8)
let fmid = vector(8)
let fhigh = vector(8)
let stress = vector(3)*0
let operating = vector(2)

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  foreach level 0.4 1.25 2.1
    alterparam vc = $level
    reset
    tran 5.74p 11n 0 5.74p
    meas tran start when v(tank_p)=v(tank_n) rise=1 td=4n
    meas tran stop when v(tank_p)=v(tank_n) rise=21 td=4n
    let freq = 20/(stop-start)/1e9
    if $level = 0.4
      let flow[$code] = freq
    end
    if $level = 1.25
      let fmid[$code] = freq
    end
    if $level = 2.1
      let fhigh[$code] = freq
    end

    * stress on the pair and on every gate oxide after start-up
    let vce_p = v(tank_p)-v(xvco.emitter)
    let vce_n = v(tank_n)-v(xvco.emitter)
    meas tran vce_run max vce_p from=4n to=11n
    meas tran vce_run_n max vce_n from=4n to=11n
    if vce_run_n > vce_run
      let vce_run = vce_run_n
    end
    if vce_run > stress[1]
      let stress[1] = vce_run
    end
    foreach side p n
      let stress0 = abs(v(band0)-v(xvco.bank0_{$side}))
      let stress1 = abs(v(band1)-v(xvco.bank1_{$side}))
      let stress2 = abs(v(band2)-v(xvco.bank2_{$side}))
      meas tran bank_run0 max stress0 from=4n to=11n
      meas tran bank_run1 max stress1 from=4n to=11n
      meas tran bank_run2 max stress2 from=4n to=11n
      if bank_run0 > stress[0]
        let stress[0] = bank_run0
      end
      if bank_run1 > stress[0]
        let stress[0] = bank_run1
      end
      if bank_run2 > stress[0]
        let stress[0] = bank_run2
      end
    end
    let varactor_stress = abs(v(xvco.gate3_n)-v(vctrl))
    let varactor_stress_low = abs(v(xvco.gate1_p)-v(vctrl))
    let varactor_stress_top = abs(v(xvco.plate4_p)-v(vctrl))
    meas tran varactor_run max varactor_stress from=4n to=11n
    meas tran varactor_run_low max varactor_stress_low from=4n to=11n
    meas tran varactor_run_top max varactor_stress_top from=4n to=11n
    if varactor_run_low > varactor_run
      let varactor_run = varactor_run_low
    end
    if varactor_run_top > varactor_run
      let varactor_run = varactor_run_top
    end
    if varactor_run > stress[2]
      let stress[2] = varactor_run
    end
    echo "vco: band $code at vctrl $level V runs at $&freq GHz"
    destroy tran1
  end
end

* print the band table
foreach code 0 1 2 3 4 5 6 7
  let f_low = flow[$code]
  let f_mid = fmid[$code]
  let f_high = fhigh[$code]
  echo "band{$code}_0v40_ghz = $&f_low"
  echo "band{$code}_1v25_ghz = $&f_mid"
  echo "band{$code}_2v10_ghz = $&f_high"
end

* grow the coverage from 3.5 GHz through overlapping bands
let cover_low = 3.5
let cover_high = 3.5
foreach pass 1 2 3 4 5 6 7 8
  foreach code 0 1 2 3 4 5 6 7
    let f_low = flow[$code]
    let f_high = fhigh[$code]
    if f_low <= cover_high
      if f_high >= cover_low
        if f_low < cover_low
          let cover_low = f_low
        end
        if f_high > cover_high
          let cover_high = f_high
        end
      end
    end
  end
end
echo "cover_low_ghz = $&cover_low"
echo "cover_high_ghz = $&cover_high"

* overlap of each band with the next lower one
let overlap_min = 100
foreach code 0 1 2 3 4 5 6
  let upper = $code
  let lower = $code + 1
  let width = fhigh[upper] - flow[upper]
  let width_lower = fhigh[lower] - flow[lower]
  if width_lower < width
    let width = width_lower
  end
  let overlap = 100*(fhigh[lower] - flow[upper])/width
  if overlap < overlap_min
    let overlap_min = overlap
  end
end
echo "overlap_min_pct = $&overlap_min"

* band nearest 3.4825 GHz at mid range
let target = 3.4825
let lock_band = 0
let distance = 1
foreach code 0 1 2 3 4 5 6 7
  let gap = abs(fmid[$code] - target)
  if gap < distance
    let distance = gap
    let lock_band = $code
  end
end
echo "lock_band = $&lock_band"

* fine sweep of that band for Kvco
let bit0 = lock_band % 2
let bit1 = floor(lock_band/2) % 2
let bit2 = floor(lock_band/4)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
let sweep_v = vector(15)*0.1 + 0.7
let sweep_f = vector(15)
let point = 0
foreach level 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1
  alterparam vc = $level
  reset
  tran 5.74p 11n 0 5.74p
  meas tran start when v(tank_p)=v(tank_n) rise=1 td=4n
  meas tran stop when v(tank_p)=v(tank_n) rise=21 td=4n
  let sweep_f[point] = 20/(stop-start)/1e9
  if $level = 1.2
    meas tran tank_max max v(tank_p) from=6n to=11n
    meas tran tank_min min v(tank_p) from=6n to=11n
    meas tran supply_current avg i(vavdd) from=6n to=11n
    let operating[0] = (tank_max - tank_min)/2
    let operating[1] = -supply_current*v(avdd)[0]*1e3
  end
  let f_point = sweep_f[point]
  echo "vco: band $&lock_band at vctrl $level V runs at $&f_point GHz"
  let point = point + 1
  destroy tran1
end

* Kvco per 100 mV step, lock point by interpolation
let kvco_min = 1e6
let kvco_max = 0
let lock_vctrl = 0
let kvco_lock = 0
let point = 0
while point < 14
  let next = point + 1
  let kvco = (sweep_f[next] - sweep_f[point])/0.1*1e3
  if sweep_v[point] > 0.75
    if sweep_v[next] < 2.05
      if kvco < kvco_min
        let kvco_min = kvco
      end
      if kvco > kvco_max
        let kvco_max = kvco
      end
    end
  end
  if sweep_f[point] <= target
    if sweep_f[next] > target
      let lock_vctrl = sweep_v[point] + (target - sweep_f[point])/(sweep_f[next] - sweep_f[point])*0.1
      let kvco_lock = kvco
    end
  end
  let point = point + 1
end
echo "lock_vctrl_v = $&lock_vctrl"
echo "kvco_lock_mhz_per_v = $&kvco_lock"
echo "kvco_min_0v8_2v0_mhz_per_v = $&kvco_min"
echo "kvco_max_0v8_2v0_mhz_per_v = $&kvco_max"
* control node load at the lock band, small signal at mid range
alterparam vc = 1.25
reset
ac lin 1 1meg 1meg
let load = 1/i(vvctrl) + 10k
let vctrl_load = -1/(2*pi*1e6*imag(load))*1e12
let vctrl_load_pf = abs(vctrl_load)
echo "vctrl_load_pf = $&vctrl_load_pf"

let amplitude = operating[0]
let power = operating[1]
let bank_peak = stress[0]
let vce_peak = stress[1]
let varactor_peak = stress[2]
echo "tank_amplitude_v = $&amplitude"
echo "avdd_power_mw = $&power"
echo "vce_peak_v = $&vce_peak"
echo "bank_oxide_peak_v = $&bank_peak"
echo "varactor_oxide_peak_v = $&varactor_peak"
.endc
.end
