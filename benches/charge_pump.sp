* Charge pump bench
.include circuits/bias.spice
.include circuits/pfd.spice
.include circuits/charge_pump.spice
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

* strobe from the divider's flop, one 571.43 ps input period before each fdiv edge, 40 ps edges
* It passes through a copy of the divider's two-inverter strobe buffer, so the pump sees the divider's real
* output stage; the divider itself is left out to keep the bench short, and its bench checks the flop timing.
vstrobe strobe_source 0 pwl(0.0000n 0 10.3150n 0 10.3550n {vdd} 10.8864n {vdd} 10.9264n 0 14.8864n 0 14.9264n
+ {vdd} 15.4578n {vdd} 15.4978n 0 19.4579n 0 19.4979n {vdd} 20.0293n {vdd} 20.0693n 0 24.0293n 0 24.0693n {vdd}
+ 24.6007n {vdd} 24.6407n 0 28.6007n 0 28.6407n {vdd} 29.1721n {vdd} 29.2121n 0 33.1721n 0 33.2121n {vdd}
+ 33.7435n {vdd} 33.7835n 0 37.7436n 0 37.7836n {vdd} 38.3150n {vdd} 38.3550n 0 42.3150n 0 42.3550n {vdd}
+ 42.8864n {vdd} 42.9264n 0 46.8864n 0 46.9264n {vdd} 47.4578n {vdd} 47.4978n 0 51.4579n 0 51.4979n {vdd}
+ 52.0293n {vdd} 52.0693n 0 56.0293n 0 56.0693n {vdd} 56.6007n {vdd} 56.6407n 0 60.6007n 0 60.6407n {vdd}
+ 61.1721n {vdd} 61.2121n 0 65.1721n 0 65.2121n {vdd} 65.7435n {vdd} 65.7835n 0 69.7436n 0 69.7836n {vdd}
+ 70.3150n {vdd} 70.3550n 0 74.3150n 0 74.3550n {vdd} 74.8864n {vdd} 74.9264n 0 78.8864n 0 78.9264n {vdd}
+ 79.4578n {vdd} 79.4978n 0 83.4579n 0 83.4979n {vdd} 84.0293n {vdd} 84.0693n 0 88.0293n 0 88.0693n {vdd}
+ 88.6007n {vdd} 88.6407n 0 92.6007n 0 92.6407n {vdd} 93.1721n {vdd} 93.2121n 0 97.1721n 0 97.2121n {vdd}
+ 97.7435n {vdd} 97.7835n 0 101.7436n 0 101.7836n {vdd} 102.3150n {vdd} 102.3550n 0 106.3150n 0 106.3550n {vdd}
+ 106.8864n {vdd} 106.9264n 0 110.8864n 0 110.9264n {vdd} 111.4578n {vdd} 111.4978n 0 115.4579n 0 115.4979n
+ {vdd} 116.0293n {vdd} 116.0693n 0 120.0293n 0 120.0693n {vdd} 120.6007n {vdd} 120.6407n 0 124.6007n 0
+ 124.6407n {vdd} 125.1721n {vdd} 125.2121n 0 129.1721n 0 129.2121n {vdd} 129.7435n {vdd} 129.7835n 0 133.7436n
+ 0 133.7836n {vdd} 134.3150n {vdd} 134.3550n 0)
xsb1p strobe_qb strobe_source dig dig sg13_lv_pmos w=2u l=0.13u ng=1
xsb1n strobe_qb strobe_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsb2p strobe strobe_qb dig dig sg13_lv_pmos w=8u l=0.13u ng=4
xsb2n strobe strobe_qb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* estimated route to the pump
cstrobe strobe 0 10f
cstrobe_qb strobe_qb 0 1f

