# Band-edge case at tt never raised clk_en

In the clean-clone run of `.ci/run` started 2026-12-21 22:28 UTC (commit b06fdbe), the model bench at tt stopped with "clk_en is low at the end of the run" in its band-edge case, so none of the model's rows had a figure at tt. The loop had locked: its phase error stayed within 620 ps of zero after the first microsecond against a 1.35 ns window, and vctrl followed the triangle. At the reference edge where the logic declared lock (1,312.000 ns) the divider edge followed 9.4 ps later, which is the d_cosim hazard recorded in "Output changes lost by the cosimulation object": the change of `clk_en` was lost and never sent again. The same case with the pump's reset charge and code 0 offset set to zero locked at 1.313 us, because there the divider edge came 12.5 ps before the reference edge.

The model's logic wrapper now retimes `band`, `clk_en` and `cal` to the falling reference edge, half a reference period after the logic sets them, so that none of them changes at a reference edge. With the same fit the case then locked at 1.317 us with 117.7 ppm of tracking (hand run of the case alone, 2026-12-21 23:02), and the model's step response at tt was unchanged to the picosecond.
