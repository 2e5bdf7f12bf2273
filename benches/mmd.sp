* Multi-modulus divider testbench
.include circuits/mmd.spice
.include circuits/wires.spice
* A 1e10 ohm shunt on every node, as in the loop decks, gives the dynamic nodes an operating point at
* every corner with the route loads on; 1e12 ohm lost it at slow. It leaks 12 pA at 1.2 V.
.options method=trap rshunt=1e10

.param period=571.43p edge=40p

* divider under test on its own supply
vdut dvdd_mmd 0 {vdd}
xdut clk m0 m1 m2 m3 m4 fdiv strobe dvdd_mmd 0 mmd

* 1.75 GHz clock, 50 ohm source
vclk clk_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50

* estimated inputs of the detector and logic on fdiv, of the pump on strobe
cfdiv fdiv 0 15f
cstrobe strobe 0 15f

* routes between the blocks
cw_clk clk 0 {wire_clock}
cw_fdiv fdiv 0 {wire_fdiv}
cw_strobe strobe 0 {wire_strobe}
cw_m0 m0 0 {wire_modulus}
cw_m1 m1 0 {wire_modulus}
cw_m2 m2 0 {wire_modulus}
cw_m3 m3 0 {wire_modulus}
cw_m4 m4 0 {wire_modulus}

* modulus sequencer, advanced by each fdiv rising edge
* The ring visits every ordered pair of 12 to 16, then 31 and 8. Its flops switch
* 0.55 ns after fdiv and the OR gates add 0.1 ns, so m moves about 0.7 ns after fdiv.
afdiv [fdiv] [fdiv_d] fdiv_sense
.model fdiv_sense adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model ring_start d_dff(clk_delay=0.55n set_delay=0.1n reset_delay=0.1n ic=1 rise_delay=1p fall_delay=1p)
.model ring d_dff(clk_delay=0.55n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=1p fall_delay=1p)
.model bit d_or(rise_delay=0.1n fall_delay=0.1n input_load=1p)
astep0 step27 fdiv_d null null step0 null ring_start
astep1 step0 fdiv_d null null step1 null ring
astep2 step1 fdiv_d null null step2 null ring
astep3 step2 fdiv_d null null step3 null ring
astep4 step3 fdiv_d null null step4 null ring
astep5 step4 fdiv_d null null step5 null ring
astep6 step5 fdiv_d null null step6 null ring
astep7 step6 fdiv_d null null step7 null ring
astep8 step7 fdiv_d null null step8 null ring
astep9 step8 fdiv_d null null step9 null ring
astep10 step9 fdiv_d null null step10 null ring
astep11 step10 fdiv_d null null step11 null ring
astep12 step11 fdiv_d null null step12 null ring
astep13 step12 fdiv_d null null step13 null ring
astep14 step13 fdiv_d null null step14 null ring
astep15 step14 fdiv_d null null step15 null ring
astep16 step15 fdiv_d null null step16 null ring
astep17 step16 fdiv_d null null step17 null ring
astep18 step17 fdiv_d null null step18 null ring
astep19 step18 fdiv_d null null step19 null ring
astep20 step19 fdiv_d null null step20 null ring
astep21 step20 fdiv_d null null step21 null ring
astep22 step21 fdiv_d null null step22 null ring
astep23 step22 fdiv_d null null step23 null ring
astep24 step23 fdiv_d null null step24 null ring
astep25 step24 fdiv_d null null step25 null ring
astep26 step25 fdiv_d null null step26 null ring
astep27 step26 fdiv_d null null step27 null ring

abit0 [step2 step6 step9 step10 step12 step13 step14 step18 step21 step22 step26] m0_d bit
abit1 [step4 step6 step11 step13 step16 step17 step18 step19 step21 step22 step26] m1_d bit
abit2 [step0 step1 step2 step3 step4 step5 step6 step7 step9 step10 step11 step12 step13 step14 step16 step17 step18 step19 step21 step22 step25 step26] m2_d bit
abit3 [step0 step1 step2 step3 step4 step5 step6 step7 step9 step10 step11 step12 step13 step14 step16 step17 step18 step19 step21 step22 step25 step26 step27] m3_d bit
abit4 [step8 step15 step20 step23 step24 step26] m4_d bit

* modulus bits, 50 ps edges through 100 ohm
abridge [m0_d m1_d m2_d m3_d m4_d] [m0_drive m1_drive m2_drive m3_drive m4_drive] bits_out
.model bits_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=50p t_fall=50p)
rm0 m0_drive m0 100
rm1 m1_drive m1 100
rm2 m2_drive m2 100
rm3 m3_drive m3 100
rm4 m4_drive m4 100

.tran 1p 276n 0 5.7p

.control
run
let vdd_level = v(dvdd_mmd)[0]
let threshold = vdd_level / 2

