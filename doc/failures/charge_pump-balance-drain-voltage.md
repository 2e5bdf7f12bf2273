# Charge pump up source and DAC source units at different drain voltages

This design is the replica-DAC pump. It was never committed, so no commit of the project holds its netlist; only this note and the figures below remain.

With the new DAC source shifters beside the old up shifter, the pump bench gave -8% up/down mismatch at slow and vctrl 0.4 V and -19% at 2.1 V (schematic, `build/runs/dac2/b5_slow`). The balance loop sets pgate from the sum of every idle source current against every idle sink current at the dummy node, and at slow the old up shifter's on level rose to 1.18 V, so the up source had 0.13 V across it while the DAC units, at 0.97 V, had 0.25 V and carried the difference. The up switches now use the same shifter as DAC bit 4, and the mismatch is 0.57% at slow and 0.90% at tt (`b12_slow`, `b12_tt`).
