# Steady varactor biases could not reach the top of the control range

Once the varactor biases came from the bias current through rppd instead of from avdd, no gate or plate bias could exceed about 2.0 V at avdd 2.375 V, and every positive-slope MOS varactor steps about a threshold below its bias (nmos gate on the bias, 0.8 V; pmos inversion with the plate on the bias, 0.6 V; pmos accumulation is lossy, Q near 5). The tuning then ended near 1.3 V of vctrl, below the top of the lock window (1.6 to 1.8 V). The upper five slices now sit on a source follower of vctrl, so they step at their gate bias plus the follower's overdrive (1.2 to 2.0 V from taps of 0.95 to 1.63 V), and the follower's threshold cancels the varactor's.
