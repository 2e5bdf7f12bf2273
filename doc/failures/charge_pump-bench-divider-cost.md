# Charge pump bench too slow with the divider in it

With the multi-modulus divider making the strobe, the pump bench needed about 1 CPU second per simulated nanosecond for the divider alone (`build/runs/pump/mmd8`, 40 ns in 41 s), and its operating point failed with the clock parked at 0 V. The bench now feeds the pump's strobe pin through a copy of the divider's two-inverter strobe buffer from a source with the flop's timing, one 571.43 ps input period before each fdiv edge, and the divider's own bench checks the flop. The detector starts reset through `.ic` on its two flip-flop nodes, as in the detector bench, because otherwise the operating point can hold up on and the balance loop starts far from its working point.
