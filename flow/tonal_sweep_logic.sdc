# Loop logic constraints

source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref -period 8.0 [get_ports ref_clk]
create_clock -name bus_clk -period 20.0 [get_ports bus_clk]

# The divider holds fdiv high for two of its input periods, 1.0 ns at the
# 6.0 ns period. The fdiv reset is released on the falling edge and has the
# 5.0 ns low phase to reach every register before the next rising edge.
create_clock -name fdiv -period 6.0 -waveform {0.0 1.0} [get_ports fdiv]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# sign-off derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups by launching or capturing domain
set bus_inputs   [get_ports {bus_write bus_address[*] bus_write_data[*]}]
set ref_inputs   [get_ports outside]
set bus_outputs  [get_ports {bus_read_data[*]}]
set ref_outputs  [get_ports {band[*] cal_done cal_fail}]
set fdiv_outputs [get_ports {m[*] ref_lost}]
set dac_outputs  [get_ports {dac[*]}]

# clk_en, cal and lock combine a reference-domain state with the fdiv watchdog
set mixed_outputs [get_ports {clk_en cal lock}]

# port budgets, a fifth of the period, from the mean clock arrival
set at_bus  [at_mean_arrival bus_clk]
set at_ref  [at_mean_arrival ref]
set at_fdiv [at_mean_arrival fdiv]

set_input_delay {*}$at_bus -max 4.0 $bus_inputs
set_input_delay {*}$at_bus -min 0.0 $bus_inputs
set_input_delay {*}$at_ref -max 1.6 $ref_inputs
set_input_delay {*}$at_ref -min 0.0 $ref_inputs

set_output_delay {*}$at_bus -max 4.0 $bus_outputs
set_output_delay {*}$at_bus -min 0.0 $bus_outputs
set_output_delay {*}$at_ref -max 1.6 [concat $ref_outputs $mixed_outputs]
set_output_delay {*}$at_ref -min 0.0 [concat $ref_outputs $mixed_outputs]
set_output_delay {*}$at_fdiv -max 1.2 $fdiv_outputs
set_output_delay {*}$at_fdiv -min 0.0 $fdiv_outputs

# The pump's DAC takes these pins until its strobe closes, about 0.3 ns
# after fdiv, so they are timed from the fdiv port rather than from the mean
# register clock. They must change between 0.4 and 2.0 ns after the port's
# rising edge; the clock uncertainty narrows the check to 0.45 and 1.8 ns.
set_output_delay -clock fdiv -max [expr {6.0 - 2.0}] $dac_outputs
set_output_delay -clock fdiv -min -0.4 $dac_outputs
set_output_delay {*}$at_fdiv -max 1.2 -add_delay $mixed_outputs
set_output_delay {*}$at_fdiv -min 0.0 -add_delay $mixed_outputs

# The reset is asynchronous and reaches only the three reset synchronisers.
# Its wire is bounded to a nanosecond, and it has no hold or removal check.
set_input_delay -clock ref 0.0 [get_ports reset]
set_max_delay -ignore_clock_latency -from [get_ports reset] 1.0
set_false_path -hold -from [get_ports reset]

# Every path between two domains ends in a two-flop synchroniser or in a
# handshake register whose word has been held for two destination cycles.
# Each is bounded to the shorter of the two periods, which also keeps the
# fdiv Gray count's bits within one count of each other, and has no hold check.
foreach {from to bound} {
  bus_clk ref     8.0
  ref     bus_clk 8.0
  bus_clk fdiv    6.0
  fdiv    bus_clk 6.0
  ref     fdiv    6.0
  fdiv    ref     6.0
} {
  set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $bound
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
