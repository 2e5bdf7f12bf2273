# Random jitter over 1.5 ps once the pump's lead charge is counted

The noise budget built each cycle's charge in the MASH residue as the pump current times the pulse width. The pump fit already measured a lead charge beyond that, and the loop model carried it, but the budget did not read it, so `jitter_rms` gave 0.87 ps at slow.

With the lead charge in every MASH residue, the budget at slow gives 1.79 ps against 1.5 ps. The run was a hand run of the fit and the noise budget at slow on commit 0591d2e with the budget change, extracted `div2_cml`, every other block schematic (2026-12-22 20:24 to 20:30 UTC, 373 CPU s).

| Line | Without the lead charge (ps) | With it (ps) |
|---|---|---|
| MASH residue | 0.31 | 1.46 |
| Folding by the up/down ratio | 0.21 | 0.67 |
| Total | 0.87 | **1.79** |
| VCO, pump, DAC, bias, filter | 0.18, 0.45, 0.51, 0.34, 0.11 | the same |

The fit gave +22.9 fC over 100 ps for an up-leading pulse and -3.8 fC over 29 ps for a down-leading one. The MASH sets the sign of every cycle's pulse, so the lead charge adds about 11 fC rms a cycle that follows the MASH sequence, is not noise shaped, and is not cancelled by the DAC.

Cause. Through the detector at slow, the pump's up switch needs about 300 ps to turn fully on: its gate falls from avdd through the level shifter's hv nmos, driven at 1.14 V, while the off switch's gate rises through its rppd load, so both switches are partly off together and the up source's drain rises by about 0.2 V. The detector's reset pulse lasted 180 to 260 ps, so a reset pulse ended before the up switch conducted, and the charge stored on the source's drain went to the dummy node. A pulse wider by 100 ps or more turns the switch on and delivers that charge into vctrl. With the reference through its pad and vctrl held at vmid, the leading side's pulses carried +14 fC (up) and -19 fC (down) beyond their current times width at slow, +8 and -11 fC at tt.


Fix. A delay in the detector's reset, 8 squares of rppd into 30 fF and three inverters, stretches every pulse to 730 ps at slow, 490 ps at tt and 350 ps at fast, so both switches turn fully on in every cycle. The lock window's delay grows with it and still reads 1.0 to 1.3 ns of phase at fast. The down switch's input gates now hold it on a little longer, against the up switch's late turn-off through its rppd load.

Lead charge through the schematic detector, pump and bias, the reference through 50 ohm and the pad, the route loads, vctrl held at vmid, DAC pins at code 0 (hand runs of commit c29276e, 2026-12-22 21:40 UTC, whose down gates differ from the final ones only in their turn-off, which the lead charge does not see). Each figure is the charge of a cycle beyond an aligned cycle's, and the lead is the intercept of the 0.4 to 1 ns widths.

| Corner | Divider late by 50, 100, 200, 400, 700, 1000 ps (fC) | Early by the same (fC) | Lead up, down (fC) | Before the fix (fC) |
|---|---|---|---|---|
| slow | +11.4, +23.1, +46.2, +92.2, +160.5, +228.7 | -12.2, -23.9, -46.4, -91.4, -159.0, -226.7 | +1.3, -1.3 | +14.2, -18.8 |
| tt | +12.4, +25.2, +50.9, +101.8, +177.7, +253.9 | -13.0, -25.5, -50.3, -100.4, -175.7, -251.2 | +0.3, +0.2 | +8.0, -11.3 |
| fast | +14.0, +28.1, +56.7, +113.3, +198.1, +283.8 | -13.2, -26.8, -54.6, -110.7, -195.0, -279.6 | -0.6, +1.9 | +4.9, -9.2 |

The down gates were sized twice. A first sizing (1 um NOR pull-down, 2 um NAND pull-up) gave the pump bench's reset pulse -9 to -2 fC at tt, but the loop then found its zero-charge point at +71 ps at slow and settled there at 118 ps, over the 100 ps of the settled row (hand `signoff run` of commit fa07aeb, 21:15 UTC). The loop at slow carries about 14 fC a cycle of sink charge that the pump bench's reset pulse does not show, which the lead charge had hidden by taking up any phase of 20 ps or more. The final sizing (1.5 um and 3 um) adds 14 fC to the reset pulse at slow, 7 fC at tt and 3 fC at fast. The first sizing is kept as `noise-budget-lead-charge-first-down-gates.patch` beside this note.

With the fix, in the hand `signoff run` SO-2151 (commit 9afd4c2, 2026-12-22 21:51 UTC). The lead charge, jitter and tracking are model figures, the others schematic, all with the extracted `div2_cml`:

| Figure | tt | slow | fast |
|---|---|---|---|
| Fitted lead charge, up and down (fC) | +0.37, +0.05 | +1.23, -0.08 | -0.40, +0.21 |
| Random jitter (ps), MASH line (ps) | | 1.03, 0.32 | |
| Spread tracking (ppm) | 73.7 | 87.6 | 73.9 |
| Transistors' zero-charge point (ps) | -1.0 | +32.7 | -11.1 |
| Settled phase error (ps) | 46.3 | 77.2 | 31.7 |
| Reset charge, worst of five vctrl levels (fC) | 4.4 | **54.2** | 2.6 |

The longer pulse costs noise and reset charge. At slow the pump and bias lines of the jitter rise from 0.45 and 0.34 ps to 0.66 and 0.44 ps. The reset pulse's charge rises with vctrl at slow, from 15 fC at 0.4 V to 54 fC at 2.1 V, because the up switch turns off late where its source sits near avdd. That row was missed before too (15.3 fC at slow in CI-0335) and stays in `signoff/pending`.
