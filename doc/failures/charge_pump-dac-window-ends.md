# Charge pump DAC gain falls at the ends of the lock window

The old binary DAC, kept beside the balanced pump, holds a gain of 0.81 to 0.93 at tt and vctrl 1.25 V but not at the ends of the window: at 2.1 V the small codes give 0.48 of their charge, code +1 has the wrong sign and the two code-0 cycles differ by 2.6 LSB, and at 0.4 V the negative codes give 0.56 (`build/runs/pump/g_tt`). At the slow corner positive and negative codes differ by 65 to 75% (`build/runs/pump/f_slow`). The sink cells sit directly under their strobe pair and share one pair for all bits, so their drain voltage depends on the code and on vctrl, and the source side copies the sink pair's off current through a pmos mirror that has about 275 mV at 2.1 V at the slow corner and must slew out of its idle state each strobe. This is not fixed. A DAC whose slices repeat the pump's own cells at its current density, each with its own strobe pair, with switch gates that settle as fast as the pump's and without full-rail swings, is the next step.
