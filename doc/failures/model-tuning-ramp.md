# Tuning curve from a control ramp

A tuning curve taken from one transient with vctrl ramped from 0.4 to 2.1 V and back over 40 to 80 ns came out 7 to 11 MHz below static runs at the same control voltage, with up to 10 MHz between the rising and the falling ramp, and the gap did not shrink at half the ramp rate. The varactor gates are AC-coupled through 20 kohm and 1.3 pF, so they carry a slow state that a ramp never lets settle. The fit now runs each band at eight fixed control voltages from its own operating point, which matched an 80 ns static run within 0.4 MHz.
