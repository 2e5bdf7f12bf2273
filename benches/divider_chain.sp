* First divider and converter from a tank-like source

.include circuits/bias.spice
.include circuits/div2_cml.spice
.include circuits/cml2cmos.spice
.include circuits/mmd.spice
.include circuits/out_buffer.spice
.include circuits/wires.spice

.param fin_mhz=3500 drop_mv=0 peak_mv=210
.csparam vdd_level={vdd}
.csparam avdd_level={avdd}

* supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vconv conv_vdd 0 {vdd}

* bias block, enabled, with the VCO and pump input mirrors on its other outputs
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias enable pump_bias vco_bias ibias vmid avdd 0 bias
xpump_input pump_bias pump_bias 0 0 sg13_hv_nmos w=16u l=1u ng=16
xvco_input vco_bias vco_bias vco_emitter 0 npn13G2 Nx=1 selft=0 dtemp=1
xvco_emitter vco_emitter 0 0 rppd w=0.5u l=7.5u
cvmid vmid 0 0.2p

* tank common mode, falling by drop_mv from 20 to 30 ns
* The VCO holds its tank mean within 3 mV of avdd over the control range, so the 400 mV
* fall is a margin case for the AC coupling, not a level the tank reaches.
vcm tank_cm 0 pwl(0 {avdd} 20n {avdd} 30n {avdd - drop_mv * 1e-3})

* tank-like source, antiphase sines through 50 ohm each
* The peaks swept below (110, 220 and 330 mV a side) are the least, a middle and the greatest
* tank swing that the VCO bench gives over the corners and crossings.
vsrcp src_p tank_cm dc 0 ac 1 sin(0 {peak_mv * 1e-3} {fin_mhz * 1e6} 0 0 0)
vsrcn src_n tank_cm dc 0 ac 1 180 sin(0 {peak_mv * 1e-3} {fin_mhz * 1e6} 0 0 180)
rsrcp src_p in_p 50
rsrcn src_n in_n 50

* devices under test
xdiv in_p in_n div_p div_n ibias avdd 0 div2_cml
xconv div_p div_n out conv_vdd 0 cml2cmos

* loads on out, the feedback divider at M = 14 and the enabled output buffer
vm0 m0 0 0
vm1 m1 0 {vdd}
vm2 m2 0 {vdd}
vm3 m3 0 {vdd}
vm4 m4 0 0
xmmd out m0 m1 m2 m3 m4 fdiv strobe dvdd 0 mmd
xbuffer out dvdd clk_out dvdd 0 out_buffer
cclk_out clk_out 0 200f

* detector and pump inputs, estimated
cfdiv fdiv 0 8f
cstrobe strobe 0 8f

* routes between the blocks
* The source stands in for the tank, so the tank's own route is left to the benches that hold the VCO.
cw_div_p div_p 0 {wire_divider}
cw_div_n div_n 0 {wire_divider}
cw_clk_div out 0 {wire_clock}
cw_clk_out clk_out 0 {wire_output}
cw_fdiv fdiv 0 {wire_fdiv}
cw_strobe strobe 0 {wire_strobe}
cw_enable enable 0 {wire_enable}
cw_ib_cp pump_bias 0 {wire_bias_pump}
cw_ib_vco vco_bias 0 {wire_bias_vco}
cw_ib_div ibias 0 {wire_bias_divider}
cw_vmid vmid 0 {wire_vmid}

* The converter's output starts at its trip point, which leaves the mmd and
* out_buffer clocks at mid-rail with no operating point. Start it low.
.nodeset v(out)=0
.options method=trap rshunt=1e12

.control
* measure the input admittance per side at 3.5 GHz
op
ac lin 1 3.5e9 3.5e9
let yin = -i(vsrcp) / v(in_p)
let cin_ff = 1e15 * imag(yin) / (2 * pi * 3.5e9)
let rin_kohm = 1e-3 / real(yin)
echo "div_cin_side_ff = $&cin_ff"
echo "div_rin_side_kohm = $&rin_kohm"

