# Divider transient stopped by HBT self-heating

`benches/divider_chain.sp` at tt stopped with "timestep too small" and "The temperature limiting function received NaN" in a tail HBT, at 0.37 ns for a 4.0 GHz input of 0.8 V peak and at 5.9 ns for 3.5 GHz at 0.5 V. The failing instant moved with the step limit and tolerances but did not go away, and the same deck ran with an ideal tail or with self-heating off in every HBT. The cause is the thermal node of the kit's VBIC model under ngspice, which fails to converge at the loop's 5.74 ps step. Every HBT in `div2_cml` now has `selft=0` and a `dtemp` equal to the mean rise measured in a self-heating run (3 K in the clock pairs, 1 K elsewhere, ripple under 0.2 K).
