# Spur bench pump currents read through the bare filter

The first current run of `benches/spur.py` sent 1 ns and 2 ns detector pulses straight into the loop filter, whose 1.05 pF C2 took most of the charge, so the pump output rose by about 0.5 V during an up pulse and the up source lost its headroom. That run read the tt pump as 212 uA up against 241 uA down, a -12.7% mismatch, where the charge pump bench gives under 2%. The current run now puts 100 pF on the pump output, as the pump bench does, and the bench reads -0.4% at tt. The capacitor is the last device in the deck, so every other device draws the same mismatch values as in the ripple runs of the same sample, which was checked on the operating points of seeds 1 and 2.
