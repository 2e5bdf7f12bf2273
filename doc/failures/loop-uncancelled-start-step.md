# Uncancelled modulus step at the start of every loop run

With the logic object built at 00:27 and the frozen blocks, every loop run at tt shows the moduli 14, 14, 14, 14, 13 after reset and then the MASH's own sequence (13, 15, 14, 14, 13 with codes -14, 2, 3, 5, -11). The fifth interval's 13 goes out with DAC code 0, so the detector sees an uncancelled step of -0.93 input periods (-531 ps) at the run's fifth divider edge. In the ten-cycle runs that step turns a 300 ps late start into a 130 ps early one and a 300 ps early start into a 600 ps early one, so both runs fail the sign test although the loop corrects the right way on either side of the step; the model's step response shows the same step. The likely cause is a setting in the divider's clock domain, such as the cancellation enable, that leaves reset at 0 instead of at its strapped value. It was not fixed before the final runs.
