# Spur balance stepped from a short first run

The first form of the one-step balance ran 4 cycles at the offset that the pulse run predicts, took away the charge that the pulse run's currents and DAC gains give for those 4 cycles, and stepped the 24-cycle measured run by what was left over the pump current. In a hand run of bench `spur` at slow (`signoff sim signoff/tonal_sweep.toml spur --corner slow`, started 2026-12-21 20:29 UTC, extracted `div2_cml`, the other blocks schematic, stopped after 3 samples) the step went the wrong way at N = 27.86 in all three samples. The first runs read +3.5 to +5.6 fC a cycle, and the measured runs ended at -6.1 to -8.1 fC a cycle, where the 24-cycle runs at the predicted offset had read -1.0 to -3.7 fC in the run before (started 20:02 UTC). A cycle by cycle comparison of the 24-cycle run of sample 1 with the pulse model showed each cycle off by about +12 fC where its code was positive and -13 fC where it was negative, so the charge of a few cycles follows the signs of their codes, which the model does not hold. The first run now covers the same cycles as the measured run.

At F = 1.0 the step still misses. In the run started 20:32 UTC the charge near the balance rose by 1.5 to 2.5 times the pump current a second of lag, so the step, which takes the pump current as its slope, overshot and left 1.0 to 9.3 fC a cycle in each of the 8 samples that stepped (2 samples were within 1 fC at the predicted offset). The measured run's charge is printed as `n28_residual_charge_fc`, and in every sample the F = 1.0 spur stayed 0.5 dB or more below the N = 27.86 spur, which sets `spur_dbc`.
