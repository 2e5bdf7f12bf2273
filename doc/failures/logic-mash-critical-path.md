# MASH adders too slow for the fdiv clock

The MASH fed the first stage's new residue straight into the second stage, so the saturation compare and both 25-bit adders sat in one path to the modulus register, and the DAC code's 24 by 8 bit multiplier followed the second adder. A rough timing run of `tonal_sweep_logic` (yosys and abc on the slow 1.08 V library, no buffering or sizing, OpenSTA) gave 7.6 ns to the modulus and 7.1 ns to the code against the 6.0 ns `fdiv` period. The second stage now adds the first stage's registered residue while the first carry waits a cycle, the saturated fraction is registered, and the multiplier has a cycle of its own with the modulus delayed one edge to match; the noise transfer and the code's alignment with its modulus are unchanged, and the same run then left only high-fanout enables that the resizer buffers.
