# Settling drift at tt from the logic's held intervals

After reset the logic holds the modulus at 14 with no DAC code for six divider intervals, so a settling run that starts 300 ps late takes about 240 ps more lag before the MASH starts, which the filter preset (sized for 300 ps) does not expect. The whole transistor run at tt then settled to 48.8 ps with 26.1 ps of drift between the halves of its last 32 cycles, against the 20 ps limit (clean-clone CI run, 0.5 us). Sizing the preset for the phase error plus the held lag instead gave 75.3 ps and 21.0 ps at tt, and 64.4 ps with 3.6 ps at slow and 1.0 ps with 10.5 ps at fast in the behavioural runs (hand runs of `benches/loop.py --bench loop`), so that change was not kept. The cause is the held intervals themselves, so the next step is a logic start in which the MASH or the DAC speaks from the first divider edge.
