# Spread tracking and the pump's lead charge

Once the model pump carries the lead charge that the transistor pump puts on every pulse (see "Model agreement over its limit with the rebuilt pump"), the model's spread tracking grows from about 120 to 180 ppm at tt and from 113 to 297 ppm at slow, against 100 ppm. Lock time, spread depth, bandwidth and margin stay as they were.

| Figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| `track_error_ppm` | 117.7 | 181.9 | 112.7 | 296.6 |
| cold case (ppm) | 69.8 | 181.9 | 77.2 | 253.3 |
| band-edge case (ppm) | 117.7 | 138.3 | 112.7 | 296.6 |
| drift cases (ppm) | 79.4, 79.1 | 174.6, 179.5 | 75.6 | 255.2 |
| `lock_time_us` | 8.01 | 8.01 | 10.17 | 10.17 |
| `spread_depth_pct` | 0.5011 | 0.5011 | 0.5017 | 0.5014 |
| up lead charge, fitted | | +10.0 fC over 84 ps | | +18.4 fC over 115 ps |
| down lead charge, fitted | | -3.3 fC over 19 ps | | -2.9 fC over 29 ps |

The figures are model figures from `python3 benches/loop.py --bench model --corner CORNER --parallel 1 --netlist div2_cml=build/extracted/div2_cml.spice` on the schematic blocks. Before is commit 7d20015 (runs ended 2026-12-22 01:04 and 01:13 UTC), after is the commit with the lead charge in segments (01:36 and 01:47 UTC).

With both lead charges set to zero in the tt fit of the run after, the cold case tracks within 70.3 ppm (hand run of the case alone, 2026-12-22 01:54), so the growth comes from the lead charge alone.

The cause is that the lead charge is not cancelled. The DAC takes away the MASH's part of each pulse, Icp times the commanded phase, but an up-leading pulse still brings about 10 fC more at tt and a down-leading one 3 fC less. The MASH sets the sign of each cycle's pulse, so the loop sees a charge of several fC a cycle that follows the MASH sequence and is not noise shaped. Through R1 each such charge moves the frequency for a cycle, and the 8-cycle average no longer follows the triangle within 100 ppm.

The lead charge came from the detector's reset pulse, which ended before the pump's up switch had turned fully on ("Random jitter over 1.5 ps once the pump's lead charge is counted"). With the reset pulse stretched to 490 ps at tt, the fit gives at most 1.2 fC of lead charge on either side, and the model's tracking cases are back within 100 ppm at every corner (hand `signoff run` SO-2151 of commit 9afd4c2, 2026-12-22 21:51 UTC, model figures on the schematic blocks with the extracted `div2_cml`).

| Figure | tt | slow | fast |
|---|---|---|---|
| `track_error_ppm` | 73.7 | 87.6 | 73.9 |
| cold, recal, edge cases (ppm) | 70.3, 73.7, 68.1 | 71.5, 87.6, 74.3 | 73.8, 73.9, 65.6 |
| up and down lead charge, fitted (fC) | +0.37, +0.05 | +1.23, -0.08 | -0.40, +0.21 |

No transistor run with spreading checks the model's tracking figure. One through a 32 us triangle would cost about 75,000 CPU s at the settling run's rate.