* count over every case in the ac plot
let errors_total = 0
foreach fin 3000 3500 4000
  foreach drop 0 400
    foreach peak 110 220 330
      alterparam fin_mhz = $fin
      alterparam drop_mv = $drop
      alterparam peak_mv = $peak
      reset
      let tstop = 3e-9 + 204 / ($fin * 1e6)
      echo "divider_chain: input $fin MHz, $peak mV peak, common mode falling by $drop mV"
      tran 5.74p $&tstop 0 5.74p

      * set the window again, because vectors stay in the plot that made them
      let settle = 3e-9
      let tstop = settle + 204 / ($fin * 1e6)

      * count input edges between output edges, and the output duty cycle
      let vin = v(src_p) - v(src_n)
      let vo = v(out)
      let half = vdd_level / 2
      let npts = length(time)
      let k = 1
      let count = -1
      let errors = 0
      let edges_out = 0
      let first_rise = 0
      let last_rise = 0
      let high_sum = 0
      let high_pending = -1
      while k < npts
        if time[k] ge settle
          if vin[k-1] lt 0
            if vin[k] ge 0
              if count ge 0
                let count = count + 1
              end
            end
          end
          if vo[k-1] lt half
            if vo[k] ge half
              let rise = time[k-1] + (half - vo[k-1]) / (vo[k] - vo[k-1]) * (time[k] - time[k-1])
              if count ge 0
                let errors = errors + abs(count - 2)
              else
                let first_rise = rise
              end
              if high_pending ge 0
                let high_sum = high_sum + high_pending
              end
              let count = 0
              let edges_out = edges_out + 1
              let last_rise = rise
            end
          end
          if vo[k-1] ge half
            if vo[k] lt half
              if edges_out gt 0
                let fall = time[k-1] + (half - vo[k-1]) / (vo[k] - vo[k-1]) * (time[k] - time[k-1])
                let high_pending = fall - last_rise
              end
            end
          end
        end
        let k = k + 1
      end
      if edges_out lt 100
        let errors = errors + 1000
      end
      let ac1.errors_total = ac1.errors_total + errors
      let fout_ghz = 1e-9 * (edges_out - 1) / (last_rise - first_rise)
      let duty_pct = 100 * high_sum / (last_rise - first_rise)

      * power and swing over the counted window
      meas tran iavdd avg i(vavdd) from=$&settle to=$&tstop
      meas tran iconv avg i(vconv) from=$&settle to=$&tstop
      meas tran div_high max v(div_p) from=$&settle to=$&tstop
      meas tran div_low min v(div_p) from=$&settle to=$&tstop
      let low_level = 0.2 * vdd_level
      let high_level = 0.8 * vdd_level
      meas tran out_rise trig v(out) val=$&low_level td=30n rise=1 targ v(out) val=$&high_level td=30n rise=1
      meas tran clock_before avg v(xdiv.clock_p) from=10n to=20n
      meas tran clock_after avg v(xdiv.clock_p) from=40n to=50n
      let div_mw = -1e3 * avdd_level * iavdd
      let conv_mw = -1e3 * vdd_level * iconv
      let swing_mv = 1e3 * (div_high - div_low)
      let out_rise_ps = 1e12 * out_rise
      let clock_shift_mv = 1e3 * (clock_after - clock_before)
      let vce_data = vecmax(v(div_p) - v(xdiv.slave_track))
      let vce_clock = vecmax(v(xdiv.master_track) - v(xdiv.master_tail))
      let vce_tail_min = vecmin(v(xdiv.master_tail))
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_edge_errors = $&errors"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_output_edges = $&edges_out"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_fout_ghz = $&fout_ghz"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_duty_pct = $&duty_pct"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_div_swing_mv = $&swing_mv"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_div_power_mw = $&div_mw"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_conv_power_mw = $&conv_mw"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_out_rise_ps = $&out_rise_ps"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_clock_shift_mv = $&clock_shift_mv"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_vce_data_max_v = $&vce_data"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_vce_clock_max_v = $&vce_clock"
      echo "in{$fin}mhz_drop{$drop}mv_peak{$peak}mv_vce_tail_min_v = $&vce_tail_min"
      rusage time
      destroy $curplot
    end
  end
end
echo "edge_errors = $&ac1.errors_total"
.endc

.end
