* VCO tuning, swing and stress over every band
.param vc=1.25 b0=0 b1=0 b2=0
.csparam vdd_level={vdd}
.csparam avdd_level={avdd}

.include circuits/bias.spice
.include circuits/coil_pi.spice
.include circuits/vco.spice
.include circuits/div2_cml.spice
.include circuits/cml2cmos.spice
.include circuits/wires.spice

* supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}

* bias block, enabled, with the pump input mirror on its third output
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias enable ibias_cp ibias_vco ibias_div vmid avdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_hv_nmos w=16u l=1u ng=16
cvmid vmid 0 0.2p

* control voltage through the filter's R3, one fixed point a run
* A ramp is not used: the varactor gates (6 ns) and the follower lag a ramp that fits the
* run budget by 0.1 to 0.2 V, unequally when falling and rising.
vcontrol control_source 0 dc {vc} ac 1
xr3 control_source vctrl 0 rppd w=1u l=7.73u

* band code from logic levels through 1 kohm
vb0 band0_source 0 {b0*vdd}
vb1 band1_source 0 {b1*vdd}
vb2 band2_source 0 {b2*vdd}
rb0 band0_source band0 1k
rb1 band1_source band1 1k
rb2 band2_source band2 1k

* tank, oscillator, first divider and converter
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ibias_vco avdd dvdd 0 vco
xdiv tank_p tank_n div_p div_n ibias_div avdd 0 div2_cml
xconv div_p div_n clk_div dvdd 0 cml2cmos

* mmd clock and out_buffer inputs, estimated
cclk clk_div 0 25f

* routes between the blocks
cw_tank_p tank_p 0 {wire_tank}
cw_tank_n tank_n 0 {wire_tank}
cw_div_p div_p 0 {wire_divider}
cw_div_n div_n 0 {wire_divider}
cw_clk_div clk_div 0 {wire_clock}
cw_vctrl vctrl 0 {wire_control}
cw_band0 band0 0 {wire_band}
cw_band1 band1 0 {wire_band}
cw_band2 band2 0 {wire_band}
cw_enable enable 0 {wire_enable}
cw_ib_cp ibias_cp 0 {wire_bias_pump}
cw_ib_vco ibias_vco 0 {wire_bias_vco}
cw_ib_div ibias_div 0 {wire_bias_divider}
cw_vmid vmid 0 {wire_vmid}

* start-up kick
* The operating point is solved with the tank held 40 mV apart, so the oscillation starts
* within a few nanoseconds.
.ic v(tank_p)={avdd+0.02} v(tank_n)={avdd-0.02}

.options method=trap

.control
* vmid from the bias block's operating point
let vmid_level = 0
op
let const.vmid_level = v(vmid)
destroy all

let levels = vector(3)
let levels[0] = 0.4
let levels[1] = vmid_level
let levels[2] = 2.1
let band_ghz = vector(24)
let stress = vector(3)*0
let swing_low = 10
let swing_high = 0
let cm_offset = 0
let probe_ghz = 0
let probe_v = 0

* one fixed control point a run, 3.5 ns to start and then eight tank cycles
* The tank frequency, swing a side, tank common mode and stresses are read in each run.

* band ends and vmid in every band
foreach code 0 1 2 3 4 5 6 7
  echo "vco: band $code of 8"
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  foreach point 0 1 2
    let probe_v = levels[$point]
    alterparam vc = $&probe_v
    reset
    tran 5.74p 6.8n 0 5.74p
    meas tran start when v(tank_p)=v(tank_n) rise=1 td=3.5n > /dev/null
    meas tran stop when v(tank_p)=v(tank_n) rise=9 td=3.5n > /dev/null
    let band_ghz[3*$code + $point] = 1e-9*8/(stop - start)
    * swing a side, tank common mode against avdd, stresses
    meas tran tank_top max v(tank_p) from=3.5n to=6.8n > /dev/null
    meas tran tank_bottom min v(tank_p) from=3.5n to=6.8n > /dev/null
    meas tran tank_mean avg v(tank_p) from=start to=stop > /dev/null
    let swing = (tank_top - tank_bottom)/2
    if swing lt swing_low
      let const.swing_low = swing
    end
    if swing gt swing_high
      let const.swing_high = swing
    end
    if abs(tank_mean - avdd_level) gt cm_offset
      let const.cm_offset = abs(tank_mean - avdd_level)
    end
    foreach side p n
      let peak = vecmax(v(tank_{$side}) - v(xvco.emitter))
      if peak gt stress[0]
        let stress[0] = peak
      end
      foreach bit 0 1 2
        let peak = vecmax(abs(v(band{$bit}) - v(xvco.bank{$bit}_{$side})))
        if peak gt stress[1]
          let stress[1] = peak
        end
      end
      foreach slice 1 2 3
        let peak = vecmax(abs(v(xvco.gate{$slice}_{$side}) - v(vctrl)))
        if peak gt stress[2]
          let stress[2] = peak
        end
      end
      foreach slice 4 5 6 7 8
        let peak = vecmax(abs(v(xvco.gate{$slice}_{$side}) - v(xvco.shifted)))
        if peak gt stress[2]
          let stress[2] = peak
        end
      end
    end
    destroy all
  end
  let f_low = band_ghz[3*$code]
  let f_mid = band_ghz[3*$code + 1]
  let f_high = band_ghz[3*$code + 2]
  echo "vco: band $code runs $&f_low to $&f_high GHz, $&f_mid GHz at vmid"
