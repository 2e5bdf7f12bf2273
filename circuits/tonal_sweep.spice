* tonal-sweep analog top

.include circuits/wires.spice

.subckt tonal_sweep ref_in clk_out fdiv strobe outside m0 m1 m2 m3 m4 dac0 dac1 dac2 dac3 dac4 dac5 cal
+ band0 band1 band2 clk_en enable avdd dvdd vss

* bias
xbias enable ib_cp ib_vco ib_div vmid avdd vss bias

* oscillator and tank
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ib_vco avdd dvdd vss vco

* first divider, AC-coupled inside
xdiv2 tank_p tank_n div_p div_n ib_div avdd vss div2_cml
xconv div_p div_n clk_div dvdd vss cml2cmos

* output
xout clk_div clk_en clk_out dvdd vss out_buffer

* feedback divider
xmmd clk_div m0 m1 m2 m3 m4 fdiv strobe dvdd vss mmd

* detector, pump and filter
xpfd ref_in fdiv up upb dn dnb outside dvdd vss pfd logic_route={wire_reference}
xcp up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vcp ib_cp vmid avdd dvdd vss charge_pump
xlf vcp vctrl vss loop_filter

* routes of the oscillator and dividers
cw_tank_p tank_p vss {wire_tank}
cw_tank_n tank_n vss {wire_tank}
cw_div_p div_p vss {wire_divider}
cw_div_n div_n vss {wire_divider}
cw_clk_div clk_div vss {wire_clock}
cw_clk_out clk_out vss {wire_output}

* routes of the divider, detector and pump
cw_fdiv fdiv vss {wire_fdiv}
cw_strobe strobe vss {wire_strobe}
cw_up up vss {wire_detector}
cw_upb upb vss {wire_detector}
cw_dn dn vss {wire_detector}
cw_dnb dnb vss {wire_detector}
cw_ref_in ref_in vss {wire_reference_in}
cw_outside outside vss {wire_outside}

* routes from the logic
cw_dac0 dac0 vss {wire_dac}
cw_dac1 dac1 vss {wire_dac}
cw_dac2 dac2 vss {wire_dac}
cw_dac3 dac3 vss {wire_dac}
cw_dac4 dac4 vss {wire_dac}
cw_dac5 dac5 vss {wire_dac}
cw_cal cal vss {wire_dac}
cw_m0 m0 vss {wire_modulus}
cw_m1 m1 vss {wire_modulus}
cw_m2 m2 vss {wire_modulus}
cw_m3 m3 vss {wire_modulus}
cw_m4 m4 vss {wire_modulus}
cw_band0 band0 vss {wire_band}
cw_band1 band1 vss {wire_band}
cw_band2 band2 vss {wire_band}
cw_clk_en clk_en vss {wire_clock_enable}
cw_enable enable vss {wire_enable}

* routes of the control and bias lines
cw_vcp vcp vss {wire_pump_out}
cw_vctrl vctrl vss {wire_control}
cw_ib_cp ib_cp vss {wire_bias_pump}
cw_vmid vmid vss {wire_vmid}
cw_ib_vco ib_vco vss {wire_bias_vco}
cw_ib_div ib_div vss {wire_bias_divider}

.ends
