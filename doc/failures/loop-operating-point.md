# Loop operating point did not converge

The first whole-loop decks of `benches/loop.py` at tt stopped before time zero: gmin stepping, source stepping and the transient operating point all failed, with NaN on every node. Each block's own bench converged. Replacing blocks one at a time by sources showed that the loop converged only without the multi-modulus divider, whose dynamic nodes have no DC path while its clock is parked, and that the result flipped with small changes of step, tolerance or initial condition. The loop decks now set `.options rshunt=1e10` (12 pA at 1.2 V, far below any current the loop uses) and nodesets on the pump's bias and dummy nodes, after which dynamic gmin stepping converges. A divider whose every storage node has a static path would need no such aid, at the cost of devices and simulation time.
