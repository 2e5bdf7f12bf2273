# ISF kicks too small for the crossing-time noise

With 5 fC kicks the slow-corner ISF of the tank node read 20% higher than with 20 fC, and the emitter node's 35% higher, because the crossing times of the 200-steps-a-cycle transient scatter by about 18 fs rms while a 5 fC kick moves them by only about 120 fs. The kicks are now 20 fC (under 2% of the tank charge), which keeps the scatter near 4% of the shifts, and the shifts still follow a smooth curve through the cycle.
