# Pump and bias block operating point

The pump run for the fit, with the bias block feeding the pump and vctrl held at vmid, failed its operating point with NaN on every node after gmin and source stepping, while the pump alone with an ideal 25 uA bias converged. The run now puts a 100 Gohm shunt on every node (`rshunt=1e10`), as the whole-loop deck does, and nodesets the pump bias and dummy nodes; the shunts leak under 1 nA in all.
