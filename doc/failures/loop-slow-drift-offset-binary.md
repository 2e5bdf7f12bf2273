# Settling drift and flatness at slow on the offset-binary pump

With the offset-binary pump now in `circuits/`, the behavioural settling run at slow missed two rows in a hand run of bench `loop` (`signoff sim signoff/tonal_sweep.toml loop --corner slow`, started 2026-12-21 20:09 UTC, extracted `div2_cml`, the other blocks schematic, oscillator and dividers behavioural). It started 297.8 ps late and ended 45.2 ps off over the last 32 cycles, within the 100 ps limit, but drifted 27.6 ps and spread 36.2 ps between its four 8-cycle means, against 20 ps for each. The run started at 20:52 UTC after the loop bench's fit was cut gave 27.6 and 36.2 ps again. The same bench at fast (started 21:04 UTC, after the cut) drifted 4.7 ps with 9.3 ps of flatness. The cause was not looked into here, because it belongs to the pump, whose DAC is being rebuilt, and nothing was changed for it.

The offset-binary pump of those runs still had its 32-unit offset, its starved-tail shifters and a code 0 offset of about 1 to 3 LSB that followed `vctrl`. With the rebuilt pump (K = 20, separate gate lines, clamped shifters) the same bench at slow settled at 14.5 ps with 4.9 ps of drift and 6.5 ps of flatness (hand run of `benches/loop.py --bench loop --corner slow`, ended 2026-12-21 21:30 UTC, first version of the rebuilt pump, schematic blocks), so the rebuild is taken as the fix; the cause within the old pump was not traced further.
