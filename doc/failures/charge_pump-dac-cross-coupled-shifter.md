# Charge pump shifters with cross-coupled loads left the code 0 offset following vctrl

The third rebuild (hand runs, 2026-12-21 20:20 to 20:40 UTC, `build/var/cp_v5.spice`, `cp_v6.spice`) replaced the rppd loads of the clamped shifters by cross-coupled hv pmos (10 and 12 um, then 6 and 8 um), so each switch gate swings from 0 V to avdd with no static current: on level at ground, off level at avdd, as M3 and M4 ask.

| Figure (tt) | With speed-up capacitors | Without | Target |
|---|---|---|---|
| Code 0 offset at 0.4, 0.8, 1.25, 1.7, 2.1 V (LSB) | -4.0 at 1.25 V; -3.85 at 0.4 V and -2.40 at 2.1 V in a one-strobe deck (`diag4-v5*`) | 2.71, 1.87, 1.17, 0.79, 0.92 | within 0.5 |
| Reset charge, worst (fC, window of the first bench) | 35.2 | 33.0 | 6 |
| Up/down mismatch, worst (%) | 0.07 at 1.25 V | 1.03 | 2 |
| Sign split, size split (%) | 0.18, 0.06 at 1.25 V | 0.16, 0.12 | 1 |
| Run | `build/runs/pump/v5-tt` (1.25 V only) | `v6-tt` | |

A load that must be overpowered slows the falling edge, and the rising edge still waits for the other side to fall, so both edges take about 0.4 ns. Without capacitors the switches make before they break and the fixed source's drain holds, but the charge at code 0 falls from 2.7 LSB at 0.4 V to 0.8 LSB at 1.7 V: the fixed switch turns on when its gate passes its source less a threshold, and its source follows vctrl, so the switching instants move with vctrl. A DC run with the strobe held high puts only 0.3 LSB of that in the mirror itself (+1.6% at 0.4 V, -1.8% at 2.1 V, `build/runs/pump/dc-v6-*-tt`).
