* Phase-frequency detector transfer bench
.include circuits/pfd.spice
.include circuits/wires.spice
.options method=trap
.param offset=0

* supplies
vdd dvdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* reference pin, 50 ohm source with 100 ps edges
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p 3.9n 8n)
rref refsrc ref 50
* estimated pad, ESD and route
cpad ref 0 300f

* divider output, both sources cross half supply together at zero offset
vfd fdivsrc 0 pulse(0 {vdd} {3.03n+offset} 40p 40p 1n 8n)
rfd fdivsrc fdiv 100

xpfd ref fdiv up upb dn dnb outside dvdd vss pfd logic_route={wire_reference}
* Start with both flip-flops reset, so the first edge to arrive sets its own output.
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}

* estimated level shifter inputs of the charge pump
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
* estimated logic input
cout outside 0 5f

* routes between the blocks
cw_ref ref 0 {wire_reference_in}
cw_fdiv fdiv 0 {wire_fdiv}
cw_up up 0 {wire_detector}
cw_upb upb 0 {wire_detector}
cw_dn dn 0 {wire_detector}
cw_dnb dnb 0 {wire_detector}
cw_outside outside 0 {wire_outside}

.control
compose offsets values (-2) (-1.3) (-1.0) (-0.6) (-0.3) (-0.1) (-0.03) 0 0.03 0.1 0.3 0.6 1.0 1.3 2
let k = 0
foreach tag m2000 m1300 m1000 m0600 m0300 m0100 m0030 0000 p0030 p0100 p0300 p0600 p1000 p1300 p2000
  let offset_s = offsets[k]*1e-9
  set offset_value = "$&offset_s"
  alterparam offset = $offset_value
  reset
  tran 1p 40n 0 5p

  * measure the last cycle
  * Clear the previous results first, because a failed meas keeps its old value.
  unlet up_rise_s up_fall_s dn_rise_s dn_fall_s outside_level_v
  meas tran up_rise_s when v(up)=v(half) rise=1 td=32n
  meas tran up_fall_s when v(up)=v(half) fall=1 td=32n
  meas tran dn_rise_s when v(dn)=v(half) rise=1 td=32n
  meas tran dn_fall_s when v(dn)=v(half) fall=1 td=32n
  meas tran outside_level_v find v(outside) at=39.9n
  let up_width = (up_fall_s - up_rise_s)*1e12
  let dn_width = (dn_fall_s - dn_rise_s)*1e12
  let net_width = up_width - dn_width
  let flag = outside_level_v gt v(half)[0]
  echo "net_width_{$tag}_ps = $&net_width"
  echo "outside_{$tag} = $&flag"

  * reset pulse, skew, power and input charge at zero offset
  if offsets[k] eq 0
    echo "up_min_width_ps = $&up_width"
    echo "dn_min_width_ps = $&dn_width"
    meas tran upb_fall_s when v(upb)=v(half) fall=1 td=32n
    meas tran upb_rise_s when v(upb)=v(half) rise=1 td=32n
    meas tran dnb_fall_s when v(dnb)=v(half) fall=1 td=32n
    meas tran dnb_rise_s when v(dnb)=v(half) rise=1 td=32n
    let skew_up_rise = (upb_fall_s - up_rise_s)*1e12
    let skew_up_fall = (upb_rise_s - up_fall_s)*1e12
    let skew_dn_rise = (dnb_fall_s - dn_rise_s)*1e12
    let skew_dn_fall = (dnb_rise_s - dn_fall_s)*1e12
    echo "skew_up_rise_ps = $&skew_up_rise"
    echo "skew_up_fall_ps = $&skew_up_fall"
    echo "skew_dn_rise_ps = $&skew_dn_rise"
    echo "skew_dn_fall_ps = $&skew_dn_fall"
    meas tran supply_current_a avg i(vdd) from=32n to=40n
    meas tran supply_voltage_v avg v(dvdd) from=32n to=40n
    let power = -supply_current_a*supply_voltage_v*1e3
    echo "power_mw = $&power"
    meas tran fdiv_charge_c integ i(vfd) from=34.9n to=35.9n
    let fdiv_capacitance = -fdiv_charge_c/supply_voltage_v*1e15
    echo "fdiv_input_cap_ff = $&fdiv_capacitance"
  end
  let k = k + 1
end
rusage time
.endc
.end
