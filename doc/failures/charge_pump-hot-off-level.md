# Charge pump off switches leaked hot with the off level 0.8 V under avdd

This design is the replica-DAC pump. It was never committed, so no commit of the project holds its netlist; only this note and the figures below remain.

The first version of the new shifters put the switch off level about 0.8 V under avdd. With fast models at 125 C, avdd 2.375 V and vctrl 2.1 V the off source switches then conducted, and the pump bench gave -8.9% up/down mismatch, a DAC gain of 0.34 to 1.45 and a 50% sign split there (schematic, `build/runs/dac2/b12_hot`). Raising the off level to about 0.37 V under avdd fixed the leak but left both switches weak at the crossing, and the sign split at slow grew to 9% (`b13_slow`). The kept shifters run 1.4 mA for bit 4 with the off level about 0.55 V under avdd, and give 1.2% sign split hot and 3.1% at slow (`b14_hot`, `b14_slow`).
