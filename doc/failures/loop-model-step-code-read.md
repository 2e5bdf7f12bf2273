# Model step read its first DAC code between events

A hand check of the model deck at tt with a made-up fit (2026-12-21, 40 ns, the loop's register writes) read the code before the first counted divider edge as -16, while the deck's own code node showed 0 in that strobe. The model step in `benches/loop.py` read each DAC pin from its event listing with `np.interp`, which takes a line between two events, so a pin that is high and falls at a later event reads as a fraction and truncates to 0. With the two's complement pins, code 0 had every pin low and the error never showed. With the unit count, code 0 sets `dac2` and `dac4`, so the step would have placed its reference 20 LSB off. The pins are now read as steps by `loop_model.level_at`, and the same check reads 0, -14 and 2, the logic's own sequence at N = 27.86 and trim 16.