end

* band table
foreach code 0 1 2 3 4 5 6 7
  let f_low = band_ghz[3*$code]
  let f_mid = band_ghz[3*$code + 1]
  let f_high = band_ghz[3*$code + 2]
  echo "band{$code}_0v40_ghz = $&f_low"
  echo "band{$code}_vmid_ghz = $&f_mid"
  echo "band{$code}_2v10_ghz = $&f_high"
  echo "curve $code 0.4 $&f_low"
  echo "curve $code $&vmid_level $&f_mid"
  echo "curve $code 2.1 $&f_high"
end
echo "vmid_v = $&vmid_level"

* grow the coverage from 3.5 GHz through overlapping bands
let cover_low = 3.5
let cover_high = 3.5
foreach pass 1 2 3 4 5 6 7 8
  foreach code 0 1 2 3 4 5 6 7
    let f_low = band_ghz[3*$code]
    let f_high = band_ghz[3*$code + 2]
    if f_low <= cover_high
      if f_high >= cover_low
        if f_low lt cover_low
          let cover_low = f_low
        end
        if f_high gt cover_high
          let cover_high = f_high
        end
      end
    end
  end
end
echo "cover_low_ghz = $&cover_low"
echo "cover_high_ghz = $&cover_high"

* overlap of each band with the next lower one, as a share of the narrower
let overlap_min = 100
foreach code 0 1 2 3 4 5 6
  let upper = $code
  let lower = $code + 1
  let width = band_ghz[3*upper + 2] - band_ghz[3*upper]
  if band_ghz[3*lower + 2] - band_ghz[3*lower] lt width
    let width = band_ghz[3*lower + 2] - band_ghz[3*lower]
  end
  let overlap = 100*(band_ghz[3*lower + 2] - band_ghz[3*upper])/width
  if overlap lt overlap_min
    let overlap_min = overlap
  end
end
echo "overlap_min_pct = $&overlap_min"

* bands the calibration can choose for the 3.49125 GHz mean target
* Every band whose vmid frequency lies within 1.9% of the target can be chosen, and the
* nearest band always can.
let target = 3.49125
let nearest = 0
let distance = 1
foreach code 0 1 2 3 4 5 6 7
  if abs(band_ghz[3*$code + 1] - target) < distance
    let distance = abs(band_ghz[3*$code + 1] - target)
    let nearest = $code
  end
end

