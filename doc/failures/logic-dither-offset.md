# First-stage dither offset in the phase check

The logic bench (`tests/logic/logic_tb.sv`) failed its truncation-shaping check at every fraction, with the running sum of phase less code/16 reaching 16 periods over 65536 cycles. The first stage subtracts its dither bit so that F = 1.0 cannot carry twice, which lowers the mean modulus by half an LSB (2^-25), and the bench built its phase from the nominal F, so a ramp of 0.002 periods summed to 16. The shaping check now counts each dither bit in the phase, and the tracking check keeps the nominal F, where the offset stays inside its tolerance. The offset itself stays in the design, because it moves the output frequency by about 1e-9.
