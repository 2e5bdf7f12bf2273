# Phase step at the first modulus after reset

After the held moduli of 14, the MASH wrote 13 with a DAC code of 0 as its first modulus. This left a step of -0.93 input periods at the detector that the code could not cancel, because `carry1_last` reset to 0 while the held moduli already stood for a carry of 1. `carry1_last` now resets to 1, so the first MASH modulus is 14 and the cancelled residual goes on from the held phase. The bench case "modulator start after reset" measures a largest residual step of 0.107 input periods with the fix, against 0.985 without it.
