# Spur balance stepped from a short first run

The first form of the one-step balance ran 4 cycles at the offset that the pulse run predicts, took away the charge that the pulse run's currents and DAC gains give for those 4 cycles, and stepped the 24-cycle measured run by what was left over the pump current. In a hand run of bench `spur` at slow (`signoff sim signoff/tonal_sweep.toml spur --corner slow`, 2026-12-21 20:28 UTC, schematic, stopped after 3 samples) the step went the wrong way at N = 27.86 in all three samples: the first run read +3.5 to +5.6 fC a cycle, and the measured runs ended at -6.1 to -8.1 fC a cycle, where the 24-cycle run at the predicted offset had read -1.0 to -3.7 fC in the run before. A cycle by cycle comparison of the 24-cycle run at sample 1 with the pulse model showed each cycle off by about +12 fC after a positive code and -13 fC after a negative one, so the charge of a few cycles follows the signs of their codes, which the model does not hold. The first run now covers the same cycles as the measured run.
