# Charge pump replica DAC still splits by sign

A hand-run copy of the pump, not kept in the repository, replaced the binary DAC with always-on unit cells that copy the down sink (10 unit fingers each on the sink gate) and the up source (a sixteenth of it on the balanced gate), steered into vctrl or the dummy node by pairs at the main switches' current density, with strobe AND bit formed in dvdd logic and one scaled level shifter per source bit. On the pump bench (schematic) no code had the wrong sign and small against large codes stayed within 1.7% at tt, slow and fast, but the source side's charge per code moved with the corner against the sink side's: negative codes gave 0.86 of their charge at tt with the up shifter's full swing (pump bench by hand, tt), and with the off level cut from 1.84 to 1.66 V the sign split was 5.2% at tt, 9.5% at slow and 7.6% at fast (pump bench by hand at each corner). The cause was not isolated; the likely one is the source units' common node, which carries a large pmos drain and moves at every edge, so a cascode between each source unit and its steering pair is the next thing to try, and the bench now costs about 5.6 instead of 3.3 CPU minutes a corner.

The copy was not put into the loop, because its sign split still misses the 2% budget and it had not been run in a loop deck.

The cause was found later with a short DAC deck: the source shifters' speed-up capacitors overshot and the shifters' tails starved at slow, as the notes "Charge pump DAC source shifters overshot and moved the source node" and "Charge pump DAC source shifters starved their tails at slow" describe, and the fix went into the shifters instead of a cascode.

With those shifters the design met every budget on the pump bench except the sign split (1.2 to 3.8%), the size split cold and at slow (up to 6.8%) and one trim for the gain (0.857 to 1.043), and in the model at slow, with the QNC trim at 23, it gave 0.81 ps of random jitter and 123 ppm of spread tracking (hand runs of `benches/loop.py --bench model`, 2026-12-21). In the loop it cost about 1.5 times the CPU of the earlier pump, so the whole transistor settling run at tt took 2260 s, over the 30-minute limit for one simulation, the fitted reset charge of -21.7 fC moved the model 24.7% off the transistor run, and the behavioural settling run at slow settled to 128.9 ps (see "Model behind the transistors on the replica-DAC pump" and "Settled phase error at slow on the replica-DAC pump"). It also raised the pump's avdd power from 5.7 to 12 mW. The design was therefore not put in `circuits/`, and it was never committed, so no commit of the project holds its netlist; the pump in `circuits/` stayed the earlier one with the trim at 16.
