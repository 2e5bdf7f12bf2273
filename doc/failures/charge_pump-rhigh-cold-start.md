# Charge pump rhigh returned NaN at a cold start

Every node of the DC start deck in `build/runs/charge_pump2` went to NaN in the first Newton step, and ngspice fell back to gmin stepping, while the pump used rhigh for the calibration pull-up and the follower's input resistor. With rppd in both places the same deck converged. Both resistors are now rppd, so keep rhigh out of nodes that start far from their working voltage.
