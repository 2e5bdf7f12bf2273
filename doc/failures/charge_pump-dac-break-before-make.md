# Charge pump DAC sink pair broke before it made

The DAC sink pair's common node fell from 0.33 V to 0.07 V at each strobe edge in the tt run of `benches/charge_pump.sp`, and code +16 read 17.7 LSB. The off gate was driven one gate delay ahead of the on gate (NAND then inverter), and the nmos switches with 0.3 V sources only conduct above about 0.9 V, so both were off for tens of picoseconds and vctrl refilled the node. Both gates are now driven through one stage each, the on gate by a NOR from the inverted strobe and the off gate by a NAND behind an always-on pass gate that matches the inverter's delay.
