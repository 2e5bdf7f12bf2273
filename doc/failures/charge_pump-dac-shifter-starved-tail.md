# Charge pump DAC source shifters starved their tails at slow

This design is the replica-DAC pump. It was never committed, so no commit of the project holds its netlist; only this note and the figures below remain.

With the faster source shifters, code -16 still gave only 0.78 of its charge at slow (short DAC deck by hand, schematic, `build/runs/dac2/iso_s2_slow`). At 1.14 V the NOR on each shifter's on input rose late against the NAND on its off input, so for about 150 ps both inputs were low, the tail current stopped, both switch gates sat at the off level and the source node climbed to within 0.16 V of avdd. The steering gates now have their pmos doubled and their nmos halved, so the rising input always leads and the tail never starves, and at slow the sign split fell to 1.4 to 2.8% (`iso_s5_slow`).
