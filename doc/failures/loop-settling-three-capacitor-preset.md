# Settling run with C1, C2 and C3 preset apart

The design review's fix for the settling run (M22) presets the three filter capacitors apart, so that a 300 ps start excites only the loop's fast modes: about -11, +181 and +341 mV from the lock voltage at 140 MHz/V. In the averaged linear loop the last 32 cycles before 420 ns are then flat within 0.4 ps. The patch `loop-settling-three-capacitor-preset.patch` beside this note puts that preset back into `benches/loop.py` (it cancels the two slowest modes with the smallest offsets).

On the loop itself it overshoots. The transistor loop's proportional path is weaker than the averaged model's (the varactor's gates lag a fast step on vctrl, see "Model agreement over its limit with the rebuilt pump"), so the large C2 and C3 offsets carry the phase through zero to about -130 ps, and the slow mode that the preset was to leave out brings it back over the rest of the run.

| Run (hand runs of `benches/loop.py`, 2026-12-22, extracted `div2_cml`, route loads) | Preset | Settled (ps) | Drift (ps) | Flatness (ps) |
|---|---|---|---|---|
| tt, transistors, three capacitors apart (03:00 to 03:20 UTC) | C1 +3, C2 +159, C3 +289 mV | 15.0 | 48.8 | 80.6 |
| tt, transistors, one common offset (02:43 to 03:17 UTC) | all -14 mV | 18.4 | 4.0 | 6.1 |
| fast, behavioural, three capacitors apart, about the balance point (03:00 to 03:15 UTC) | C1 -13, C2 +218, C3 +422 mV | 15.7 | 10.7 | 17.0 |
| fast, behavioural, one common offset, about the balance point (02:04 to 02:24 UTC) | all -10 mV | 18.5 | 16.3 | 24.7 |
| slow, behavioural, both before the route loads (01:17 to 01:32 UTC) | three apart / common | 67.1 / 85.5 | 9.8 / 7.5 | 14.2 / 12.9 |

The bench keeps the common offset, computed now from the loop filter bench's values at the corner, and at slow and fast about the balance point that the ten-cycle runs give. At fast the common offset leaves the last 32 cycles of a 500 ns run still falling, so the behavioural runs, which cost about 0.8 CPU s a nanosecond, run longer instead.

An earlier tt transistor run with the three capacitors apart (01:39 to 02:03 UTC) climbed from 0 to about 117 ps after its first nine cycles. Its calibration deck lacked the route loads of the tank, so its lock voltage was about 38 mV low. That was the cause of the climb, and the calibration now carries the same loads as the top level.
