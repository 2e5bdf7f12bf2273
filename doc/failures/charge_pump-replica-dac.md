# Charge pump replica DAC still splits by sign

A hand-run copy of the pump, not kept in the repository, replaced the binary DAC with always-on unit cells that copy the down sink (10 unit fingers each on the sink gate) and the up source (a sixteenth of it on the balanced gate), steered into vctrl or the dummy node by pairs at the main switches' current density, with strobe AND bit formed in dvdd logic and one scaled level shifter per source bit. On the pump bench (schematic) no code had the wrong sign and small against large codes stayed within 1.7% at tt, slow and fast, but the source side's charge per code moved with the corner against the sink side's: negative codes gave 0.86 of their charge at tt with the up shifter's full swing (pump bench by hand, tt), and with the off level cut from 1.84 to 1.66 V the sign split was 5.2% at tt, 9.5% at slow and 7.6% at fast (pump bench by hand at each corner). The cause was not isolated; the likely one is the source units' common node, which carries a large pmos drain and moves at every edge, so a cascode between each source unit and its steering pair is the next thing to try, and the bench now costs about 5.6 instead of 3.3 CPU minutes a corner.

The copy was not put into the loop, because its sign split still misses the 2% budget and it had not been run in a loop deck.
