# Charge pump offset-binary DAC leaves a code 0 offset at fast

The sixth DAC design makes every code's charge from one kind of unit. The logic drives the pins with the code in six-bit two's complement (`dac_sign` the top bit), the pump sinks 32 + code units from vctrl through the strobe, and a fixed 32-unit source, twice the up source on the balanced gate, gives 32 units back in every strobe. Each of the six sink bits repeats one unit through the multiplier: a tenth of the down sink's fingers, a steering pair at the down pair's density into vctrl or the dummy node, a NOR for the on gate, a NAND for the off gate and a bit inverter. The units never stop, so a unit's common node holds its voltage whatever the code. A 31-unit source behind a cascode at a copy of the shifter's on level feeds the dummy node, so that the balance loop still matches up against down.

On the pump bench (schematic) no code has the wrong sign at any corner, and the sign and size splits are within 2% at tt, slow and fast. The miss is the code 0 offset at fast.

| Corner | Sign split | Size split | Gain over the window | Code 0 offset | Up/down mismatch | Run folder |
|---|---|---|---|---|---|---|
| tt | 0.71% | 0.42% | 0.967 to 1.010 | 0.42 to 1.49 LSB | 1.07% | `build/runs/dac/v10-tt` |
| slow | 1.48% | 1.69% | 0.975 to 1.047 | -2.20 to 0.21 LSB | 4.64% | `build/runs/dac/v10-slow` |
| fast | 0.56% | 0.26% | 0.946 to 1.009 | -3.40 to -1.39 LSB | 0.74% | `build/runs/dac/v10-fast` |

Over the three corners the gain spans 0.946 to 1.047, within 5.1% of the trim of 16 (gain 1), so the default trim stays at 16. The code 0 offset, the fixed source against the 32-unit bit, reaches -3.4 LSB at fast and 0.4 V, over the 2 LSB aimed for, so at fast the loop sees about 120 ps of static phase offset from it; it follows the shifter's edges against the NOR and NAND edges and was not trimmed. The earlier pump's mismatch at slow was 3.3, 3.7 and 2.8% at 1.25, 0.4 and 2.1 V (`build/runs/dac/base-slow`), against 3.9, 3.2 and 4.6% here; at DC the noise budget's operating point gives 1.4% at slow, so most of it is the balance loop moving during the bench's 3 ns held pulses.

Large codes split by sign as the square of the code, which fits the sink units' gate line dipping with the number of units that switch, and small codes give a few percent more than large ones at slow. Both follow the strobe lines: their edges move by about a picosecond with the set of enabled gates, and 32 or more units conduct in every strobe, so a picosecond is 0.06 LSB. With the strobe tree at a third of its present widths (the branch's sizes) the splits at slow were 2.32% and 3.57%, at two thirds 1.61% and 2.03% (`build/runs/dac/v7-slow`, `v8-slow`); at two thirds fast_hot gave 0.33% and 0.63% and slow_cold 1.56% and 1.58% (`v8-fast_hot`, `v8-slow_cold`). The wider tree loads the strobe pin with 45 um of gate against 20 um before.

These were found on the way and are fixed in the design, the bench or the model:

- The first bench gave sign splits of 3.7% (gate inverters powered from the bit rails) and 6.3% (NOR and NAND) at tt and 1.25 V. The held up and down pulses leave the balance loop moving the balanced gate by about 0.08 mV a cycle for the rest of the run, and the fixed source hangs on that gate, so the charge at code 0 drifted by 0.02 to 0.03 LSB a cycle and each later code gained more. The pump bench and the model's pump fit now put a code 0 cycle on either side of each code and measure the code against the two.
- The idle and reset windows of the pump bench opened 0.3 ns after the divider edge, inside the DAC's code 0 strobe, which lasts to about 0.45 ns, and the reset charge read -24 to -40 fC. They now open at 0.6 ns, and the reset charge is back at -11 fC at tt.
- A NAND without its parallel bit device left a clear bit's off gate floating through the strobe, and code -1 then gave 1.23 LSB at tt. The device is back.
- A copy of the shifter's on level from its tail current alone sat 0.24 V low at tt and 0.6 V low at slow, because the shifter's tail runs short of headroom; the balance source then saw more drain voltage than the fixed source, and the mismatch at slow and 2.1 V reached -16%. The copy now repeats the shifter's on device with its gate at dvdd and hangs from the shifter's own top node, and the two sources' drains agree within 5 mV at all three corners.
- The model's pump fit and the noise budget's charge run drove the strobe pin through 1 kohm and 500 ohm. The wider strobe tree made those edges slow, and the fit read a DAC gain of 0.904 at tt against 0.99 on the pump bench. Both now drive the pin through a copy of the divider's strobe buffer, as the pump bench does, and the fit reads 0.992.
- The noise budget held the DAC at code 8 for its noise state. With this DAC a held nonzero code leaves the dummy node unbalanced at DC, and that operating point gave 10.5 nA/rtHz at 10 kHz and 6.2 ps of random jitter at slow (`build/runs/dac/model-slow`); at code 0 the DAC state gives 0.30 nA/rtHz (`build/runs/dac/pn0`). The budget now takes code 0 for every strobe.

