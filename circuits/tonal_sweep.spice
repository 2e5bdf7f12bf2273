* tonal-sweep analog top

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
xpfd ref_in fdiv up upb dn dnb outside dvdd vss pfd
xcp up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vcp ib_cp vmid avdd dvdd vss charge_pump
xlf vcp vctrl vss loop_filter

.ends
