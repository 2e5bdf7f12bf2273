# MMD strobe set by a slow loaded edge

The strobe pin was an inverter on mod1_b, itself the light complement of a TSPC output that can rise only while the clock is high, and in the first loop review the strobe rose in 121 ps, was 594 ps wide against the 571 ps input period and fell 156 ps after fdiv. The pump's DAC charge followed that edge instead of the clock. The strobe now comes from its own TSPC flop on the same input as mod1, through a 1/2 um and an 8/4 um inverter, and the modulus latches keep the old signal under the name `load`; `benches/mmd.sp` at tt gives a 566.5 ps strobe falling 40 ps after fdiv with `count_errors = 0` (run in `build/runs/pump/mmd-tt`).
