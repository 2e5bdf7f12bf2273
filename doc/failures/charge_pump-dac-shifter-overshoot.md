# Charge pump DAC source shifters overshot and moved the source node

This design is the replica-DAC pump. It was never committed, so no commit of the project holds its netlist; only this note and the figures below remain.

In the replica DAC the speed-up capacitors of the source level shifters coupled more than the resistive swing, so each switch gate overshot its level by about 0.2 V and settled over about 0.6 ns. The DAC source node follows the on gate, so its capacitance gave or took charge through the whole interval, and code -16 gave 0.93 of its charge at tt and 1.06 at fast while its gate crossings lasted 564 to 566 ps at both (short DAC deck by hand, schematic, `build/runs/dac2/iso_tt` and `iso_fast`). A cascode under each source unit was not used, because the units have only about 0.27 V at slow. The shifters lost their capacitors instead and got 1 mA for bit 4 into 1 kohm loads, which settle in about 100 ps, and code -16 then gave 0.985 at tt and 1.00 at fast (`iso_s2_tt`, `iso_s2_fast`).
