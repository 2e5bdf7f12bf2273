# Lock flag sampled during the reset pulse never set

A reduced detector of 46 devices sampled the window node through an nmos pass device gated by the reset node, and at tt `benches/pfd.sp` left `outside` low at every offset up to +-2 ns. The reset pulse stays above 1 V for only about 100 ps, and with its source near 0.45 V the pass device is held close to threshold by the body effect, so the sample node fell from 1.2 V to only 0.6 to 0.8 V before the pulse ended. The gate overlap of a wider pass device also kicked the sample node to 1.4 V at the start of the pulse. Sample the window with an edge-triggered flip-flop clocked by the end of the detector pulse, as `circuits/pfd.spice` does, rather than through a pass device during the reset.
