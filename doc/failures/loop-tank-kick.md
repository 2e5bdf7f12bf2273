# Tank kick too large for the operating point

The first oscillator runs of `benches/loop.py` at tt held the tank nodes 0.3 V apart with `.ic` while the operating point was solved. The coil's 2.2 ohm of DC resistance then carried about 0.14 A, the HBTs' thermal limiting received NaN, and every convergence method failed. The kick is now 40 mV (about 18 mA in the coil), the same as in `benches/vco.sp`, and the oscillation still starts within a few nanoseconds.
