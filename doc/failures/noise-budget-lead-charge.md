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

