# Model agreement over its limit with the rebuilt pump

With the rebuilt pump (K = 20 offset-binary DAC, make-before-break shifters) the model's step response no longer followed the whole transistor run at tt. The clean-clone run of `.ci/run` started 2026-12-21 22:28 UTC (commit b06fdbe) gave 20.96% against the 20% limit, where CI-1641 gave 9.9% on the earlier pump. The transistor residual moved about 20 ps in each of the first cycles while the model's moved 1 to 12 ps, and the largest difference, 63 ps, came 19 cycles later.

## What the transistors do that the model did not

The model missed two charges that the transistor pump puts into the filter.

The first is a charge at power-up. The transistor divider powers up with its strobe high until its power-up edge at 1.04 ns, and the pump's code latch, closed while the strobe is high, holds the pins' power-up word. The logic's outputs are all low then, which is code -20, so the pump sources current until the strobe falls. From the filter's node voltages, with 0.34 pF of VCO load, that brings 0.23 pC by 1.0 ns, 0.30 pC by 1.5 ns and 0.36 pC by 9 ns (4 ns transistor run from the prerun's deck with the pump's nodes saved, hand run 2026-12-22 00:35). At 8.5 ns vctrl stands at 1.263 V instead of the preset 1.180 V, 69 mV above lock, so the loop starts about 11 MHz fast and its edges move about 25 ps a cycle until that charge has gone into C1. In the model the divider stand-in reset its strobe low and the pump followed the pins live, so its filter stayed at the preset.

The second is a lead charge on every pulse. A pulse of width w carries Icp w plus the reset's own charge plus a lead charge that builds with the width. The fit had taken only the slope of the 0.5 and 1 ns pulses and the reset-only charge, so the model left the lead charge out. A pump run with the fit's bias and held vctrl (hand run, 2026-12-22 00:57) gave these charges beyond Icp w and the reset charge of -2.57 fC.

| Width (ps) | Up leads (fC) | Down leads (fC) |
|---|---|---|
| 20 | +1.87 | -1.81 |
| 50 | +4.43 | -3.19 |
| 100 | +6.65 | -3.76 |
| 200 | +8.74 | -3.97 |
| 300 | +9.80 | -3.95 |
| 500 | +10.60 | -3.87 |
| 1000 | +9.88 | -3.53 |

The up side follows 10 fC times 1 - exp(-w / 84 ps) within about 1 fC. While the loop pulls in from 300 ps, each cycle's up pulse so brings about 9 fC that the model lacked.

## What was ruled out

| Suspect | Run | Finding |
|---|---|---|
| Transistor VCO start-up after the tank's kick | band 3 at a held 1.1938 V for 40 ns, the bench's calibration run | 3.48278 GHz over the first 6 ns and 3.48250 GHz at 29 ns, 80 ppm or 0.6 ps a cycle |
| Model oscillator's gain | fit record of the run before | 161.6 MHz/V at lock against 159.0 MHz/V from the transistor calibration |
| Model oscillator's control path and filter | the model's residual against a pulse-by-pulse calculation with the designed filter, Icp and Kvco | the same to 1 ps over the first four cycles, and the model's tank follows its own curve to 0.1 ps a cycle |
| Preset shift in the model | `.ic` lines of both step decks | the model starts 2.1 mV lower, which is its own lock voltage less the transistor one |
| Model's proportional step | one 300 ps up pulse into the transistor pump, filter and band 3 VCO at lock, against the same run without it (hand run, 2026-12-22 01:51) | the transistor edges move 20.9 ps earlier by 48 ns after the pulse, where the model's filter and gain with the pump's 83.9 fC give 24.2 ps, so the transistors' proportional step is the smaller one |

The transistor tank does move 1 to 5 ps a cycle less in the first cycles than its vctrl gives through the static curve, and the single pulse shows the same shortfall of about 13%. The likely cause is that the varactor gates follow a fast vctrl step through their 6 ns bias network. The model has no such lag. This is left in, and it is part of the model's lead over the transistors in cycles 1 to 8.

## Fix

The model now reproduces both charges.

