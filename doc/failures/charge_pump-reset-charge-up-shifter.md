# Charge pump reset-pulse charge grew with the new up shifter

This design is the replica-DAC pump. It was never committed, so no commit of the project holds its netlist; only this note and the figures below remain.

Giving the up switches the DAC's shifter without speed-up capacitors moved the reset-pulse charge from -12 fC to -20 to -34 fC at tt, -30 to -38 fC at slow and -21 to -26 fC at fast (pump bench, schematic, `build/runs/dac2/b14_tt`, `b14_slow`, `b14_fast`). A shifter with twice the current and half the load made it worse, -36 fC at tt (`b9_tt`), and so did up input gates four times larger, -39 fC (`b11_tt`), so the charge does not come from a slow up edge alone. This is not fixed, and the cause still has to be isolated with a reset-pulse deck that probes the up source node.
