# Model step started from a different phase error than the transistor run

The model's step response started its reference one period before the pair of the first counted divider edge, as a stand-in for the transistor run's clearing pulse, but that edge fell 0.2 to 0.75 ns away from the model divider's power-up edge, and its prerun had no reference at all. The detector therefore pumped up between the two edges in the run and down through the whole prerun, and the model's first counted edge came 207 ps late where 300 ps was asked (model runs with the tt fit record of the hand run that tried a preset sized for the held lag), against 298 ps in the transistor run. The model step now finds the power-up edge in a first run, clears the detector with one reference pulse that meets that edge at the detector's flip-flops in both its prerun and its run, and starts the reference on the first counted edge's pair. From the tt run that ended 2026-12-21 04:16 UTC the model then starts at 300.0 ps and differs from the transistor run by at most 28.7 ps, at cycle 25 of 62, which is 9.6% of the step, and against the run with the extracted `div2_cml` (ended 05:00 UTC) by 10.6%.
