# Divider latches lost their state through the tail current

The first `div2_cml` at tt gave latch outputs that were short pulses instead of held levels, and the avdd current swung between 0.25 and 3.25 mA each half clock cycle. The tail collectors follow the clock pair's common emitter at twice the clock frequency, and that swing reached the shared tail base through Cbc, while the clock bases at 1.25 V left the tails near saturation at each clock crossing. The tail bases now sit behind an RC filter (rppd and a 600 fF cap_cmim), the clock bases are biased at 1.45 V, and shunt caps halve the tank swing at the clock bases so the clock pair stays out of deep saturation.
