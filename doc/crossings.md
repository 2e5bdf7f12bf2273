# Corner crossings

The slow and fast sign-off corners move every device type, the temperature and the supplies together. The slow corner puts slow transistors and slow passives in a hot junction at low supply, and the fast corner puts fast devices in a cold junction at high supply. The specification's ranges allow other pairings, because both supplies may sit anywhere within 5% of 2.5 V and 1.2 V while the junction runs from -40 to 125 C and each device type takes its own corner. A block that depends on one of the usual pairings, such as a slow edge that only ever meets a hot junction, passes the corners and fails at a crossing. Each block's shortest bench has therefore been run once, outside CI, at the four crossings below.

| Crossing | MOS (lv and hv) and diodes | HBT | rppd and cap_cmim | Junction (C) | vdd (V) | avdd (V) |
|---|---|---|---|---|---|---|
| tt (corner) | tt | typ | typ | 27 | 1.20 | 2.500 |
| slow (corner) | ss | wcs | wcs | 125 | 1.14 | 2.375 |
| fast (corner) | ff | bcs | bcs | -40 | 1.26 | 2.625 |
| `slow_cold` | ss | wcs | wcs | -40 | 1.14 | 2.375 |
| `fast_hot` | ff | bcs | bcs | 125 | 1.14 | 2.375 |
| `slow_fast_passives` | ss | wcs | bcs | 125 | 1.14 | 2.375 |
| `fast_slow_passives` | ff | bcs | wcs | -40 | 1.26 | 2.625 |

Each crossing is a model header in `benches/corners/`, written like the corner headers, so you use it wherever a corner name is taken: `benches/run_deck.sh slow_cold benches/pfd.sp` or `python3 benches/divider.py --corner fast_hot`. The crossings keep the HBT with the MOS corner, as the sign-off corners do, and swap only the passives against both.

## Running the crossings

`make crossings` runs `benches/crossings.py`, which puts each bench's deck with the crossing's header after its title, runs it with one thread, three benches side by side, and writes the deck, its log and `result.json` into `build/runs/crossings/CROSSING/BENCH/`. Every bench that holds `div2_cml` uses its extracted netlist, `build/extracted/div2_cml.spice`, as CI does, so the make target extracts it first. The script then tables every figure against its budget in `build/runs/crossings/summary.md`. The `divider_chain` bench runs only when you name it (`--benches divider_chain`), because with its real loads one run takes about 47 CPU minutes at `slow_cold`, and `divider` and `div2` cover the same blocks.

| Option | Effect |
|---|---|
| `--crossings slow_cold,fast_hot` | header names under `benches/corners/`, corners included (`tt`, `slow`, `fast`) |
| `--benches vco,pfd` | benches by the names in the tables below |
| `--jobs 3` | ngspice runs side by side |
| `--keep` | runs only the benches that have no result at that crossing yet |
| `--summary-only` | tables the results already in the folder, judged again from their logs |
| `--no-mend` | no mended run after a failed bench |
| `--schematic` | `div2_cml` from its schematic |

A bench that crashes, stops on an error line or leaves a figure unprinted is recorded as such, and the script exits non-zero when any run failed, any figure is missing or any figure misses its budget. With the design as it stands it therefore ends in error. Where the `mmd`, `divider_chain` or `charge_pump` bench fails, the script runs it once more with `.options rshunt=1e12` (bench names ending in `_rshunt`), which gives nodes that only leakage sets a DC path; the tables show both runs.

