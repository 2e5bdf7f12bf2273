* First divider sensitivity at the top of the band

.include circuits/bias.spice
.include circuits/div2_cml.spice
.include circuits/cml2cmos.spice

.param fin_mhz=4100 peak_mv=330
.csparam vdd_level={vdd}
.csparam fin_level={fin_mhz}

* supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}

* bias block, enabled, with the pump and VCO input mirrors on its other outputs
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias enable pump_bias vco_bias ibias avdd_mid avdd 0 bias
xpump_input pump_bias pump_bias 0 0 sg13_hv_nmos w=16u l=1u ng=16
xvco_input vco_bias vco_bias vco_emitter 0 npn13G2 Nx=1 selft=0 dtemp=1
xvco_emitter vco_emitter 0 0 rppd w=0.5u l=7.5u
cmid avdd_mid 0 0.2p

* tank-like source around avdd, antiphase sines
* 110 ohm a side is the tank's parallel loss, 1 nH across with Q = 10 at 3.5 GHz.
vsrcp src_p avdd dc 0 sin(0 {peak_mv * 1e-3} {fin_mhz * 1e6} 0 0 0)
vsrcn src_n avdd dc 0 sin(0 {peak_mv * 1e-3} {fin_mhz * 1e6} 0 0 180)
rsrcp src_p in_p 110
rsrcn src_n in_n 110

* device under test and its converter
xdiv in_p in_n div_p div_n ibias avdd 0 div2_cml
xconv div_p div_n out dvdd 0 cml2cmos

* mmd clock and out_buffer inputs, estimated
cout out 0 25f

.options method=trap

.control
* swing a side, from the VCO's greatest down to 20 mV, then two halvings
* The figure is the swing a side measured at in_p, as the VCO bench reads it at the tank,
* in the lowest run that still divides. Each run counts input rising crossings between
* the first 24 output rising edges after 2 ns, and every count must be 2. Lower swings
* are tried only while the higher ones pass; after the first failure, two runs at the
* geometric mean of the last pass and the nearest failure narrow the step. A divider that
* still divides at 20 mV reads 20 mV, a fifth of the VCO's least swing.
let peaks = vector(8)
let peaks[0] = 330
let peaks[1] = 110
let peaks[2] = 80
let peaks[3] = 60
let peaks[4] = 45
let peaks[5] = 35
let peaks[6] = 27
let peaks[7] = 20
let least = 1000
let passed = 0
let failed = 0
let halvings = 0
let trial = 0
while trial < 12
  let peak = 0
  if failed = 0
    if trial < 8
      let peak = peaks[trial]
    end
  else
    if passed > 0
      if halvings < 2
        let peak = sqrt(passed * failed)
        let const.halvings = halvings + 1
      end
    end
  end
  if peak > 0
    alterparam peak_mv = $&peak
    reset
    echo "div2: input 4100 MHz, $&peak mV a side"
    tran 4.88p 14.2n 0 4.88p

    let settle = 2e-9
    let half = vdd_level / 2
    let period = 1e-6 / fin_level

    * rising output edges after the settling time
    let last = length(time) - 1
    let before = last - 1
    let above = v(out) gt half
    let late = time gt settle
    let starts = above[1,$&last] * (1 - above[0,$&before]) * late[1,$&last]
    let edges_out = floor(mean(starts) * last + 0.5)

    * input rising crossings between output edges, from the source's own zero crossings
    * The sources cross zero rising at whole input periods, so the count between two output
    * edges is the difference of their whole periods.
    let errors = 0
    if edges_out ge 24
      meas tran edge_at when v(out)=$&half rise=1 td=2n > /dev/null
      let previous = floor(edge_at / period)
      foreach edge 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
        meas tran edge_at when v(out)=$&half rise=$edge td=2n > /dev/null
        let whole = floor(edge_at / period)
        let errors = errors + abs(whole - previous - 2)
        let previous = whole
      end
    else
      let errors = 100
    end
    echo "div2: $&peak mV a side, $&edges_out output edges, $&errors count errors"
    meas tran in_top max v(in_p) from=2n to=14.2n > /dev/null
    meas tran in_bottom min v(in_p) from=2n to=14.2n > /dev/null
    if errors = 0
      let const.passed = peak
      let const.least = 500 * (in_top - in_bottom)
    else
      let const.failed = peak
    end
    rusage time
    destroy $curplot
  end
  let const.trial = trial + 1
end
echo "min_swing_mv = $&least"
.endc

.end
