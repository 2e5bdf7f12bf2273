* Gated output buffer testbench
.include circuits/out_buffer.spice
.include circuits/wires.spice
.options method=trap

.param period=571.43p edge=40p

* buffer under test on its own supply
vdut dvdd_buffer 0 {vdd}
xdut in clk_en out dvdd_buffer 0 out_buffer

* 1.75 GHz clock as the CML converter gives it, 50 ohm source
vclk clk_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclk clk_source in 50

* clk_out load
cload out 0 200f

* routes between the blocks
cw_clk_div in 0 {wire_clock}
cw_clk_out out 0 {wire_output}
cw_clk_en clk_en 0 {wire_clock_enable}

* enable toggles at awkward phases, 50 ps edges through 100 ohm
* The second rise lands on a falling edge of in, the sampling instant.
ven en_source 0 pwl(0 0 6.30n 0 6.35n {vdd} 14.77n {vdd} 14.82n 0
+ {1n+30.5*period-25p} 0 {1n+30.5*period+25p} {vdd}
+ {1n+50.5*period-20p} {vdd} {1n+50.5*period+30p} 0
+ {1n+60.2*period} 0 {1n+60.2*period+50p} {vdd})
ren en_source clk_en 100

.tran 1p 45n 0 5.7p

.control
run
let vdd_level = v(dvdd_buffer)[0]
let threshold = vdd_level / 2

* input period from the clock itself
meas tran clock_a when v(in)=$&threshold rise=10
meas tran clock_b when v(in)=$&threshold rise=20
let period = (clock_b - clock_a) / 10

* pair every rising edge of out with the next falling edge
let pulses = 0
let runts = 0
let k = 1
let last = 0
let shortest = 1
while k < 200
  meas tran up when v(out)=$&threshold rise=$&k
  if up <= last
    break
  end
  meas tran down when v(out)=$&threshold fall=1 from=$&up
  if down <= up
    break
  end
  let width = down - up
  if width < 0.4 * period
    let runts = runts + 1
    let width_ps = width * 1e12
    echo "out_buffer: runt of $&width_ps ps at $&up"
  end
  if width < shortest
    let shortest = width
  end
  let last = up
  let pulses = pulses + 1
  let k = k + 1
end
let shortest_ps = shortest * 1e12
echo "out_buffer: $&pulses pulses, shortest $&shortest_ps ps"
echo "runt_pulses = $&runts"

* first pulse after each enable
meas tran first_on when v(out)=$&threshold rise=1
meas tran en_on when v(clk_en)=$&threshold rise=1
let start_delay_ns = (first_on - en_on) * 1e9
echo "start_delay_ns = $&start_delay_ns"

* edges at 200 fF, steady state
meas tran rise_time trig v(out) val=0.24 rise=5 targ v(out) val=0.96 rise=5
meas tran fall_time trig v(out) val=0.96 fall=5 targ v(out) val=0.24 fall=5
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
echo "rise_2080_ps = $&rise_ps"
echo "fall_2080_ps = $&fall_ps"

* power while running and while held
meas tran running avg i(vdut) from=8n to=14n
meas tran held avg i(vdut) from=31n to=35n
let power_mw = -running * vdd_level * 1000
let held_mw = -held * vdd_level * 1000
echo "power_mw = $&power_mw"
echo "held_power_mw = $&held_mw"

* clock input capacitance from the charge of one rising edge
let rise_from = 1n + 10*period - 10p
let rise_to = rise_from + period/2
meas tran charge integ i(vclk) from=$&rise_from to=$&rise_to
let in_input_ff = -charge / vdd_level * 1e15
echo "in_input_ff = $&in_input_ff"
.endc
.end