* fine curve of each such band, vmid -0.5 to +0.5 V in 125 mV steps with both band ends
let curve_v = vector(11)
let curve_ghz = vector(11)
let lock_min = 1e6
let lock_max = 0
let drift_min = 1e6
let drift_max = 0
let drift_reached = 1
let lock_bands = 0
foreach code 0 1 2 3 4 5 6 7
  let f_mid = band_ghz[3*$code + 1]
  let chosen = 0
  if abs(f_mid - target) le 0.019*f_mid
    let chosen = 1
  end
  if $code = nearest
    let chosen = 1
  end
  if chosen = 1
    echo "vco: band $code can hold the lock point, fine curve"
    let lock_bands = lock_bands + 1
    let bit0 = $code % 2
    let bit1 = floor($code/2) % 2
    let bit2 = floor($code/4)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    let curve_v[0] = 0.4
    let curve_ghz[0] = band_ghz[3*$code]
    let curve_v[10] = 2.1
    let curve_ghz[10] = band_ghz[3*$code + 2]
    let curve_v[5] = vmid_level
    let curve_ghz[5] = f_mid
    foreach point 1 2 3 4 6 7 8 9
      let probe_v = vmid_level + 0.125*($point - 5)
      let curve_v[$point] = probe_v
      alterparam vc = $&probe_v
      reset
      tran 5.74p 6.8n 0 5.74p
      meas tran start when v(tank_p)=v(tank_n) rise=1 td=3.5n > /dev/null
      meas tran stop when v(tank_p)=v(tank_n) rise=9 td=3.5n > /dev/null
      let curve_ghz[$point] = 1e-9*8/(stop - start)
      * swing a side, tank common mode against avdd, stresses
    meas tran tank_top max v(tank_p) from=3.5n to=6.8n > /dev/null
    meas tran tank_bottom min v(tank_p) from=3.5n to=6.8n > /dev/null
    meas tran tank_mean avg v(tank_p) from=start to=stop > /dev/null
    let swing = (tank_top - tank_bottom)/2
    if swing lt swing_low
      let const.swing_low = swing
    end
    if swing gt swing_high
      let const.swing_high = swing
    end
    if abs(tank_mean - avdd_level) gt cm_offset
      let const.cm_offset = abs(tank_mean - avdd_level)
    end
    foreach side p n
      let peak = vecmax(v(tank_{$side}) - v(xvco.emitter))
      if peak gt stress[0]
        let stress[0] = peak
      end
      foreach bit 0 1 2
        let peak = vecmax(abs(v(band{$bit}) - v(xvco.bank{$bit}_{$side})))
        if peak gt stress[1]
          let stress[1] = peak
        end
      end
      foreach slice 1 2 3
        let peak = vecmax(abs(v(xvco.gate{$slice}_{$side}) - v(vctrl)))
        if peak gt stress[2]
          let stress[2] = peak
        end
      end
      foreach slice 4 5 6 7 8
        let peak = vecmax(abs(v(xvco.gate{$slice}_{$side}) - v(xvco.shifted)))
        if peak gt stress[2]
          let stress[2] = peak
        end
      end
    end
    destroy all
    end

    * print the fine curve for the plot
    let point = 0
    while point < 11
      let cv = curve_v[point]
      let cf = curve_ghz[point]
      echo "curve $code $&cv $&cf"
      let point = point + 1
    end

    * Kvco of each segment that overlaps the lock window (+-1.9%) or the drift window (+-3.4%)
    if curve_ghz[0] gt f_mid*(1 - 0.034)
      let drift_reached = 0
    end
    if curve_ghz[10] lt f_mid*(1 + 0.034)
      let drift_reached = 0
    end
    let point = 0
    while point < 10
      let f_a = curve_ghz[point]
      let f_b = curve_ghz[point + 1]
      let kvco = 1e3*(f_b - f_a)/(curve_v[point + 1] - curve_v[point])
      if f_b gt f_mid*(1 - 0.019)
        if f_a lt f_mid*(1 + 0.019)
          if kvco lt lock_min
            let lock_min = kvco
          end
          if kvco gt lock_max
            let lock_max = kvco
          end
        end
      end
      if f_b gt f_mid*(1 - 0.034)
        if f_a lt f_mid*(1 + 0.034)
          if kvco lt drift_min
            let drift_min = kvco
          end
          if kvco gt drift_max
            let drift_max = kvco
          end
        end
      end
      let point = point + 1
    end
  end
end
echo "lock_bands = $&lock_bands"
echo "kvco_lock_min_mhz_per_v = $&lock_min"
echo "kvco_lock_max_mhz_per_v = $&lock_max"
echo "kvco_drift_min_mhz_per_v = $&drift_min"
echo "kvco_drift_max_mhz_per_v = $&drift_max"
echo "drift_window_reached = $&drift_reached"

let cm_offset_mv = 1e3*cm_offset
let swing_min = swing_low
let swing_max = swing_high
let vce_peak = stress[0]
let bank_peak = stress[1]
let varactor_peak = stress[2]
echo "tank_cm_offset_mv = $&cm_offset_mv"
echo "swing_min_v = $&swing_min"
echo "swing_max_v = $&swing_max"
echo "vce_peak_v = $&vce_peak"
echo "bank_oxide_peak_v = $&bank_peak"
echo "varactor_oxide_peak_v = $&varactor_peak"

* control node load in the nearest band, small signal at vmid
let bit0 = nearest % 2
let bit1 = floor(nearest/2) % 2
let bit2 = floor(nearest/4)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam vc = $&vmid_level
reset
ac lin 1 1meg 1meg
let admittance = -i(vcontrol)/v(vctrl)
let vctrl_load_pf = 1e12*imag(admittance)/(2*pi*1e6)
echo "vctrl_load_pf = $&vctrl_load_pf"
.endc
.end