* divider edge times for the measurement windows, at M = 8
vfdiv fdiv 0 pwl(0.0000n 0 6.3250n 0 6.3450n {vdd} 7.4650n {vdd} 7.4850n 0 10.8964n 0 10.9164n {vdd} 12.0364n
+ {vdd} 12.0564n 0 15.4679n 0 15.4879n {vdd} 16.6079n {vdd} 16.6279n 0 20.0393n 0 20.0593n {vdd} 21.1793n {vdd}
+ 21.1993n 0 24.6107n 0 24.6307n {vdd} 25.7507n {vdd} 25.7707n 0 29.1821n 0 29.2021n {vdd} 30.3221n {vdd}
+ 30.3421n 0 33.7536n 0 33.7736n {vdd} 34.8936n {vdd} 34.9136n 0 38.3250n 0 38.3450n {vdd} 39.4650n {vdd}
+ 39.4850n 0 42.8964n 0 42.9164n {vdd} 44.0364n {vdd} 44.0564n 0 47.4679n 0 47.4879n {vdd} 48.6079n {vdd}
+ 48.6279n 0 52.0393n 0 52.0593n {vdd} 53.1793n {vdd} 53.1993n 0 56.6107n 0 56.6307n {vdd} 57.7507n {vdd}
+ 57.7707n 0 61.1821n 0 61.2021n {vdd} 62.3221n {vdd} 62.3421n 0 65.7536n 0 65.7736n {vdd} 66.8936n {vdd}
+ 66.9136n 0 70.3250n 0 70.3450n {vdd} 71.4650n {vdd} 71.4850n 0 74.8964n 0 74.9164n {vdd} 76.0364n {vdd}
+ 76.0564n 0 79.4679n 0 79.4879n {vdd} 80.6079n {vdd} 80.6279n 0 84.0393n 0 84.0593n {vdd} 85.1793n {vdd}
+ 85.1993n 0 88.6107n 0 88.6307n {vdd} 89.7507n {vdd} 89.7707n 0 93.1821n 0 93.2021n {vdd} 94.3221n {vdd}
+ 94.3421n 0 97.7536n 0 97.7736n {vdd} 98.8936n {vdd} 98.9136n 0 102.3250n 0 102.3450n {vdd} 103.4650n {vdd}
+ 103.4850n 0 106.8964n 0 106.9164n {vdd} 108.0364n {vdd} 108.0564n 0 111.4679n 0 111.4879n {vdd} 112.6079n
+ {vdd} 112.6279n 0 116.0393n 0 116.0593n {vdd} 117.1793n {vdd} 117.1993n 0 120.6107n 0 120.6307n {vdd}
+ 121.7507n {vdd} 121.7707n 0 125.1821n 0 125.2021n {vdd} 126.3221n {vdd} 126.3421n 0 129.7536n 0 129.7736n
+ {vdd} 130.8936n {vdd} 130.9136n 0 134.3250n 0 134.3450n {vdd} 135.4650n {vdd} 135.4850n 0 138.8964n 0
+ 138.9164n {vdd} 140.0364n {vdd} 140.0564n 0)

* detector, reference pin behind 50 ohm and its pad, divider edge behind 100 ohm
* Cycle 2 clears the detector, cycle 4 gives a 3 ns up pulse, cycle 5 a 3 ns down pulse and cycle 6 the reset pulse alone.
vref ref_source 0 pwl( 0.000n 0 11.906n 0 12.006n {vdd} 12.906n {vdd} 13.006n 0 20.849n 0 20.949n {vdd} 21.849n
+ {vdd} 21.949n 0 28.421n 0 28.521n {vdd} 29.421n {vdd} 29.521n 0 30.192n 0 30.292n {vdd} 31.192n {vdd} 31.292n
+ 0)
rref ref_source ref 50
cpad ref 0 300f
vfd fdiv_source 0 pwl( 0.000n 0 11.906n 0 12.006n {vdd} 12.906n {vdd} 13.006n 0 23.849n 0 23.949n {vdd} 24.849n
+ {vdd} 24.949n 0 25.421n 0 25.521n {vdd} 26.421n {vdd} 26.521n 0 30.192n 0 30.292n {vdd} 31.192n {vdd} 31.292n
+ 0)
rfd fdiv_source fdiv_pfd 100
xpfd ref fdiv_pfd up upb dn dnb outside dig 0 pfd
cout outside 0 5f

