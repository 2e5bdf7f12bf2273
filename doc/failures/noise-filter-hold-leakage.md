# Filter runs held vctrl through too large a resistor

The filter's small-signal runs first set the control level through 1 Tohm into the pump node, and at the slow corner (125 C) the varactors' leakage pulled vctrl away from the asked level (10 mV through 1 Gohm, far more through 1 Tohm), so some points measured the varactor load at the wrong bias. The level now comes through 100 Mohm, 500 times the filter's impedance at 10 kHz, each run checks that its operating point lies within 10 mV of the asked level, and the noise budget removes the 100 Mohm's own thermal noise from the vctrl density.
