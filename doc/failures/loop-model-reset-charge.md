# Model behind the transistors on the replica-DAC pump

On the replica-DAC pump (never committed, so its netlist is lost) the model's step response settles to 107 ps where the whole transistor run at tt settles to 61.3 ps, and the largest difference is 74 ps at cycle 24, so the agreement is 24.7% against the 20% limit (hand run of `benches/loop.py --bench loop --corner tt` ended 2026-12-21 05:50 UTC, extracted `div2_cml`, trim 23). On the earlier pump the same comparison gave 9.6%. The fit record's reset charge went from -9.6 fC to -21.7 fC with that pump, and the model, rerun from that run's fit record with only the reset charge set back to -9.6 fC, agrees to 8.5%, so the reset charge that the fit measures does not describe that pump in the loop. This is not fixed, and the cause in the fit's detector and pump run was not found.