* DAC code from the logic, 40 ps edges through 500 ohm, 1.5 ns after each fdiv edge
* Codes 0, 0, then 1, -1, 2, -2, 4, -4, 16, -16, 31 and -31 with a code 0 after each, in two's
* complement: the sign pin is the code's sixth bit, so a negative code -c carries 32 - c on dac4 to dac0.
vdac0 dac0_source 0 pwl(0.000n 0 44.406n 0 44.446n {vdd} 48.978n {vdd} 49.018n 0 53.549n 0 53.589n {vdd}
+ 58.121n {vdd} 58.161n 0 117.549n 0 117.589n {vdd} 122.121n {vdd} 122.161n 0 126.692n 0 126.732n {vdd}
+ 131.264n {vdd} 131.304n 0)
vdac1 dac1_source 0 pwl(0.000n 0 53.549n 0 53.589n {vdd} 58.121n {vdd} 58.161n 0 62.692n 0 62.732n {vdd}
+ 67.264n {vdd} 67.304n 0 71.835n 0 71.875n {vdd} 76.407n {vdd} 76.447n 0 117.549n 0 117.589n {vdd} 122.121n
+ {vdd} 122.161n 0)
vdac2 dac2_source 0 pwl(0.000n 0 53.549n 0 53.589n {vdd} 58.121n {vdd} 58.161n 0 71.835n 0 71.875n {vdd}
+ 76.407n {vdd} 76.447n 0 80.978n 0 81.018n {vdd} 85.549n {vdd} 85.589n 0 90.121n 0 90.161n {vdd} 94.692n {vdd}
+ 94.732n 0 117.549n 0 117.589n {vdd} 122.121n {vdd} 122.161n 0)
vdac3 dac3_source 0 pwl(0.000n 0 53.549n 0 53.589n {vdd} 58.121n {vdd} 58.161n 0 71.835n 0 71.875n {vdd}
+ 76.407n {vdd} 76.447n 0 90.121n 0 90.161n {vdd} 94.692n {vdd} 94.732n 0 117.549n 0 117.589n {vdd} 122.121n
+ {vdd} 122.161n 0)
vdac4 dac4_source 0 pwl(0.000n 0 53.549n 0 53.589n {vdd} 58.121n {vdd} 58.161n 0 71.835n 0 71.875n {vdd}
+ 76.407n {vdd} 76.447n 0 90.121n 0 90.161n {vdd} 94.692n {vdd} 94.732n 0 99.264n 0 99.304n {vdd} 103.835n
+ {vdd} 103.875n 0 108.407n 0 108.447n {vdd} 112.978n {vdd} 113.018n 0 117.549n 0 117.589n {vdd} 122.121n {vdd}
+ 122.161n 0)
vsign sign_source 0 pwl(0.000n 0 53.549n 0 53.589n {vdd} 58.121n {vdd} 58.161n 0 71.835n 0 71.875n {vdd}
+ 76.407n {vdd} 76.447n 0 90.121n 0 90.161n {vdd} 94.692n {vdd} 94.732n 0 108.407n 0 108.447n {vdd} 112.978n
+ {vdd} 113.018n 0 126.692n 0 126.732n {vdd} 131.264n {vdd} 131.304n 0)
rdac0 dac0_source dac0 500
rdac1 dac1_source dac1 500
rdac2 dac2_source dac2 500
rdac3 dac3_source dac3 500
rdac4 dac4_source dac4 500
rsign sign_source dac_sign 500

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

* start-up guess for the balanced gate near its tt level, detector reset
.nodeset v(xdut.pgate)=1.72
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}

* device under test
xdut up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac_sign strobe cal vctrl ibias vmid avdd dvdd 0 charge_pump

.control
set noaskquit
* Figures over the window are kept in variables, because each run's vectors go with its plot.
set gain_min = 1e9
set gain_max = -1e9
set wrong = 0
set mismatch_worst = 0
set reset_worst = 0
set split_sign_worst = 0
set split_size_worst = 0
set failed_levels = 0

