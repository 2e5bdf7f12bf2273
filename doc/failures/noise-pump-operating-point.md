# Pump noise operating point with the DAC latched

The pump's `.noise` runs failed to find an operating point with strobe high and with every input low, because the code latches hold while strobe is high and leave their nodes with no DC path. The noise deck now sets `rshunt=1e11`, which gives every node 100 Gohm to ground and moves no branch current by more than a few picoamperes, and it walks the detector states in the order off, up, both, down, DAC so that each solution starts near the last.
