# Spur bench balanced on too few cycles

The static phase offset was first found by a secant over short runs of 4 to 12 cycles, and the 40-cycle run at that offset still carried -4.6 fC a cycle at tt on the pump in `circuits/`, and -11.7 fC at slow sample 7. A fit of the per-cycle charges gave the DAC's negative codes, which source current, 10 to 25% less charge than its positive codes at tt and about 40% less at slow, so the net charge of a window depends on which codes fall in it, and the 125 MHz tone moved by 3 to 15 dB between the two balances. At N = 27.86 the measured run now comes first, at the offset that the current run predicts from the pump currents, the zero-phase charge and the DAC gain of each sign, and one short run at least 8 ps away gives the slope of the charge and of each tone over their common cycles, which moves the measured run to zero net charge. At F = 1.0 every cycle is alike, so short runs are searched until two of them bracket zero charge within 12 ps, and the tones are interpolated between them. The size of the step is printed as `<setting>_balance_correction_db`.
