* Route loads between blocks

* The top level and every bench that models one of these nets include this file, so a net carries
* the same load wherever it is simulated. Lengths follow the floorplan in circuits/README.md.

* Metal3 at 0.13 fF/um, twice the kit's 65 aF/um for a lone 0.2 um line over field
.param wire_per_um=0.13e-15

* tank_p and tank_n, 40 um coil to core and 70 um core to div2_cml, each
.param wire_tank={110*wire_per_um}
* div_p and div_n, div2_cml to cml2cmos, each
.param wire_divider={20*wire_per_um}
* clk_div, cml2cmos to out_buffer 10 um and to mmd 30 um
.param wire_clock={40*wire_per_um}
* clk_out, out_buffer to the edge of the IP
.param wire_output={20*wire_per_um}

* fdiv, mmd to pfd 30 um and to the logic's port 170 um
.param wire_fdiv={200*wire_per_um}
* strobe, mmd to the DAC latches across the pump
.param wire_strobe={300*wire_per_um}
* up, upb, dn and dnb, pfd to the pump's input gates, each
.param wire_detector={150*wire_per_um}
* ref after the receiver in pfd, to the logic's port
.param wire_reference={150*wire_per_um}
* ref_in, edge of the IP to the receiver
.param wire_reference_in={20*wire_per_um}
* outside, pfd to the logic's port
.param wire_outside={150*wire_per_um}

* dac0 to dac5 and cal, the logic's ports to the pump, each
.param wire_dac={120*wire_per_um}
* m0 to m4, the logic's ports to mmd, each
.param wire_modulus={200*wire_per_um}
* band0 to band2, the logic's ports to the vco's bank, each
.param wire_band={300*wire_per_um}
* clk_en, the logic's port to out_buffer
.param wire_clock_enable={250*wire_per_um}
* enable, the logic's port to bias
.param wire_enable={100*wire_per_um}

* vcp, pump to filter
.param wire_pump_out={30*wire_per_um}
* vctrl, filter to vco around the bias block
.param wire_control={150*wire_per_um}

* bias lines, bias to pump, vco and div2_cml
.param wire_bias_pump={40*wire_per_um}
.param wire_vmid={40*wire_per_um}
.param wire_bias_vco={30*wire_per_um}
.param wire_bias_divider={150*wire_per_um}
