# Charge pump K = 20 DAC on the starved-tail shifters leaves a code 0 offset at slow and fast

This is the first rebuild of the offset-binary DAC (commit ead67be, 2026-12-21). The logic drives the six pins with the unit count u = code + 20 (`dac5` the bit of weight 32), so u units of one nmos kind sink from vctrl in each strobe and the rest from the dummy node, and a fixed source gives 20 units back. Against the design of commit 86f96c6 it adds:

- a code latch on the six pins, a transmission gate in front of each bit inverter, open only while both `strobe_t` and a copy of it delayed through an rppd and cap_cmim pair are low;
- the DAC units on a gate line of their own (`unit_gate`, its own rppd and 2 pF from the bias diode), so the down sink keeps `pump_gate` to itself (M5);
- the fixed source biased from the units' line: a 4-unit nmos replica on `unit_gate`, its drain held near the cells' 0.3 V by a device gated at dvdd, into a pmos diode that the 20-unit source mirrors five times;
- a balance source of 43 units on `pgate`.

The level shifters were still the starved-tail ones of the base. Pump bench (schematic, 0.4, 0.8, 1.25, 1.7 and 2.1 V, trim 16):

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| Up/down mismatch, worst (%) | 1.62 | 2.31 | 1.45 | 2 |
| Code 0 offset, worst (LSB) | 0.93 | 3.65 (2.1 V) | 2.66 (0.4 V) | 0.5 |
| Reset charge, worst (fC) | 10.7 | 4.3 | 2.1 | 6 |
| Idle current into vctrl, worst (nA) | 92 | 609 | 183 | 10 |
| Gain error over 0.8 to 1.7 V (%) | 0.56 | 2.12 | 0.33 | 3 |
| Gain error at 0.4 and 2.1 V (%) | 2.40 | 3.16 | 3.75 | 8 |
| Sign split, size split (%) | 0.26, 0.14 | 0.35, 0.05 | 0.21, 0.02 | 1 |
| Wrong-signed codes | 0 | 0 | 0 | 0 |
| Icp after 16 strobes of code 17 (%) | -2.1 | +0.2 | -2.6 | |
| Latch opens after strobe falls (ps) | 230 | 307 | 182 | at least 350 |
| Run | `build/runs/pump/v1b-tt` | `v1b-slow` | `v1b-fast` | |

The splits and the gain were met at every corner, so one unit kind for every code does what M1 asked. Three things stopped this version:

- The code 0 offset follows the shifter. The fixed source's switches turn on and off through the current-mode shifter while the units turn through NOR and NAND gates, and the fixed source's drain sits near 2.1 to 2.3 V, so its charge moves with vctrl and corner by up to 3.65 LSB. A DC run with the strobe held high put the mirror itself within 0.8% of the 20 units at tt (0.16 LSB), so the offset is in the edges (`build/runs/pump/dc-v1-tt`).
- The idle figures were taken in a window that opened 0.6 ns after the edge, which still held the end of the code 0 strobe. The bench now opens it 2.2 ns after the edge and takes the reset charge against the same window one cycle later, where only the detector's reset pulse differs.
- Lengthening the latch delay's RC from 3.1 kohm and 100 fF to 6.2 kohm and 154 fF shortened the latch's hold from 553 ps to 230 ps at tt, because the capacitor no longer emptied within the 571 ps strobe. The delay now has a device that empties its capacitor while `strobe_t` is high.

The M3 and M4 fixes were still to do, so the hot leakage (M4) and the crossings (M3) were not run on this version.