- The divider stand-in of the step runs holds its strobe high through its reset (`RESET_STROBE`), as the transistor divider powers up.
- The model pump latches its DAC code while the strobe is high, as the pump's code latch does, so it holds the power-up word until that strobe ends.
- The pump fit adds pulses of 50 and 150 ps on each side and records `up_lead_fc`, `up_lead_ps`, `down_lead_fc` and `down_lead_ps`: the lead charge of a full pulse, from the intercept of the 0.5 and 1 ns line less the reset charge, and the time it builds over, fitted to the short pulses.
- The model pump delivers the lead charge while one side leads, in three constant-current segments (0 to 1, 1 to 3 and 3 to 5 lead times) that follow the exponential. A state node that built the charge made ngspice back up its time step behind the divider's cosimulation, which stopped the cold case with a time reversal error, so the segments come from delayed digital copies of the lead.

## Figures

Every run below is a hand run on the schematic blocks with the extracted `div2_cml`, as in the clean-clone run. The transistor figures come from the whole transistor settling run, the agreement compares it with the model's step response.

| Figure | Before (commit 7d20015) | After |
|---|---|---|
| `step_agreement_pct` | 21.00 | 6.42 |
| largest difference | +63.0 ps at cycle 19 | -19.3 ps at cycle 6 |
| model's first four steps (ps) | 1.0, 7.5, 8.9, 11.7 | 26.8, 27.4, 21.4, 20.2 |
| transistor's first four steps (ps) | 21.0, 20.1, 17.6, 19.4 | 21.0, 20.1, 17.6, 19.4 |
| model's mean over the last 32 cycles (ps) | 45.8 | 22.5 |
| `lock_phase_error_ps` | 23.75 | 23.75 |
| `settle_drift_ps` | 2.06 | 2.06 |
| `settle_flatness_ps` | 2.35 | 2.35 |
| `settle_residual_rms_ps` | 3.16 | 3.16 |

Before is `python3 benches/loop.py --bench loop --corner tt --parallel 2 --settle-only --folder build/runs/agree-tt --netlist div2_cml=build/extracted/div2_cml.spice`, ended 2026-12-22 00:50 UTC. After is the whole bench, `python3 benches/loop.py --bench loop --corner tt --parallel 1 --folder build/runs/agree-tt-after --netlist div2_cml=build/extracted/div2_cml.spice` at commit 20d76d4, ended 2026-12-22 02:01 UTC, whose short runs also gave 0 count errors and 0 sign errors in 20 cycles.

Each part of the fix, run as the model's step alone against the transistor residual of the run before (hand runs, 2026-12-22 00:37 to 01:27):

| Model | Agreement (%) | Largest difference |
|---|---|---|
| as before | 21.00 | +63.0 ps at cycle 19 |
| power-up strobe and code latch | 11.41 | +34.2 ps at cycle 21 |
| and the lead charge | 6.44 | -19.3 ps at cycle 6 |

What is left is the model leading by up to 19 ps in cycles 2 to 8, where its power-up strobe lasts 1.17 ns against the transistors' 1.04 ns and its tank has no varactor lag, and lagging by up to 17 ps near cycle 21.

## Effect on the model bench

The lead charge changes the model loop in every case, because the DAC cancels the MASH's Icp w but not the lead charge, which differs by the sign of each cycle's pulse. The power-up strobe is set in the step runs only. Bandwidth, margin and jitter come from the fit's currents and gains alone and do not move.

| Figure (model) | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| `lock_time_us` | 8.01 | 8.01 | 10.17 | 10.17 |
| `track_error_ppm` | 117.7 | 181.9 | 112.7 | 296.6 |
| `spread_depth_pct` | 0.5011 | 0.5011 | 0.5017 | 0.5014 |
| `bw_min_mhz`, `bw_max_mhz` | 1.318, 2.074 | 1.318, 2.074 | 0.994, 1.914 | 0.994, 1.914 |
| `pm_min_deg` | 63.1 | 63.1 | 62.3 | 62.3 |
| `rj_ps` | | | 0.878 | 0.878 |

These are hand runs of `python3 benches/loop.py --bench model --corner CORNER --parallel 1 --netlist div2_cml=build/extracted/div2_cml.spice`, before at commit 7d20015 (ended 01:04 and 01:13 UTC) and after at commit 20d76d4 (01:36 and 01:47 UTC).

The spread tracking row was over its 100 ppm before this change and is further over it now. Its note is "Spread tracking and the pump's lead charge".
