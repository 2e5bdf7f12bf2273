# Model agreement over its limit with the rebuilt pump

With the rebuilt pump (K = 20 offset-binary DAC, make-before-break shifters) the tt whole transistor run settles at 23.7 ps instead of 80.6 ps, and the model's step response no longer agrees with it within 20%. The clean-clone run of `.ci/run` started 2026-12-21 22:28 UTC (commit b06fdbe, extracted `div2_cml`) gave 20.96% against 20, where CI-1641 gave 9.9% on the earlier pump. Hand runs of bench `loop` at tt on the schematic divider gave 9.6% with the first version of the rebuilt pump (settled at 106.6 ps, 2026-12-21 21:03) and 17.8% with the final one (25.8 ps, 22:05).

The model's dynamics did not change: its pump fits differ only in the reset charge (-9.4 against -2.6 fC) and the code 0 offset (0.83 against 0.33 LSB). What changed is the distance the loop travels. The model lags the transistors from the first cycle: in the 22:28 run the transistor residual moved 20.8 ps in the first cycle and 20, 17 and 19 ps in the next three, where the model moved 1.1, 7.6, 8.8 and 12.2 ps, and the largest difference, 55 to 57 ps, comes 20 cycles later. The proportional path alone should move the phase by about Kvco/f0 times the pulse charge times R1, about 24 ps for the first 300 ps pulse at tt, which the transistors show and the model does not. With the settled point at 106 ps the same lag stayed under 29 ps; with the settled point at 24 ps the loop travels 1.4 times as far and the lag grows with it.

The cause in the model was not found in the time this run left. The oscillator model's control path (its varactor load on `vctrl`) and the transistor oscillator's start-up in the first cycles after the tank's kick are the two places to look. The row stands in `signoff/pending` with its figure until the model follows the first cycles.
