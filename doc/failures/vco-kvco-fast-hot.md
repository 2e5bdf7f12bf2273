# Kvco falls at the bottom of the lock window, fast and hot at low supply

At fast models, 125 C and avdd 2.375 V, the 0.1 V segment that holds the bottom of the lock window (vmid 1.19 V less 0.42 V) reads 105 MHz/V against the 165 MHz/V design value, while every other corner and crossing stays within 147 to 192 MHz/V (`benches/vco.sp`). The three direct slices move against the follower slices with the threshold: their bias ladder on an hv nmos diode over-corrects (slow and cold they step 50 mV low, fast and hot 50 mV high), where a ladder from vss under-corrected. Tried: ladder from vss (slow and cold then read 96 MHz/V), the diode ladder, and a third, lower direct slice; a partial diode (part of Vgs) is the next step.