| Block | Bench | What it checks |
|---|---|---|
| `vco` | `vco` (`benches/vco.sp`) | coverage, overlap, Kvco over the lock window, swing and stress |
| `charge_pump` | `charge_pump` | currents, mismatch and DAC charge at vctrl 0.4, 1.25 and 2.1 V, calibration preset |
| `div2_cml` | `divider` (`benches/divider.py`, 24 cases of 15 cycles) | edges added or dropped on the transistor VCO |
| `div2_cml` | `div2` (`benches/div2_cml.sp`) | least swing that divides at 4.1 GHz |
| `cml2cmos` | `divider_chain` | edge count and duty cycle from a tank-like source into the real loads |
| `mmd` | `mmd` | count of every modulus change over 12 to 16, strobe timing |
| `out_buffer` | `out_buffer` | runt pulses around enable, edges into 200 fF |
| `pfd` | `pfd` | transfer from -2 to 2 ns, reset pulse, lock-window flag |
| `bias` | `bias` | currents, vmid, Icp times R1 over temperature |
| `loop_filter` | `loop_filter` | component values, crossover and margin at three Kvco values |

## Results

Every figure below is a schematic figure from `benches/crossings.py`, run on 2026-12-21 in `build/runs/crossings`, with the extracted `div2_cml` wherever a bench holds it (`vco`, `divider`, `div2`, `divider_chain`). The Run row gives the UTC start of the bench's run that day. Corner columns marked CI-0620 come from that `signoff run`, on the same netlists. Bold figures miss their budget. A budget given at typical (power) is judged at tt only. Kvco is held to its 165 MHz/V design value within 20%.

### VCO

The VCO was reworked while the crossings were run (band step 1.6% instead of 2.4%, reshaped varactor slices, `doc/failures/vco-bandwidth-band-step.md`), and its bench was run again at every crossing on the reworked design (`benches/crossings.py --benches vco`, 2026-12-21, 11:05 to 11:16 UTC). The corner figures of the reworked VCO are in the README's results table.

| Figure | Budget | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|
| Coverage, low end (GHz) | at most 3.42 | 3.073 | 3.328 | 3.350 | 3.056 |
| Coverage, high end (GHz) | at least 3.58 | 3.660 | 3.952 | 3.961 | 3.656 |
| Least band overlap (%) | at least 20 | 75.0 | 79.6 | 77.5 | 77.3 |
| Least Kvco over the lock window (MHz/V) | at least 132 | 161 | 145 | 133 | 171 |
| Greatest Kvco over the lock window (MHz/V) | at most 198 | **201** | 178 | 195 | 190 |
| Least Kvco over the drift window (MHz/V) |  | 70 | 60 | 62 | 96 |
| Least tank swing a side (V) | at least 0.075 | 0.158 | 0.202 | 0.179 | 0.167 |
| Greatest Vce (V) | under 1.6 | 1.50 | 1.34 | 1.53 | 1.46 |
| Bank switch oxide, peak (V) | at most 1.32 | 1.16 | 1.16 | 1.16 | 1.27 |

Every crossing covers 3.42 to 3.58 GHz, and overlap never falls under 74%. Kvco misses once among the crossings. Slow models at -40 C give 201 MHz/V at the top of the lock window, 1.7% over, and the corners tt and slow reach 204 and 212 MHz/V there too (CI-1223). Fast models at 125 C and low supply now give 145 MHz/V at the bottom of the window, where the earlier design gave 111 MHz/V. The least Kvco over the wider drift window falls to 60 to 96 MHz/V at every crossing, so the drift window is not reached anywhere (the open item on the drift window).

### Charge pump

