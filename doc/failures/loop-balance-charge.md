# Charge at the settling run's balance point over 3 fC

The ten-cycle transistor runs start 300 ps either side of the settling run's balance point, and a fit of each cycle's charge against its phase residual and DAC code gives the charge a cycle at that point and the transistors' zero-charge point. In CI-0335 (2026-12-22 03:35 UTC, commit 86f7f84, extracted `div2_cml`, other blocks schematic) the charge at the balance point is +7.34, +4.81 and +9.86 fC at tt, slow and fast, against the project's 3 fC (12 ps at 250 uA).

| Corner | Settling run | Its balance point (ps) | Transistors' zero-charge point (ps) |
|---|---|---|---|
| tt | transistors, 420 ns | +18.4 | -9.8 |
| slow | behavioural, 600 ns | +62.1 | +40.7 |
| fast | behavioural, 600 ns | +6.2 | -25.3 |

Cause. At tt the 420 ns run has not reached its balance point: `make settle` on commit 7d20015 settled at -3.2 ps after 1.3 us, about 20 ps below its own 420 ns figure of the same commit, and the fitted zero-charge point agrees with that. At slow and fast the behavioural loop settles 21 and 31 ps from the transistors, although its divider stand-in now takes the `mmd` bench's edges at the corner and it carries the route loads. What else in the stand-in or the fitted oscillator moves the balance was not traced.

A first form of the check ran a third ten-cycle run started at the balance point and averaged its cycles' charges. Those spread over -25 to +20 fC a cycle with the MASH's residue, so ten of them averaged only to a few fC, and the run cost another 230 to 360 CPU s a corner. The charge fit of the lead and lag runs replaced it.

The row stays in `signoff/pending`. The zero-charge point meets the plan's 50 ps static offset budget at every corner.
