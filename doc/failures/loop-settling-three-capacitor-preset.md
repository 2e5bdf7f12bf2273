# Settling run with C1, C2 and C3 preset apart

The design review's fix for the settling run (M22) presets the three filter capacitors apart, so that a 300 ps start excites only the loop's fast modes: about -11, +181 and +341 mV from the lock voltage at 140 MHz/V. In the averaged linear loop the last 32 cycles before 420 ns are then flat within 0.4 ps. The patch `loop-settling-three-capacitor-preset.patch` beside this note puts that preset back into `benches/loop.py` (it cancels the two slowest modes with the smallest offsets).

On the loop itself it did worse than the single common offset it replaced.

| Run (hand runs of `benches/loop.py` on 2026-12-22 between 00:40 and 02:03 UTC, extracted `div2_cml`) | Preset | Settled (ps) | Drift (ps) | Flatness (ps) |
|---|---|---|---|---|
| tt, transistors, route loads | C1 -9, C2 +161, C3 +293 mV | 110.4 | 13.7 | 30.3 |
| slow, behavioural, nominal filter values, no route loads | C1 -11, C2 +174, C3 +318 mV | 75.6 | 40.4 | 49.7 |
| slow, behavioural, filter bench values at slow, about the balance point, no route loads | C1 +8, C2 +101, C3 +172 mV | 67.1 | 9.8 | 14.2 |
| slow, behavioural, one common offset (the design kept), no route loads | all -5 mV | 85.5 | 7.5 | 12.9 |

The tt transistor run reached 0 ps within 9 cycles and then climbed to about 117 ps over the next 25 cycles, where it stayed. The ten cycles from that point put the transistors' zero-charge point at -10.9 ps (48.8 fC a cycle left at the 110 ps start; the `make settle` run of commit 7d20015 settled at -3.2 ps after 1.3 us), so the climb is the slow mode, not the balance point. The preset cancels the slow modes only as well as the averaged model holds over a 300 mV step on vctrl: Kvco changes by about 20% across that step, the pump delivers 261 rather than 250 uA, and the varactor and route load vctrl. With the large C2 and C3 offsets, those few percent leave more of the slow mode than the common offset, which moves every node by about 13 mV.

The bench keeps the common offset, computed now from the loop filter bench's values at the corner, and at slow and fast it is taken about the balance point that the ten-cycle runs give. The lock rows' runs are in the README.