The pump was rebuilt after the first crossing runs (the K = 20 offset-binary DAC with make-before-break shifters, `doc/failures/charge_pump-dac-make-before-break.md`), and its bench now measures at vctrl 0.4, 0.8, 1.25, 1.7 and 2.1 V with the DAC code changed 0.4 ns after fdiv. These figures are from `benches/run_deck.sh` on the schematic, 2026-12-21, in `build/runs/pump/v14-CROSSING` (corners included), with the logic's default trim taken as 18. Bold figures miss the plan's target. The pump in `circuits/` has since dropped 12 bit inverters (the NANDs take the latch's held node); at tt, slow, fast and fast_hot its figures moved by 0.06% or less (`build/runs/pump/v15-*`), and the other crossings were not run again. These runs took all 26 code slots at every level; the bench now runs only the first 14 (codes 0, ±1, ±17 and ±4) at levels other than 1.25 V, to save CPU in CI, so the gain and split figures at the crossings cover more codes than the bench in CI does.

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| vctrl levels without a transient | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Up current at 1.25 V (uA) | 250 at tt | 252.1 | 227.3 | 280.7 | 233.0 | 272.5 | 280.2 | 229.2 |
| Down current at 1.25 V (uA) | 250 at tt | 251.2 | 226.2 | 279.2 | 230.6 | 272.0 | 278.4 | 228.2 |
| Up/down mismatch at 0.4 V (%) | within 2 | -0.6 | -0.4 | -1.2 | 0.4 | -0.9 | -0.5 | -1.4 |
| Up/down mismatch at 2.1 V (%) | within 2 | 1.3 | **2.4** | 1.6 | **2.1** | **2.3** | **3.0** | 1.5 |
| Greatest up/down mismatch (%) | within 2 | 1.3 | **2.4** | 1.6 | **2.1** | **2.3** | **3.0** | 1.5 |
| pgate from the nearer rail, least (V) | at least 0.2 | 0.77 | 0.71 | 0.78 | 0.88 | 0.62 | 0.74 | 0.76 |
| Greatest idle current into vctrl (nA) | under 10 | 5.6 | **15.8** | 3.6 | **10.8** | 6.5 | **25.2** | 2.0 |
| Greatest reset charge (fC) | within 6 | **7.0** | **11.8** | **6.8** | **13.8** | **11.3** | **9.5** | **8.0** |
| Greatest code 0 offset (LSB) | within 0.5 | 0.37 | **0.90** | **1.40** | **1.20** | **0.72** | **0.80** | **1.69** |
| Least DAC gain |  | 0.981 | 0.953 | 0.968 | 0.969 | 0.982 | 0.943 | 0.956 |
| Greatest DAC gain |  | 1.004 | 0.973 | 1.009 | 0.994 | 1.003 | 0.964 | 1.012 |
| DAC gain from trim 18, 0.8 to 1.7 V (%) | within 3 | 1.97 | 2.12 | 2.49 | 0.96 | 1.89 | **3.39** | 2.74 |
| DAC gain from trim 18, 0.4 and 2.1 V (%) | within 8 | 1.66 | 3.22 | 2.17 | 1.61 | 1.53 | 4.20 | 2.93 |
| DAC positive against negative codes (%) | within 1 | 0.26 | 0.36 | 0.23 | 0.63 | 0.36 | 0.45 | 0.40 |
| DAC small against large codes (%) | within 1 | 0.05 | 0.06 | 0.04 | 0.06 | 0.17 | 0.14 | 0.04 |
| Wrong-signed DAC codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Icp after 16 strobes of code 17 (%) |  | -2.1 | -1.4 | -2.5 | -2.3 | -1.8 | -1.9 | -2.2 |
| Latch opens after strobe falls (ps) | at least 350 | 796 | 1119 | 563 | 1152 | 660 | 982 | 666 |
| Run (UTC) | | 21:13 | 21:13 | 21:13 | 21:26 | 21:13 | 21:26 | 21:26 |

Every level runs at every crossing, with the bench's `rshunt` and gmin options. The DAC holds its gain within 3.4% of trim 18 over the lock window and both splits within 0.63% everywhere, and no code has the wrong sign; slow transistors with fast passives give the least gain (0.943 to 0.964), 3.4% from the trim over the window. Up against down stays within 1.5% up to 1.7 V at every corner and crossing and grows at 2.1 V, to 3.0% with slow transistors and fast passives, where the base pump gave -42% (M3): pgate stays 0.62 V or more from a rail everywhere. The hot leakage of M4 is gone (fast_hot: 6.5 nA at worst, against 4.07 uA at 2.1 V before); the idle current that remains at the slow-transistor crossings (10.8 nA slow_cold, 25.2 nA slow_fast_passives, 15.8 nA slow) is 10.8 nA even at -40 C, where the junctions hardly leak, falls from 13.3 to 10.5 nA between the code 0 cycles 8 and 9 of the slow run, and reads 10.2 to 11.5 nA at slow and 0.8 V in windows that open 0.8 to 1.4 ns later (`build/runs/pump/diag6-slow`), so it looks like the pump still settling 16 ns after its start more than leakage; it was not traced further. The reset charge and the code 0 offset miss at every crossing, because both follow vctrl through the up and fixed switches' late turn-on at low vctrl; their worst are 13.8 fC (slow_cold) and 1.69 LSB (fast_slow_passives). The earlier table, on the base pump, is in the git history of this file (commit 1d2924b).

### First divider

The `divider` bench drives the first divider from the transistor VCO, so it was run again on the reworked VCO (`benches/crossings.py --benches divider`, 2026-12-21, 11:17 to 11:22 UTC). The `div2` bench below drives it from a source and did not change.

| Figure | Budget | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|
| Edges added or dropped, 24 cases | 0 | 0 | 0 | 0 | 0 |
| Least tank swing a side (mV) |  | 159 | 202 | 180 | 167 |
| Least converter duty cycle (%) | 45 to 55 | 51.4 | 49.6 | 50.5 | 49.6 |
| Greatest converter duty cycle (%) | 45 to 55 | **55.5** | 49.8 | 50.7 | 49.8 |

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Least swing a side that divides at 4.1 GHz (mV) | at most 75 | 30.4 | 63.9 | 20.6 | **none up to 330** | 64.0 | 73.9 | 28.7 |
| Run (UTC) | | CI-0620 | CI-0620 | CI-0620 | 09:45 | 09:45 | 09:46 | 09:46 |

On the transistor VCO the first divider adds or drops no edge at any crossing. The converter's duty cycle reaches 55.5% at `slow_cold`, in band 0 at vctrl 2.1 V (3.66 GHz), against 45 to 55%, where the earlier VCO (3.78 GHz there) gave 57.3%. The converter has been reworked since, as the section Converter duty cycle records. In the `div2` bench at `slow_cold` no swing up to 330 mV a side passes, because the converter's output gives 23 edges after 2 ns where the count needs 24. A hand copy of the bench with a 4 ns settling time (`build/runs/crossings/diag/div2`) passes at 330 mV but fails at 251 mV and below (none of its output edges at 110 mV), so the least swing that divides at 4.1 GHz there lies between 251 and 328 mV, against the 75 mV limit. In a 40 ns run at 330 mV the converter followed every CML edge with a steady 391 ps delay from 12 ns on. The VCO's top band reaches only 3.66 GHz at this crossing (3.78 GHz before the rework), so the loop itself does not run the divider at 4.1 GHz there.

### Converter duty cycle

The route loads of `circuits/wires.spice` took the converter's duty cycle at `slow_cold` from 55.5 to 55.85%, and the converter's first two stages were then enlarged (`doc/failures/cml2cmos-slow-cold-duty.md`). The `divider` bench was run at every corner and crossing on 2026-12-22 with the route loads in place, before the change on commit 8ab0089 and after it on commit b632ecf. The runs before were hand runs of `python3 benches/divider.py --corner C --extracted build/extracted/div2_cml.spice --all` from 01:15 to 01:31 UTC, and tt was `signoff sim signoff/tonal_sweep.toml divider --corner tt` at 00:48. The runs after were `python3 benches/crossings.py --crossings C --benches divider` from 01:25 to 01:42 UTC, and tt was `signoff sim` at 01:23. Each figure is the range over the bench's 24 cases, from the schematic converter with the extracted `div2_cml`. The converter's delay runs from the divider's output crossing to the converter's output crossing, as the bench now prints it (`conv_delay_ps`). For the runs before the change it was measured from their saved waveforms with the same code.

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Edges added or dropped, before and after | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Duty cycle before (%) | 45 to 55 | 50.12 to 50.52 | 50.60 to 50.82 | 49.62 to 49.88 | 51.56 to **55.85** | 49.72 to 49.85 | 50.67 to 50.80 | 49.67 to 49.85 |
| Duty cycle after (%) | 45 to 55 | 50.08 to 50.32 | 50.66 to 50.79 | 49.67 to 49.93 | 50.58 to 50.81 | 49.62 to 49.80 | 50.62 to 50.80 | 49.70 to 49.89 |
| Converter delay before (ps) | | 209 to 213 | 324 to 326 | 139 to 142 | 382 to 403 | 168 to 170 | 314 to 317 | 147 to 149 |
| Converter delay after (ps) | | 196 to 200 | 299 to 301 | 132 to 134 | 356 to 369 | 158 to 161 | 290 to 292 | 139 to 141 |
| Run after (UTC) | | 01:23 | 01:36 | 01:39 | 01:25 | 01:28 | 01:31 | 01:33 |

The duty cycle now stays within 49.6 to 50.8% everywhere, and the converter is 7 to 34 ps faster at every corner and crossing. With the new converter the `vco` bench at tt gave the same coverage (3.187 to 3.792 GHz) and band overlap (77.56%) as before it (`signoff sim`, 01:20 UTC).

### Converter with the divider's loads

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Edge errors, 18 cases | 0 | crash |  |  | crash | crash | crash | crash |
| Least duty cycle (%) | 45 to 55 | crash |  |  | crash | crash | crash | crash |
| Greatest duty cycle (%) | 45 to 55 | crash |  |  | crash | crash | crash | crash |
| Greatest divider power (mW) | 7.5 at tt | crash |  |  | crash | crash | crash | crash |
| Greatest converter power (mW) | 2 at tt | crash |  |  | crash | crash | crash | crash |
| Run (UTC) | | 10:12, **crash** |  |  | 09:47, **crash** | 09:47, **crash** | 09:52, **crash** | 09:54, **crash** |

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Edge errors, 18 cases | 0 | crash | crash | crash | **2010** |  |  |  |
| Least duty cycle (%) | 45 to 55 | crash | crash | crash | 50.3 |  |  |  |
| Greatest duty cycle (%) | 45 to 55 | crash | crash | crash | **92.4** |  |  |  |
| Greatest divider power (mW) | 7.5 at tt | crash | crash | crash | 3.79 |  |  |  |
| Greatest converter power (mW) | 2 at tt | crash | crash | crash | 0.24 |  |  |  |
| Run (UTC) | | 10:28, **crash** | 10:32, **crash** | 10:39, **crash** | 10:18, error |  |  |  |

The `divider_chain` bench finds no operating point at tt or at any crossing, so it stops before its first transient (`doc/failures/crossings-cml2cmos-chain-operating-point.md`). The second table is the same bench with the shunt, which runs at `slow_cold` and still stops at the three corners. It was not run with the shunt at the other crossings. At `slow_cold` with the shunt the chain divides every case at 3.0 and 3.5 GHz, with the duty cycle up to 55.4% (3.5 GHz, 110 mV), and fails at 4.0 GHz, the top of the divider's input range: one edge error at 220 and at 330 mV, and no output at 110 mV (19 edges where the common mode falls). A hand copy of the bench at tt with `.nodeset v(out)=0` and three cases at 220 mV (3.0, 3.5 and 4.0 GHz) found its operating point and gave no edge error, with duty cycles of 50.0 to 50.8% (512 CPU seconds, `build/runs/crossings/diag/chain`).

### Multi-modulus divider

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Count errors, 30 intervals | 0 | 0 | 0 | 0 | **30** | 0 | 0 | 0 |
| Strobe width (ps) | 571 | 567 | 564 | 567 | crash | 569 | 564 | 567 |
| Strobe end to fdiv (ps) |  | -40 | -55 | -30 | crash | -36 | -55 | -30 |
| fdiv delay from the clock (ps) |  | 170 | 235 | 128 | crash | 160 | 235 | 128 |
| Power (mW) | 2.5 at tt | 0.34 | 0.30 | 0.39 | crash | 0.33 | 0.30 | 0.39 |
| Run (UTC) | | 09:10 | 09:14 | 09:18 | 09:10, **crash** | 10:00 | 10:02 | 10:04 |

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Count errors, 30 intervals | 0 |  |  |  | 0 |  |  |  |
| Strobe width (ps) | 571 |  |  |  | 562 |  |  |  |
| Strobe end to fdiv (ps) |  |  |  |  | -55 |  |  |  |
| fdiv delay from the clock (ps) |  |  |  |  | 228 |  |  |  |
| Power (mW) | 2.5 at tt |  |  |  | 0.30 |  |  |  |
| Run (UTC) | |  |  |  | 10:08 |  |  |  |

With slow models at -40 C the `mmd` bench returns NaN on every node in its operating point and stops (`doc/failures/crossings-mmd-cold-operating-point.md`). With the shunt it counts all 30 intervals right. At every other crossing it counts right, and the strobe stays within 2% of one input period.

### Output buffer

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Runt pulses | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Rise time, 20 to 80% (ps) | under 60 | 35.3 | 53.1 | 24.4 | 46.5 | 37.4 | 53.1 | 24.4 |
| Fall time, 20 to 80% (ps) | under 60 | 33.2 | 49.8 | 23.4 | 43.8 | 36.2 | 49.8 | 23.4 |
| First pulse after enable (ns) |  | 1.18 | 1.25 | 1.13 | 1.24 | 1.16 | 1.25 | 1.13 |
| Power (mW) | 2 at tt | 1.17 | 1.03 | 1.32 | 1.04 | 1.10 | 1.03 | 1.32 |
| Run (UTC) | | 09:22 | 09:22 | 09:22 | 09:10 | 10:06 | 10:06 | 10:07 |

### Phase-frequency detector

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Net width for a 30 ps lead (ps) | at least 15 | 29.9 | 47.1 | 22.4 | 41.4 | 31.8 | 47.1 | 22.4 |
| Net width for a 30 ps lag (ps) | at most -15 | -38.8 | -22.4 | -45.2 | -26.5 | -38.5 | -22.4 | -45.2 |
| Reset pulse, up (ps) |  | 176 | 255 | 123 | 245 | 157 | 255 | 123 |
| Largest offset not flagged (ns) | at least 0.6 | 1.3 | 1.3 | 1.0 | 1.3 | 1.0 | 1.3 | 1.3 |
| Least offset flagged (ns) |  | 2.0 | 2.0 | 1.3 | 2.0 | 1.3 | 1.3 | 2.0 |
| Power (mW) | 0.5 at tt | 0.065 | 0.058 | 0.073 | 0.058 | 0.060 | 0.058 | 0.073 |
| Run (UTC) | | 10:17 | 10:19 | 10:19 | 09:07 | 10:07 | 10:09 | 10:09 |

The net width follows a 30 ps offset in both directions at every crossing, so no dead zone opens. The lock-window flag stays low up to at least 1.0 ns of offset everywhere, above the 571 ps that the MASH puts on the detector.

### Bias

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Pump bias current (uA) |  | 25.1 | 22.5 | 27.9 | 22.9 | 27.2 | 27.6 | 22.8 |
| vmid (V) |  | 1.249 | 1.190 | 1.310 | 1.187 | 1.189 | 1.192 | 1.309 |
| Icp times R1 (mV) |  | 175.7 | 176.2 | 174.7 | 174.9 | 174.6 | 177.5 | 173.8 |
| Icp times R1 over -40, 27 and 125 C (%) | within 5 | 0.47 | 0.78 | 0.41 | 0.78 | 0.41 | 3.17 | 0.36 |
| Start-up (ns) |  | 79 | 122 | 50 | 68 | 110 | 122 | 46 |
| Power (mW) | 1 at tt | 0.76 | 0.64 | 0.90 | 0.66 | 0.78 | 0.79 | 0.74 |
| Run (UTC) | | 11:05 | 10:22 | 10:22 | 09:07 | 10:12 | 10:12 | 10:12 |

Icp times R1 holds within 3.2% over temperature at every crossing. The bench sweeps -40, 27 and 125 C at the crossing's models and supply, so its spread row does not depend on the crossing's own temperature.

### Loop filter

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| R1 (kohm) | 7 as built | 7.00 | 7.84 | 6.25 | 7.63 | 6.43 | 6.43 | 7.63 |
| C1 (pF) | 85 as built | 84.7 | 93.2 | 76.2 | 93.2 | 76.3 | 76.3 | 93.2 |
| C2 (pF) | 1.05 as built | 1.05 | 1.16 | 0.95 | 1.16 | 0.95 | 0.95 | 1.16 |
| R3 (kohm) | 2 as built | 2.06 | 2.29 | 1.84 | 2.24 | 1.89 | 1.89 | 2.24 |
| Crossover at Kvco 105 MHz/V (MHz) | 0.825 to 2.175 | 1.04 | 1.14 | 0.95 | 1.11 | 0.98 | 0.98 | 1.11 |
| Crossover at Kvco 192 MHz/V (MHz) | 0.825 to 2.175 | 1.83 | 2.00 | 1.66 | 1.95 | 1.71 | 1.71 | 1.95 |
| Margin at Kvco 105 MHz/V (deg) | at least 50 | 66.0 | 66.9 | 63.3 | 66.9 | 63.9 | 63.9 | 66.9 |
| Margin at Kvco 192 MHz/V (deg) | at least 50 | 65.1 | 62.6 | 65.8 | 63.2 | 65.8 | 65.8 | 63.2 |
| Run (UTC) | | 11:05 | 10:22 | 10:22 | 09:07 | 10:12 | 10:12 | 10:12 |

The filter's values follow only the passives' corner and the junction temperature. The bench holds Icp at 250 uA, whereas the bias holds Icp times R1, so its crossover moves more here than in the loop.

## Misses and runs that failed

The crashes below were met with the decks as they were before the mends: `benches/mmd.sp` and `benches/charge_pump.sp` now carry `.options rshunt=1e12`, and `benches/divider_chain.sp` carries `.nodeset v(out)=0` with the same shunt. The `_rshunt` rows are the mended runs, made by the script.

| Block | Bench | Crossing | Failed run, and figures that miss their budget |
|---|---|---|---|
| `vco` | `vco` | slow_cold | `kvco_lock_max_mhz_per_v` 201.4 (reworked VCO; the earlier one missed at fast_hot, 110.6, and fast_slow_passives, 198.9) |
| `charge_pump` | `charge_pump` | tt | `dac_wrong_sign` 1, `dac_gain_spread_pct` 163.2, `dac_split_sign_pct` 43.37, `dac_split_size_pct` 51.92 |
| `charge_pump` | `charge_pump` | slow | `mismatch_max_pct` 3.72, `mismatch_vc210_pct` -2.765, `mismatch_vc040_pct` -3.72, `dac_gain_spread_pct` 81.75, `dac_split_sign_pct` 75.12, `dac_split_size_pct` 40.12 |
| `charge_pump` | `charge_pump` | fast | crash (Error: Transient op failed, timestep too small) |
| `charge_pump` | `charge_pump` | slow_cold | error (Error: Transient op failed, timestep too small), `failed_levels` 1, `dac_gain_spread_pct` 60.16, `dac_split_sign_pct` 52.05, `dac_split_size_pct` 36.38 |
| `charge_pump` | `charge_pump` | fast_hot | `dac_wrong_sign` 3, `dac_gain_spread_pct` 2218, `dac_split_sign_pct` 62.13, `dac_split_size_pct` 147.6 |
| `charge_pump` | `charge_pump` | slow_fast_passives | `mismatch_max_pct` 42.14, `mismatch_vc210_pct` -42.14, `mismatch_vc040_pct` -18.56, `dac_gain_spread_pct` 84.72, `dac_split_sign_pct` 112.2, `dac_split_size_pct` 54.77 |
| `charge_pump` | `charge_pump` | fast_slow_passives | crash (Error: Transient op failed, timestep too small) |
| `div2_cml` | `divider` | slow_cold | `out_duty_max_pct` 55.49 (57.35 on the earlier VCO; 50.81 since the converter's rework, see Converter duty cycle) |
| `div2_cml` | `div2` | slow_cold | `min_swing_mv` none up to 330 |
| `cml2cmos` | `divider_chain` | tt | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | slow_cold | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | fast_hot | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | slow_fast_passives | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | fast_slow_passives | crash (Error: Transient op failed, timestep too small) |
| `mmd` | `mmd` | slow_cold | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | tt | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | slow | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | fast | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | slow_cold | error (Error: argument out of range for divide), `edge_errors` 2010, `duty_max_pct` 92.44 |
| `charge_pump` | `charge_pump_rshunt` | fast | `dac_wrong_sign` 1, `dac_gain_spread_pct` 102.7, `dac_split_sign_pct` 28.76, `dac_split_size_pct` 54.03 |
| `charge_pump` | `charge_pump_rshunt` | slow_cold | `dac_gain_spread_pct` 63.61, `dac_split_sign_pct` 56.88, `dac_split_size_pct` 36.38 |
| `charge_pump` | `charge_pump_rshunt` | fast_slow_passives | `mismatch_max_pct` 2.327, `mismatch_vc040_pct` -2.327, `dac_wrong_sign` 1, `dac_gain_spread_pct` 146.4, `dac_split_sign_pct` 27.53, `dac_split_size_pct` 79.78 |

## Cost

CPU seconds of each run on the shared 8-core machine, one thread each. Without `divider_chain` a crossing costs 14 to 19 CPU minutes, and the mended runs add up to 7 more, so `make crossings` takes about 80 CPU minutes, or about 30 minutes on three cores. The crashed `divider_chain` runs cost 5 to 7 minutes each, and the one that ran, at `slow_cold` with the shunt, took 2,608 CPU seconds (43 minutes).

| Bench | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|
| `vco` |  |  |  | 241 | 216 | 216 | 214 |
| `charge_pump` | 175 | 172 | 111 | 169 | 205 | 200 | 137 |
| `divider` |  |  |  | 231 | 185 | 257 | 278 |
| `div2` |  |  |  | 7 | 31 | 30 | 45 |
| `divider_chain` | 349 |  |  | 327 | 395 | 446 | 440 |
| `mmd` | 236 | 244 | 209 | 5 | 238 | 244 | 261 |
| `out_buffer` | 7 | 5 | 7 | 8 | 6 | 6 | 6 |
| `pfd` | 150 | 168 | 148 | 170 | 147 | 165 | 168 |
| `bias` | 8 | 10 | 8 | 8 | 8 | 8 | 10 |
| `loop_filter` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `mmd_rshunt` |  |  |  | 233 |  |  |  |
| `divider_chain_rshunt` | 275 | 392 | 486 | 2608 |  |  |  |
| `charge_pump_rshunt` |  |  | 178 | 190 |  |  | 208 |
| total | 1200 | 992 | 1146 | 4196 | 1431 | 1573 | 1767 |
