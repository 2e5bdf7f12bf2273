# Settling drift at tt from the logic's held intervals

After reset the logic holds the modulus at 14 with no DAC code for six divider intervals, so a settling run that starts 300 ps late takes about 240 ps more lag before the MASH starts, which the filter preset (sized for 300 ps) does not expect. The whole transistor run at tt then settled to 48.8 ps with 26.1 ps of drift between the halves of its last 32 cycles, against the 20 ps limit (clean-clone CI run, 0.5 us). Sizing the preset for the phase error plus the held lag instead gave 75.3 ps and 21.0 ps at tt, and 64.4 ps with 3.6 ps at slow and 1.0 ps with 10.5 ps at fast in the behavioural runs (hand runs of `benches/loop.py --bench loop`), so that change was not kept. The cause is the held intervals themselves, so the next step is a logic start in which the MASH or the DAC speaks from the first divider edge.

Attempt three removed the held intervals in the logic instead (see "Held moduli after reset"). The divider-side reset now ends on the first falling divider edge and the MASH resets to its own state, so from the first counted edge every interval carries the MASH's modulus and the matching code, and the preset is again sized for the 300 ps step alone. In the whole transistor run at tt (hand run of `benches/loop.py --bench loop --corner tt`, ended 2026-12-21 04:16 UTC, schematic blocks with `div2_cml` taken from the schematic with its estimated wire loads, 0.5 us) the moduli commanded the phase from the first edge, the run started 298.4 ps late, and it settled to 75.9 ps with 7.7 ps of drift over the last 32 cycles, against limits of 100 ps and 20 ps. The run took 1289 s of CPU. The settling run alone with the extracted `div2_cml` (ended 05:00 UTC) started 303.2 ps late, because its prerun's clearing pulse still came at 0.6 ns for a power-up edge at 1.02 ns (the prerun is now repeated with the pulse on that edge), and settled to 74.8 ps with 8.4 ps of drift in 1573 s of CPU. The behavioural settling runs, whose divider stand-in now also makes one edge inside the logic's reset, gave 299.1 ps at the start, 58.7 ps and 0.35 ps of drift at slow, and 299.2 ps, 0.2 ps and 5.6 ps of drift at fast (hand runs with `--settle-only`, ended 04:56 and 05:05 UTC).

On the replica-DAC pump (never committed, so its netlist is lost), with the QNC trim at 23 and the extracted `div2_cml`, the whole transistor run at tt (hand run ended 2026-12-21 05:50 UTC) started 299.0 ps late and settled to 61.3 ps with 2.6 ps of drift, and the ten-cycle runs gave no count error and no wrong sign. That settling run took 2260 s of CPU, over the 30-minute limit for one simulation, against 1289 s on the earlier pump. The behavioural settling run at slow on that pump (ended 05:57 UTC) started 298.7 ps late and settled to 128.9 ps with 0.38 ps of drift, so its drift is met but its settled error is not (see "Settled phase error at slow on the replica-DAC pump"). The earlier pump stays in `circuits/`, with the QNC trim at 16.
