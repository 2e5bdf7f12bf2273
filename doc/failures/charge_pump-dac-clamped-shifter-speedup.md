# Charge pump shifters with clamped levels broke before make through their speed-up capacitors

The second rebuild (hand runs, 2026-12-21 20:09 to 20:35 UTC, `build/var/cp_v2.spice` and `cp_v3.spice`) gave the up and fixed-source shifters the levels that M3 and M4 ask for: each side is an hv nmos that pulls its switch gate to its own triode drop, about 0.2 V, against an rppd load from avdd (2.9 kohm, later 3.9 kohm), so the off side carries no current and sits at avdd. The speed-up capacitors of the base (11 and 15.5 um cmim) were kept.

| Figure | tt | slow | `slow_fast_passives` | Target |
|---|---|---|---|---|
| Code 0 offset over 0.4 to 2.1 V (LSB) | -3.2 to -7.8 | -8.2 to -13.5 | -9.4 to -10.0 | within 0.5 |
| Up/down mismatch, worst (%) | 1.58 | 6.12 | 6.74 | 2 |
| Reset charge, worst (fC, window of the first bench) | 33.6 | 39.3 | 43.3 | 6 |
| Sign split, size split (%) | 0.27, 0.27 | 0.40, 0.18 | 0.48, 0.08 | 1 |
| Run | `build/runs/pump/v2-tt` | `v2-slow` | `v2-slow_fast_passives` | |

With a 2.3 V swing the capacitor on the side that turns off lifts its gate by about 1 V at once, while the side that turns on still has to be pulled down by its hv nmos, whose 1.2 V of gate drive gives it about 1 mA against the load. For some 100 ps both switches are nearly off, the fixed source's drain climbs at tt from 1.61 V at idle to 1.78 V on average through the strobe (`build/runs/pump/diag-v2-tt`), and to 1.86 V at its peak with the cross-coupled loads of the next note (`diag3-v5-tt`), and the charge stored on that large node leaves later through whichever switch is on. At the end of the strobe that is the dummy node's switch, so the fixed source delivers several units less than 20. The slow load also left the switch turning off over about a nanosecond, which the first bench's idle window read as 0.6 to 2 uA into vctrl.

Two variants on the way did no better:

- A current-mode pair on its tail with loads from avdd and a clamp device gated at dvdd (`cp_v7.spice`) starved its tail with the on level at 0.81 V, above the clamp's 0.37 V, so the clamp never acted (`build/runs/pump/diag-v7-tt`).
- Cross-coupled pmos loads, which give 0 V and avdd exactly, are in `charge_pump-dac-cross-coupled-shifter.md`.

Without speed-up capacitors the same rppd shifter turns on fast through its nmos and off slowly through its load, so each switch makes before its partner breaks and the fixed source's drain holds within 0.1 V; that is the design that followed (`charge_pump-dac-make-before-break.md`).
