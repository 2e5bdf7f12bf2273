# Loop-gain filter deck hung in its operating point at the fast corner

The filter deck loads the loop filter with the whole VCO, its bias block and the first divider, and runs one operating point and AC sweep per control voltage. At the fast corner the operating point at 1.55 V of vctrl failed direct iteration, gmin stepping and source stepping, and ngspice then fell back to its transient operating point, which integrates 10 us of the 3.5 GHz oscillator and ran for 20 minutes before it was stopped. The deck now first solves one operating point at the middle of the grid and gives every block-level node voltage from it to the filter deck as a nodeset, it turns the transient fallback off (`optran 1 1 1 0 1u 0`), so a point that does not converge fails in seconds, and the run has a 3-minute time-out. Every grid point then converges at tt, slow and fast (runs under build/runs/gainfix), by direct iteration at tt and fast and by dynamic gmin stepping at slow.
