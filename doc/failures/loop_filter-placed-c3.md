# The VCO no longer supplies C3

After the VCO rework its control input loads vctrl with 0.25 pF instead of 1.45 pF, which would have moved the third pole from about 55 MHz to over 300 MHz and cut C2's effective value from 2.5 to 1.3 pF. C3 is now a placed 1.31 pF cap_cmim at vctrl, so R3 still sees about 1.55 pF, and `benches/loop_filter.sp` gives a crossover of 0.98 to 1.96 MHz with at least 63 degrees of margin over each corner's measured Kvco.
