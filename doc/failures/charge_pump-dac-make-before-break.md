# Charge pump with make-before-break shifters still misses its reset charge, code 0 offset and hot leakage

This is the pump in `circuits/` (commits d85e014, 7349d74 and the one that removed the bit inverters). It keeps the K = 20 offset-binary DAC of `charge_pump-dac-k20-starved-shifters.md` and changes the switch drive and the bench:

- The up and fixed-source shifters are an hv nmos pair pulling rppd loads from avdd, with no speed-up capacitor. The on side sits at its device's triode drop (about 0.1 V), the off side at avdd (M3, M4). Each gate falls fast through its nmos and rises over about a nanosecond through its load, so a switch always turns on before its partner turns off, and the fixed source's drain holds within about 0.1 V through the strobe.
- The fixed source and its mirror diode are 1.5 times wider and its switches 30 um, for headroom at vctrl 2.1 V at slow.
- The preset buffer reaches vctrl through an hv pass gate opened by cal; joined directly, its output stage leaked about 13 nA into vctrl at fast_hot and 0.4 V (`build/runs/pump/diag4-v9fh-fast_hot` against `diag4-v9npfh-fast_hot`).
- The latch's delay capacitor is emptied by its own device while `strobe_t` is high, so the latch opens at the same time after every strobe (563 ps fast, 796 ps tt, 1,119 ps slow).
- The down on gate's pmos stack is 12 um against 16 um, which moves the reset charge by about +7 fC at every corner (one-pulse deck, `build/runs/pump/diag5-v14*`).
- The bench's idle window opens 2.2 ns after the edge, and the reset charge is the charge after edge 6 less that of the same window after edge 7.

Pump bench, schematic, five control voltages, default trim 18 (2026-12-21, 21:13 UTC):

| Figure | tt | slow | fast | `fast_hot` | Target |
|---|---|---|---|---|---|
| Up/down mismatch, worst (%) | 1.26 | **2.43** | 1.59 | **2.34** | 2 |
| pgate from the nearer rail, least (V) | 0.77 | 0.71 | 0.78 | 0.62 | off the rails |
| Idle current into vctrl, worst (nA) | 5.6 | **15.8** | 3.6 | 6.5 | 10 hot |
| Reset charge, worst (fC) | **7.0** | **11.8** | **6.8** | **11.3** | 6 |
| Code 0 offset, worst (LSB) | 0.37 | **0.90** | **1.40** | **0.72** | 0.5 |
| Gain error at trim 18, 0.8 to 1.7 V (%) | 1.97 | 2.12 | 2.49 | 1.89 | 3 |
| Gain error at trim 18, 0.4 and 2.1 V (%) | 1.66 | 3.22 | 2.17 | 1.53 | 8 |
| Sign split, size split (%) | 0.26, 0.05 | 0.36, 0.06 | 0.23, 0.04 | 0.36, 0.17 | 1 |
| Wrong-signed codes | 0 | 0 | 0 | 0 | 0 |
| Icp after 16 strobes of code 17 (%) | -2.1 | -1.4 | -2.5 | -1.8 | |
| Run | `build/runs/pump/v14-tt` | `v14-slow` | `v14-fast` | `v14-fast_hot` | |

The DAC's gain and both splits now hold at every corner, and the gain spans 0.953 (slow) to 1.009 (fast), so the logic's default trim should be 18, which puts every code within 2.5% over the lock window and within 3.2% at its ends. What is left:

- The reset charge moves with vctrl by 9 to 21 fC at each corner (slow: -8.4 fC at 0.8 V, +11.8 fC at 2.1 V). At low vctrl the up switch is saturated and its source sits one threshold above its gate, so it conducts only once its gate is close to its on level, late in the fall; at high vctrl it is in triode and conducts early. The down gate's delay only moves the whole range.
- The code 0 offset follows the same mechanism in the fixed source: 1.40 LSB at fast and 0.4 V, -0.90 LSB at slow and 1.25 V; every other level is within 0.62 LSB.
- Up against down grows to 2.3 to 2.4% at 2.1 V at slow and fast_hot, with pgate 0.7 V from its rail; below 2.1 V every corner is within 1.2%.
- The idle current at slow is 12.6 to 15.8 nA at 0.4 to 1.25 V and under 3.4 nA above. Both switch gates sit at avdd in the window, slow_cold gives 10.8 nA at -40 C and fast_hot only 6.5 nA, and the figure falls between the code 0 cycles 8 and 9, so it looks like the pump still settling 16 ns after its start rather than junction leakage (`build/runs/pump/diag6-slow`, `doc/crossings.md`).
- Right after the bench's 16 strobes of code 17 (next point), the idle current reads -0.11 to -0.40 uA out of vctrl at 1.25 V (`idle_late` in the logs, every corner and crossing), about 0.1 LSB a cycle; it was not traced, and the MASH never holds one code that long.
- After 16 strobes of code 17 Icp is 1.4 to 2.5% lower: the dummy node takes 17 units less charge in each such strobe, the follower holds it with a small offset, and the balance loop moves pgate. Separate gate lines (M5) removed the down sink's share of this.

Variants on the way that did worse, all hand runs at 2026-12-21 20:45 to 21:05 UTC:

| Variant | Result | Run |
|---|---|---|
| A 100 fF capacitor on the up switch's on gate alone and 55 fF on the fixed switch's | reset charge -36 to -39 fC and code 0 offset -2.3 to -4.2 LSB at slow: the capacitor's step at turn-off still reaches the switch | `build/runs/pump/v10-slow`, `v10-fast_hot` |
| As above with the fixed switches 40 um and the up switches 24 um | code 0 offset -6.2 to -6.7 LSB at slow | `v11-slow`, `v11-fast_hot` |
| The down on gate's pmos at 10 um | reset charge moved by +13 fC, to +11 fC at 1.7 V at tt and slow | `diag5-v13*` |

The pump has 215 PSP instances against 190 in commit 86f96c6 (the latch's transmission gates 12, its timing 11, the fixed source's replica 3, the preset's pass gate 2, three fewer in the shifters), so a loop deck of about 570 instances grows by about 4.4%. An earlier version had 12 more, inverters that gave each bit's NAND a static true level; with the NANDs on the latch's held node every figure at tt, slow, fast and fast_hot moved by 0.06% or less (`build/runs/pump/v15-*` against `v14-*`), and the crossings above were run on that earlier version.

The fault patch `tests/faults/dac_bit1_cell_count.patch` leaves bit 1's cell at one unit. On the pump bench at slow it takes the gain from 0.953 to 0.973 to 0.494 to 1.931, the sign split from 0.38% to 31% and the size split from 0.07% to 14%, and leaves the code 0 offset at 0.90 LSB (`build/runs/pump/fault15-slow` against `v15-slow`).
