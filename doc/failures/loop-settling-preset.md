# Settling-run preset lost before the first reference edge

The first preset for the settling run put the start on the loop's crossover mode: C1 lowered by the charge that the correction brings, and C2 and C3 raised above it by the proportional path's drop. The divider's first edge comes about 9 ns after the start, and until then the detector is idle, so C2 and C3 shared their charge with C1 through R1 (a few nanoseconds) and the proportional part was gone before the loop began. In the behavioural loop at tt the raised C3 also ran the oscillator fast until the first edge, so the run started from 267 ps instead of 300 ps. The preset is now one voltage on all three capacitors, chosen so that the averaged loop's slow mode near the zero has no part in the start (15 mV under lock for a divider 300 ps late at 150 MHz/V), and the prerun that finds the first edge starts from the same preset.
