# Varactor load far above the planned C3

The filter was first sized with C3 at 0.3 pF including about 0.1 pF of varactor load, but `benches/vco.sp` measured 1.45 pF on vctrl at tt (1.29 pF at slow, 1.68 pF at fast), because the thick-oxide varactors need that area for the tuning range. With R3 at 10 kohm the third pole fell to about 11 MHz. R3 is now 2 kohm with no capacitor of its own, so R3 and the varactor load keep the pole near 55 MHz, and C2 is cut from 2.5 to 1.05 pF because the varactor load adds to it below that pole. `benches/loop_filter.sp` at tt, with the 1.45 pF load, gives a crossover of 1.41 MHz and 67 degrees of margin after the detector's delay, for Icp = 250 uA and Kvco = 145 MHz/V.
