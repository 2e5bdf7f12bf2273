# MMD cell 4 stuck by its master keeper

In the first `benches/mmd.sp` run at tt, every interval with M = 16 counted 24 input periods, while 8 to 15 and 31 counted right.
The master node of cell 4 sat at 0.42 V while its state should have risen, because the weak keeper nmos (0.15/0.5 um) held it against four pmos in series, so q4 missed an edge and the cell swallowed every cycle.
The keepers are now 0.15/1 um and the cell 4 pull-up stack is 1 um wide, and the same run gives `count_errors = 0`.
