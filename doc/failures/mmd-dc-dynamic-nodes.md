# MMD operating point lost with TSPC cells 2 to 4

With `clk` held at 0, 0.6 or 1.2 V and m = 14, an `op` of the all-TSPC divider fails plain Newton, gmin stepping and source stepping, and ngspice falls back to the transient operating point (decks in `build/runs/mmd2/dc`). The divider with static flops in cells 2 to 4 reaches the same operating points through dynamic gmin stepping.
With the clock parked, each TSPC flop leaves its first-stage or precharge node floating, and a flop whose output feeds back into its own first stage has no consistent logic state through those leakage-set nodes, so Newton stalls.
Removing the modulus latches, a nodeset taken from a run with `rshunt`, a skewed clock receiver and weak keepers on the first-stage and precharge nodes of every flop all leave the failure in place.
No fix is in place yet. Every storage node needs a static path at both clock levels, or you can start a loop transient with `uic` and initial conditions to skip the operating point.