* input period from the clock itself
meas tran clock_a when v(clk)=$&threshold rise=10
meas tran clock_b when v(clk)=$&threshold rise=20
let period = (clock_b - clock_a) / 10
let input_period_ps = period * 1e12
echo "input_period_ps = $&input_period_ps"

* find the fdiv rising edges, up to the last one
meas tran final_edge when v(fdiv)=$&threshold rise=last
let edges = vector(600)
let crossing = 0
let count = 0
let k = 1
while k < 600
  meas tran crossing when v(fdiv)=$&threshold rise=$&k
  let edges[count] = crossing
  let count = count + 1
  let k = k + 1
  if crossing >= final_edge
    break
  end
end
echo "mmd: $&count fdiv edges"

* compare each interval with the modulus held when it began
* The modulus written after edge k sets the interval from edge k+1 to edge k+2,
* so the value sampled at edge k+1 is the command for that interval.
* The first three intervals are start-up and are skipped.
let errors = 0
let checked = 0
let i = 3
while i < count - 1
  let start = edges[i]
  meas tran b0 find v(m0) at=$&start
  meas tran b1 find v(m1) at=$&start
  meas tran b2 find v(m2) at=$&start
  meas tran b3 find v(m3) at=$&start
  meas tran b4 find v(m4) at=$&start
  let command = (b0 gt threshold) + 2*(b1 gt threshold) + 4*(b2 gt threshold) + 8*(b3 gt threshold) + 16*(b4 gt threshold)
  let periods = floor((edges[i+1] - start) / period + 0.5)
  if periods ne command
    let errors = errors + 1
    echo "mmd: interval $&i counted $&periods, command $&command"
  end
  let checked = checked + 1
  let i = i + 1
end
echo "mmd: $&checked intervals checked"

* a run too short for the whole ring counts its missing intervals as errors
if checked < 30
  let errors = errors + 30 - checked
end
echo "count_errors = $&errors"

* fdiv high time and strobe width, one interval
let edge_a = edges[10]
meas tran fdiv_fall when v(fdiv)=$&threshold fall=1 from=$&edge_a
meas tran strobe_rise when v(strobe)=$&threshold rise=1 from=$&edge_a
meas tran strobe_fall when v(strobe)=$&threshold fall=1 from=strobe_rise
let fdiv_high_ps = (fdiv_fall - edge_a) * 1e12
let strobe_width_ps = (strobe_fall - strobe_rise) * 1e12
let strobe_lead_ps = (edges[11] - strobe_fall) * 1e12
echo "fdiv_high_ps = $&fdiv_high_ps"
echo "strobe_width_ps = $&strobe_width_ps"
echo "strobe_to_fdiv_ps = $&strobe_lead_ps"

* fdiv delay from the clock edge
let look_from = edge_a - 400p
meas tran clk_edge when v(clk)=$&threshold rise=1 from=$&look_from
let fdiv_delay_ps = (edge_a - clk_edge) * 1e12
echo "fdiv_delay_ps = $&fdiv_delay_ps"

* edge times at the pins, 10 to 90%, for the loop's divider stand-in
let low = vdd_level * 0.1
let high = vdd_level * 0.9
meas tran fdiv_low when v(fdiv)=$&low rise=1 from=$&look_from
meas tran fdiv_high when v(fdiv)=$&high rise=1 from=$&look_from
meas tran fdiv_fall_high when v(fdiv)=$&high fall=1 from=$&edge_a
meas tran fdiv_fall_low when v(fdiv)=$&low fall=1 from=$&edge_a
meas tran strobe_low when v(strobe)=$&low rise=1 from=$&edge_a
meas tran strobe_high when v(strobe)=$&high rise=1 from=$&edge_a
meas tran strobe_fall_high when v(strobe)=$&high fall=1 from=strobe_rise
meas tran strobe_fall_low when v(strobe)=$&low fall=1 from=strobe_rise
let fdiv_rise_ps = (fdiv_high - fdiv_low) * 1e12
let fdiv_fall_ps = (fdiv_fall_low - fdiv_fall_high) * 1e12
let strobe_rise_ps = (strobe_high - strobe_low) * 1e12
let strobe_fall_ps = (strobe_fall_low - strobe_fall_high) * 1e12
echo "fdiv_rise_ps = $&fdiv_rise_ps"
echo "fdiv_fall_ps = $&fdiv_fall_ps"
echo "strobe_rise_ps = $&strobe_rise_ps"
echo "strobe_fall_ps = $&strobe_fall_ps"

* power of the divider alone
let first = edges[3]
let final = edges[count - 1]
meas tran supply avg i(vdut) from=$&first to=$&final
let power_mw = -supply * vdd_level * 1000
echo "power_mw = $&power_mw"

* clock input capacitance from the charge of one rising edge
let rise_from = 1n + 90*period - 10p
let rise_to = rise_from + period/2
meas tran charge integ i(vclk) from=$&rise_from to=$&rise_to
let clk_input_ff = -charge / vdd_level * 1e15
echo "clk_input_ff = $&clk_input_ff"
.endc
.end