foreach tag 125 040 210
  let period = 571.43e-12
  let cycle = 8 * period
  let first_edge = 6.335e-9
  let dac_first = 8
  * The first two codes are 0, and every other code has a code 0 on each side, whose mean is its baseline,
  * so the balance loop's slow drift after the held pulses, which moves the fixed source, cancels.
  let codes = vector(22)
  let n = 0
  foreach code 0 0 1 0 -1 0 2 0 -2 0 4 0 -4 0 16 0 -16 0 31 0 -31 0
    let codes[n] = $code
    let n = n + 1
  end
  let count = n
  let level = $tag / 100
  alter vforce dc = $&level
  if count > 0
    let stop = first_edge + (dac_first + count - 2) * cycle + 2.5e-9
  else
    let stop = first_edge + 6 * cycle
  end
  echo "charge_pump bench: vctrl $&level V, $&count DAC codes"
  tran 1p $&stop 0 10p

  * plan again in the new plot
  let period = 571.43e-12
  let cycle = 8 * period
  let first_edge = 6.335e-9
  let dac_first = 8
  let codes = vector(22)
  let n = 0
  foreach code 0 0 1 0 -1 0 2 0 -2 0 4 0 -4 0 16 0 -16 0 31 0 -31 0
    let codes[n] = $code
    let n = n + 1
  end
  let count = n
  let th = v(dig)[0] / 2

  * fdiv edges of the cycles used
  let edges = vector(100)
  let j = 1
  let last_cycle = 7
  if count > 0
    let last_cycle = dac_first + count - 1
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
  * The windows after an edge open 0.6 ns late, because the DAC's code-0 strobe ends 0.4 ns after it.
  let a = edges[3] + 0.6e-9
  let b = edges[3] + 3.5e-9
  meas tran idle avg i(vforce) from=$&a to=$&b
  let a = edges[4] + 2.8e-9
  let b = edges[4] + 3.7e-9
  meas tran iup avg i(vforce) from=$&a to=$&b
  let a = edges[5] + 2.8e-9
  let b = edges[5] + 3.7e-9
  meas tran idn avg i(vforce) from=$&a to=$&b
  let a = edges[6] + 0.6e-9
  let b = edges[6] + 3.8e-9
  meas tran qboth integ i(vforce) from=$&a to=$&b
  let up_ua = (iup - idle) * 1e6
  let down_ua = (idle - idn) * 1e6
  let icp = (up_ua + down_ua) / 2 * 1e-6
  let mismatch = 100 * (up_ua - down_ua) / ((up_ua + down_ua) / 2)
  let reset_fc = (qboth - idle * 3.2e-9) * 1e15
  echo "up_vc{$tag}_ua = $&up_ua"
  echo "down_vc{$tag}_ua = $&down_ua"
  echo "mismatch_vc{$tag}_pct = $&mismatch"
  echo "reset_charge_vc{$tag}_fc = $&reset_fc"
  if abs(mismatch) > abs($mismatch_worst)
    set mismatch_worst = "$&mismatch"
  end
  if abs(reset_fc) > abs($reset_worst)
    set reset_worst = "$&reset_fc"
  end

  * DAC charge of each code, against the code 0 cycles beside it
  * Each window closes 1.4 ns after its edge, after the DAC's last charge at 0.45 ns and before the logic
  * changes the code at 1.5 ns, so that it holds one code's strobe and no code change.
  if count > 0
    let lsb = icp * period / 16
    let charge = vector(count)
    let n = 0
    while n < count
      let j = dac_first + n
      let a = edges[j] - 1.5e-9
      let b = edges[j] + 1.4e-9
      meas tran q_code integ i(vforce) from=$&a to=$&b
      let charge[n] = q_code
      let n = n + 1
    end
    let baseline = (charge[0] + charge[1]) / 2
    let offset_lsb = (charge[1] - charge[0]) / lsb
    echo "dac_zero_sign_vc{$tag}_lsb = $&offset_lsb"
    * Code 0 against the idle current alone is the fixed source's constant charge against the 32 units,
    * a static phase offset that the gains and splits below leave out.
    let zero_lsb = (idle * 2.9e-9 - baseline) / lsb
    echo "dac_zero_offset_vc{$tag}_lsb = $&zero_lsb"
    let sum_pos = 0
    let sum_neg = 0
    let sum_small = 0
    let sum_large = 0
    let n_pos = 0
    let n_neg = 0
    let n_small = 0
    let n_large = 0
    let n = 2
    while n < count
      let code = codes[n]
      if code <> 0
        * charge in LSB, sink counted positive
        let local = (charge[n - 1] + charge[n + 1]) / 2
        let value = (local - charge[n]) / lsb
        let gain = value / code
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
        if $tag = 125
          if code < 0
            let name = -code
            echo "dac_code_m{$&name}_lsb = $&value"
          else
            echo "dac_code_p{$&code}_lsb = $&value"
          end
        end
      end
      let n = n + 1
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
  end

  * strobe width at the pump pin, and at the 32-unit bit's on gate in a positive code cycle
  if $tag = 125
    let a = edges[dac_first + 14] - 1.5e-9
    meas tran strobe_rise when v(strobe)=$&th rise=1 from=$&a
    meas tran strobe_fall when v(strobe)=$&th fall=1 from=strobe_rise
    meas tran sink_rise when v(xdut.sink_on5)=$&th rise=1 from=$&a
    meas tran sink_fall when v(xdut.sink_on5)=$&th fall=1 from=sink_rise
    let interval_ps = (strobe_fall - strobe_rise) * 1e12
    let sink_interval_ps = (sink_fall - sink_rise) * 1e12
    let fdiv_lead_ps = (strobe_fall - edges[dac_first + 14]) * 1e12
    echo "dac_interval_ps = $&interval_ps"
    echo "dac_sink_interval_ps = $&sink_interval_ps"
    echo "strobe_fall_after_fdiv_ps = $&fdiv_lead_ps"
    meas tran ia_run avg i(vavdd) from=0 to=$&stop
    meas tran id_run avg i(vdvdd) from=0 to=$&stop
    let avdd_mw = -ia_run * v(avdd)[0] * 1e3
    let dvdd_mw = -id_run * v(dvdd)[0] * 1e3
    echo "avdd_power_mw = $&avdd_mw"
    echo "dvdd_power_mw = $&dvdd_mw"
  end
  rusage time
  destroy all
end

* figures over the window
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
let split_sign_max = abs($split_sign_worst)
let split_size_max = abs($split_size_worst)
let wrong = $wrong
echo "mismatch_max_pct = $&mismatch_max"
echo "reset_charge_max_fc = $&reset_max"
echo "dac_gain_min = $&gain_min"
echo "dac_gain_max = $&gain_max"
echo "dac_split_sign_pct = $&split_sign_max"
echo "dac_split_size_pct = $&split_size_max"
echo "dac_wrong_sign = $&wrong"
echo "dac_trim_default = $&trim"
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