In the model bench (schematic pump, trim 16, hand runs of `benches/loop.py --bench model`) the jitter row is met at slow and the tracking row only at fast:

| Corner | Random jitter | MASH after cancellation | Pump | Spread tracking | Run folder |
|---|---|---|---|---|---|
| tt | not estimated | | | 114.1 ppm (band edge case; cold 65.7) | `build/runs/dac/model10-tt` |
| slow | 1.37 ps | 0.31 ps (4.78 uncancelled) | 1.20 ps | 109.8 ppm (band edge case; cold 86.6) | `build/runs/dac/model10-slow` |
| fast | not estimated | | | 74.9 ppm | `build/runs/dac/model10-fast` |

The pump's share of the jitter is now the largest, because 64 units conduct in every strobe whatever the code. The worst tracking at tt and slow is the band edge case, with the triangle's bottom at 0.43 V at tt and 0.81 V at slow; the DAC's gain there differs by 1 to 3% from that at 1.25 V on the pump bench, which the fit, taken at vmid, does not carry into the model, so the band edge case was not traced to the DAC.

The noise budget's DAC charge table swept the codes from -31 to 31 in one run; with this DAC each code leaves its units in the dummy node, so the sweep carried the dummy node far from vctrl. The codes now alternate in sign with a code 0 between them, as on the pump bench.

The pump has 190 PSP instances against 139, so the loop deck has 574 against 523 (9.8% more). A 10.5 ns piece of the whole loop (tonal_sweep with fixed codes, the loop's time step) cost 0.95 and 1.04 times the earlier pump's CPU in two hand runs with 190 instances (`build/runs/dac/cost5-*`, `cost4-*`), and 1.07 and 1.13 with earlier versions of 183 and 189 instances (`cost3-*`, `cost2-*`); the machine was shared, so these differ by more than the circuits do. The ten-cycle transistor runs at tt (`benches/loop.py --bench loop --corner tt --short-only`, `build/runs/dac/loop-short-tt`) gave no count or sign error over 20 cycles, with the logic driving the pins in two's complement and the strobe tree at two thirds of its final widths, and took 227 and 245 s of CPU for the lead and lag runs, against 250 s for the lead run in CI-1221 on the earlier pump. The whole transistor settling run was not run with this pump.

To finish the pump you would move the fixed source's edges to the units' edges, so that the code 0 offset stays within 2 LSB at fast, and check the code timing against the strobe on transistors, because the DAC has no code latch: its bits must hold until the strobe tree's inverse line rises, about 0.2 ns after the divider edge at tt, and the loop deck's logic changes them about 0.3 ns after it. The tracking row at tt and slow then waits on the band edge case.

## In the whole loop

The design went through one clean-clone run, CI-1600 (2026-12-21 16:00, commit 86f96c6, with the behavioural settling runs lengthened to 600 ns), which ended SIGNOFF FAIL. Met there: jitter 1.365 ps at slow, lock time, bandwidth and margin at slow and fast, the ten-cycle runs (0 count and 0 sign errors at every corner), the behavioural settling runs at slow and fast (39.7 and 44.2 ps, drift 10.95 and 0.91 ps), the spur (worst -62.3 dBc, against -76.5 before) and the logic. Missed:

| Figure | Value | Limit |
|---|---|---|
| Lock phase error, whole transistor run at tt (420 ns) | 142.0 ps | 100 ps |
| Drift over its last 32 cycles | 21.1 ps | 20 ps |
| Model, band-edge case at tt | clk_en low at the end, no figures at tt | locked |
| Spread tracking at slow | 107.6 ppm | 100 ppm |

At 500 ns the behavioural settling run at slow had drifted 25.0 ps (hand run, two-thirds strobe tree), recovering from an undershoot to -38 ps that the earlier pump did not show. The design was taken back out of `circuits/`; commit 86f96c6 holds it. To bring it back you would find the static offset at tt on transistors (the code 0 charge, the fixed source following the balanced gate) and the band-edge case's loss of lock near 0.43 V at tt.
