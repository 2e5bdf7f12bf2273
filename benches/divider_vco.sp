* First divider driven by the transistor VCO

.include circuits/bias.spice
.include circuits/coil_pi.spice
.include circuits/vco.spice
.include circuits/div2_cml.spice
.include circuits/cml2cmos.spice
.include circuits/wires.spice

.param control_mv=400 band=0
.csparam vdd_level={vdd}
.csparam avdd_level={avdd}

* supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}

* bias block, enabled, with the pump input mirror on its third output
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias enable pump_bias vco_bias div_bias vmid avdd 0 bias
xpump_input pump_bias pump_bias 0 0 sg13_hv_nmos w=16u l=1u ng=16
cvmid vmid 0 0.2p

* control voltage through the filter's R3 and C3, band code
vctrl control_source 0 {control_mv * 1e-3}
xr3 control_source vctrl 0 rppd w=1u l=7.73u
xc3 vctrl 0 cap_cmim w=29.5u l=29.5u
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2 0 {vdd * floor(band / 4)}

* tank and oscillator
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 vco_bias avdd dvdd 0 vco

* start-up kick, the operating point solved with the tank held 40 mV apart
.ic v(tank_p)={avdd+0.02} v(tank_n)={avdd-0.02}

* devices under test
xdiv tank_p tank_n div_p div_n div_bias avdd 0 div2_cml
xconv div_p div_n out dvdd 0 cml2cmos

* mmd clock and out_buffer inputs, estimated 25 fF
cload out 0 25f

* routes between the blocks
cw_tank_p tank_p 0 {wire_tank}
cw_tank_n tank_n 0 {wire_tank}
cw_div_p div_p 0 {wire_divider}
cw_div_n div_n 0 {wire_divider}
cw_clk_div out 0 {wire_clock}
cw_vctrl vctrl 0 {wire_control}
cw_enable enable 0 {wire_enable}
cw_ib_cp pump_bias 0 {wire_bias_pump}
cw_ib_vco vco_bias 0 {wire_bias_vco}
cw_ib_div div_bias 0 {wire_bias_divider}
cw_vmid vmid 0 {wire_vmid}

.options method=trap

.control
let vco_errors = 0
foreach band 0 7
  foreach control 400 2100
    alterparam band = $band
    alterparam control_mv = $control
    reset
    echo "divider_vco: band $band, vctrl $control mV"
    tran 5.74p 85n 0 5.74p
    let settle = 15e-9

    * count tank edges between output edges, and the tank swing
    let vin = v(tank_p) - v(tank_n)
    let vo = v(out)
    let half = vdd_level / 2
    let npts = length(time)
    let k = 1
    let count = -1
    let errors = 0
    let edges_in = 0
    let edges_out = 0
    let first_rise = 0
    let last_rise = 0
    let first_in = 0
    let last_in = 0
    while k < npts
      if time[k] ge settle
        if vin[k-1] lt 0
          if vin[k] ge 0
            if count ge 0
              let count = count + 1
              let edges_in = edges_in + 1
              let last_in = time[k]
              if edges_in eq 1
                let first_in = time[k]
              end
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
            let count = 0
            let edges_out = edges_out + 1
            let last_rise = rise
          end
        end
      end
      let k = k + 1
    end
    if edges_out lt 100
      let errors = errors + 1000
    end
    let const.vco_errors = const.vco_errors + errors
    let fvco_ghz = 1e-9 * (edges_in - 1) / (last_in - first_in)
    let fout_ghz = 1e-9 * (edges_out - 1) / (last_rise - first_rise)
    meas tran tank_high max v(tank_p) from=$&settle to=85n
    meas tran tank_low min v(tank_p) from=$&settle to=85n
    let tank_peak_mv = 500 * (tank_high - tank_low)
    echo "band{$band}_vctrl{$control}mv_edge_errors = $&errors"
    echo "band{$band}_vctrl{$control}mv_output_edges = $&edges_out"
    echo "band{$band}_vctrl{$control}mv_fvco_ghz = $&fvco_ghz"
    echo "band{$band}_vctrl{$control}mv_fout_ghz = $&fout_ghz"
    echo "band{$band}_vctrl{$control}mv_tank_peak_mv = $&tank_peak_mv"
    rusage time
    destroy $curplot
  end
end
echo "edge_errors = $&const.vco_errors"
.endc

.end
