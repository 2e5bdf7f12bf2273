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

Every figure below is a schematic figure, with the extracted `div2_cml` wherever a bench holds it (`vco`, `divider`, `div2`, `divider_chain`). Unless a section names other runs, it comes from `benches/crossings.py`, run on 2026-12-21 in `build/runs/crossings`, and the Run row gives the UTC start of the bench's run that day. The charge pump, the detector and the multi-modulus divider were run again on 2026-12-22 with the route loads of `circuits/wires.spice` in their benches, and their sections name those runs. Corner columns marked CI-0620 come from that `signoff run`, on the same netlists. Bold figures miss their budget. A budget given at typical (power) is judged at tt only. Kvco is held to its 165 MHz/V design value within 20%.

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

These figures come from the schematic pump with the route loads and the detector's 490 ps reset pulse (commit 9afd4c2), on 2026-12-22. The crossings are runs of `python3 benches/crossings.py --benches pfd,charge_pump --jobs 3` from 21:51 UTC, the pump's runs from 22:07. The corners come from the pump bench of the hand `signoff run` SO-2151, started at 21:51 UTC. The Run row gives each crossing run's UTC start. Bold figures miss the plan's target.

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| vctrl levels without a transient | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Up current at 1.25 V (uA) | 250 at tt | 252.1 | 227.2 | 280.6 | 232.9 | 272.4 | 280.0 | 229.1 |
| Down current at 1.25 V (uA) | 250 at tt | 251.3 | 226.3 | 279.2 | 230.7 | 272.0 | 278.5 | 228.2 |
| Up/down mismatch at 0.4 V (%) | within 2 | -0.63 | -0.50 | -1.20 | 0.28 | -0.95 | -0.61 | -1.38 |
| Up/down mismatch at 2.1 V (%) | within 2 | 1.23 | **2.35** | 1.57 | 1.99 | **2.32** | **2.92** | 1.45 |
| Greatest up/down mismatch (%) | within 2 | 1.23 | **2.35** | 1.57 | 1.99 | **2.32** | **2.92** | 1.45 |
| pgate from the nearer rail, least (V) | at least 0.2 | 0.77 | 0.71 | 0.78 | 0.88 | 0.62 | 0.74 | 0.76 |
| Greatest idle current into vctrl (nA) | under 10 | 5.7 | **16.1** | 5.2 | **11.4** | 6.7 | **26.3** | 2.1 |
| Reset charge at 0.4 V (fC) | within 6 | 0.1 | **15.3** | -2.6 | **17.1** | -3.8 | **17.9** | -1.9 |
| Reset charge at 1.25 V (fC) | within 6 | 1.3 | **23.5** | -0.9 | **22.1** | -1.5 | **27.8** | -0.9 |
| Reset charge at 2.1 V (fC) | within 6 | 4.4 | **54.2** | -0.2 | **46.9** | **7.3** | **53.6** | 0.5 |
| Greatest code 0 offset (LSB) | within 0.5 | 0.41 | **0.86** | **1.39** | **1.18** | **0.75** | **0.77** | **1.67** |
| Least DAC gain |  | 0.975 | 0.936 | 0.963 | 0.953 | 0.981 | 0.926 | 0.954 |
| Greatest DAC gain |  | 0.998 | 0.956 | 1.007 | 0.980 | 1.002 | 0.947 | 1.009 |
| DAC gain from trim 18, 0.8 to 1.7 V (%) | within 3 | 1.36 | **3.88** | 2.28 | 2.25 | 1.74 | **5.13** | 2.45 |
| DAC gain from trim 18, 0.4 and 2.1 V (%) | within 8 | 1.04 | 4.99 | 2.16 | 3.22 | 1.55 | 5.99 | 3.16 |
| DAC positive against negative codes (%) | within 1 | 0.28 | 0.49 | 0.25 | 0.83 | 0.61 | 0.60 | 0.36 |
| DAC small against large codes (%) | within 1 | 0.08 | 0.16 | 0.14 | 0.15 | 0.21 | 0.24 | 0.10 |
| Wrong-signed DAC codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Icp after 16 strobes of code 17 (%) |  | -2.1 | -1.4 | -2.6 | -2.3 | -1.8 | -1.9 | -2.3 |
| Latch opens after strobe falls (ps) | at least 350 | 800 | 1125 | 565 | 1159 | 663 | 987 | 669 |
| Run | | SO-2151 | SO-2151 | SO-2151 | 22:07 | 22:07 | 22:09 | 22:13 |

Every level runs at every corner and crossing. The currents, `pgate`, the mismatch, the DAC's gain and splits, the latch timing and the Icp shift moved by at most 0.2 uA, 0.1 points and 1 ps against the pump before the longer reset pulse. The reset charge moved. Each reset pulse now turns both switches fully on, and the up switch turns off later where its source sits near avdd, so the reset pulse's charge rises with vctrl at the settings with slow transistors, from 15 to 54 fC at slow. The down switch's turn-off is sized so that the loop's zero-charge point at slow lies within the plan's 50 ps. At tt, fast and `fast_slow_passives` the reset charge now lies within 6 fC over the whole range, and at `fast_hot` it reaches 7.3 fC at 2.1 V.

| Setting | Budgets missed |
|---|---|
| tt | none |
| slow | mismatch 2.35% at 2.1 V, idle current 16.1 nA, reset charge 54.2 fC, code 0 offset 0.86 LSB, DAC gain 3.88% from trim 18 over the lock window |
| fast | code 0 offset 1.39 LSB |
| `slow_cold` | idle current 11.4 nA, reset charge 46.9 fC, code 0 offset 1.18 LSB |
| `fast_hot` | mismatch 2.32% at 2.1 V, reset charge 7.3 fC, code 0 offset 0.75 LSB |
| `slow_fast_passives` | mismatch 2.92% at 2.1 V, idle current 26.3 nA, reset charge 53.6 fC, code 0 offset 0.77 LSB, DAC gain 5.13% from trim 18 over the lock window |
| `fast_slow_passives` | code 0 offset 1.67 LSB |

The gain at the ends of the control range (within 8%), both splits and the signs of the codes are met everywhere. The idle current at the slow-transistor settings is 11.4 nA even at -40 C. In an earlier slow run it fell from cycle to cycle, so it looks like the pump still settling after its start more than leakage (`build/runs/pump/diag6-slow`), and it was not traced further. The earlier tables are in the git history of this file.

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

The divider's bench now carries the route loads of `circuits/wires.spice` on its clock, `fdiv`, `strobe` and modulus nets, and `.options rshunt=1e12`. It was run again on 2026-12-22 with `python3 benches/crossings.py`, at the crossings in the run of 01:59 to 02:20 UTC named under Charge pump, at slow with `--crossings slow --benches mmd --jobs 1 --no-mend` (02:20 UTC), and at tt and fast in the corner run named under Phase-frequency detector. The figure in brackets is the one it replaces, from 2026-12-21 at the time in brackets, without the route loads or the shunt. The `slow_cold` figures in brackets are from the plain run that crashed then. Its mended run that day (10:08 UTC) counted all 30 intervals right, with a 562 ps strobe ending 55 ps before `fdiv`, an `fdiv` delay of 228 ps and 0.30 mW.

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Intervals checked | | 31 | 0 | 31 | 30 | 31 | 0 | 31 |
| Count errors | 0 | 0 (0) | **crash** (0) | 0 (0) | 0 (30) | 0 (0) | **crash** (0) | 0 (0) |
| Strobe width (ps) | 571 | 567 (567) | crash (564) | 567 (567) | 564 (crash) | 570 (569) | crash (564) | 567 (567) |
| Strobe end to fdiv (ps) |  | -30 (-40) | crash (-55) | -22 (-30) | -41 (crash) | -27 (-36) | crash (-55) | -22 (-30) |
| fdiv delay from the clock (ps) |  | 202 (170) | crash (235) | 150 (128) | 268 (crash) | 189 (160) | crash (235) | 150 (128) |
| Power (mW) | 2.5 at tt | 0.36 (0.34) | crash (0.30) | 0.41 (0.39) | 0.31 (crash) | 0.34 (0.33) | crash (0.30) | 0.41 (0.39) |
| Run (UTC) | | 02:27 (09:10) | 02:20 (09:14) | 02:30 (09:18) | 02:13 (09:10, crash) | 02:13 (10:00) | 02:15 (10:02) | 02:15 (10:04) |

With slow transistors at 125 C the bench now finds no operating point, at the slow corner and at `slow_fast_passives` alike, and the script's mended run at `slow_fast_passives` fails the same way, since the deck already holds the shunt (`doc/failures/crossings-mmd-slow-hot-operating-point.md`). These two settings therefore miss the count budget because no interval was checked. Hand copies of the bench without the shunt ran at both and counted every interval right:

| Figure | slow, no shunt | `slow_fast_passives`, no shunt |
|---|---|---|
| Intervals checked | 31 | 31 |
| Count errors | 0 | 0 |
| Strobe width (ps) | 565 | 565 |
| Strobe end to fdiv (ps) | -40 | -40 |
| fdiv delay from the clock (ps) | 280 | 280 |
| Power (mW) | 0.31 | 0.31 |
| Run (UTC), CPU s | 02:35, 142 | 02:37, 140 |

These are `ngspice -b mmd.sp` on the script's deck with the shunt taken out of its options line, in `build/runs/crossings/diag/mmd-noshunt`. With the shunt in the deck, `slow_cold` now runs and counts every interval right. At every setting that ran, the strobe stays within 2% of one input period. With the route loads the divider's output comes 22 to 45 ps later from the clock than before, and the strobe's end moves 7 to 15 ps nearer the `fdiv` edge (the slow figures compared from the hand copy, `slow_cold` from the mended run of 2026-12-21).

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

The detector's reset now runs through a delay of rppd, cap_cmim and three inverters, so that every pulse turns both of the pump's switches fully on, and its lock-window delay grew with it (`doc/failures/noise-budget-lead-charge.md`). It was run again on 2026-12-22 on commit 9afd4c2 with `python3 benches/crossings.py`, at the crossings in the run of 21:51 UTC named under Charge pump and at the corners with `--crossings tt,slow,fast --benches pfd --jobs 3 --no-mend` from 22:21 UTC.

| Figure | Budget | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|---|
| Net width for a 30 ps lead (ps) | at least 15 | 24.3 | 37.6 | 19.2 | 34.1 | 26.1 | 37.6 | 19.2 |
| Net width for a 30 ps lag (ps) | at most -15 | -37.7 | -24.0 | -43.1 | -27.9 | -36.1 | -24.1 | -43.1 |
| Reset pulse, up (ps) |  | 506 | 744 | 354 | 732 | 444 | 697 | 384 |
| Largest offset not flagged (ns) | at least 0.6 | 1.0 | 1.3 | 1.0 | 1.3 | 1.0 | 1.0 | 1.3 |
| Least offset flagged (ns) |  | 1.3 | 2.0 | 1.3 | 2.0 | 1.3 | 1.3 | 2.0 |
| Power (mW) | 0.5 at tt | 0.103 | 0.093 | 0.115 | 0.093 | 0.096 | 0.092 | 0.116 |
| Run (UTC) | | 22:21 | 22:21 | 22:21 | 21:51 | 21:51 | 21:51 | 22:06 |

The net width follows a 30 ps offset in both directions at every corner and crossing, so no dead zone opens. The reset pulse runs 350 to 745 ps, shortest with fast transistors and longest with slow ones, as the pump's switch times run. The lock-window flag stays low up to at least 1.0 ns of offset everywhere, above the 571 ps that the MASH puts on the detector, and the window grows with the reset pulse at the slow settings. The power at tt is 0.103 mW, within its 0.5 mW budget. The detector meets every budget at every corner and crossing.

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

The `charge_pump` rows come from the runs of 2026-12-22 on the pump with the 490 ps reset pulse, and the `mmd` rows from the runs of 2026-12-22 named in its section. The detector misses nothing there. The other rows come from the runs of 2026-12-21, and their crashes were met with the decks as they were before the mends: `benches/mmd.sp` and `benches/charge_pump.sp` now carry `.options rshunt=1e12`, and `benches/divider_chain.sp` carries `.nodeset v(out)=0` with the same shunt. The `_rshunt` rows are the mended runs, made by the script. The pump's rows at slow and fast come from the hand `signoff run` SO-2151 and name the bench's figures as the script does.

| Block | Bench | Setting | Failed run, and figures that miss their budget |
|---|---|---|---|
| `vco` | `vco` | slow_cold | `kvco_lock_max_mhz_per_v` 201.4 (reworked VCO; the earlier one missed at fast_hot, 110.6, and fast_slow_passives, 198.9) |
| `charge_pump` | `charge_pump` | slow (signoff run SO-2151) | `mismatch_max_pct` 2.345, `mismatch_vc210_pct` 2.345, `leak_max_na` 16.14, `reset_charge_max_fc` 54.21, `dac_zero_offset_max_lsb` 0.8610, `dac_gain_error_window_pct` 3.876 |
| `charge_pump` | `charge_pump` | fast (signoff run SO-2151) | `dac_zero_offset_max_lsb` 1.390 |
| `charge_pump` | `charge_pump` | slow_cold | `leak_max_na` 11.37, `reset_charge_max_fc` 46.86, `dac_zero_offset_max_lsb` 1.177 |
| `charge_pump` | `charge_pump` | fast_hot | `mismatch_max_pct` 2.318, `mismatch_vc210_pct` 2.318, `reset_charge_max_fc` 7.312, `dac_zero_offset_max_lsb` 0.7489 |
| `charge_pump` | `charge_pump` | slow_fast_passives | `mismatch_max_pct` 2.920, `mismatch_vc210_pct` 2.920, `leak_max_na` 26.32, `reset_charge_max_fc` 53.64, `dac_zero_offset_max_lsb` 0.7673, `dac_gain_error_window_pct` 5.126 |
| `charge_pump` | `charge_pump` | fast_slow_passives | `dac_zero_offset_max_lsb` 1.674 |
| `div2_cml` | `divider` | slow_cold | `out_duty_max_pct` 55.49 (57.35 on the earlier VCO; 50.81 since the converter's rework, see Converter duty cycle) |
| `div2_cml` | `div2` | slow_cold | `min_swing_mv` none up to 330 |
| `cml2cmos` | `divider_chain` | tt | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | slow_cold | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | fast_hot | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | slow_fast_passives | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain` | fast_slow_passives | crash (Error: Transient op failed, timestep too small) |
| `mmd` | `mmd` | slow | crash (Error: Transient op failed, timestep too small) |
| `mmd` | `mmd` | slow_fast_passives | crash (Error: Transient op failed, timestep too small) |
| `mmd` | `mmd_rshunt` | slow_fast_passives | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | tt | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | slow | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | fast | crash (Error: Transient op failed, timestep too small) |
| `cml2cmos` | `divider_chain_rshunt` | slow_cold | error (Error: argument out of range for divide), `edge_errors` 2010, `duty_max_pct` 92.44 |

## Cost

CPU seconds of each bench's latest run on the shared 8-core machine, one thread each: the pump, detector and divider from 2026-12-22 (the pump at tt, slow and fast from `signoff sim`, as user time), the others from 2026-12-21. The pump bench now costs 368 to 506 CPU s a run, against 111 to 205 s in the first crossing runs on the base pump, and the detector and the multi-modulus divider cost 110 to 178 s where they run. Without `divider_chain` a crossing costs 17 to 21 CPU minutes, so `make crossings` takes about 76 CPU minutes, or about 25 minutes on three cores. The crashed `divider_chain` runs cost 5 to 7 minutes each, and the one that ran, at `slow_cold` with the shunt, took 2,608 CPU seconds (43 minutes). No pump run failed on 2026-12-22, so the script made no mended pump run.

| Bench | tt | slow | fast | `slow_cold` | `fast_hot` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|---|---|
| `vco` |  |  |  | 241 | 216 | 216 | 214 |
| `charge_pump` | 550 | 478 | 394 | 366 | 346 | 351 | 337 |
| `divider` |  |  |  | 231 | 185 | 257 | 278 |
| `div2` |  |  |  | 7 | 31 | 30 | 45 |
| `divider_chain` | 349 |  |  | 327 | 395 | 446 | 440 |
| `mmd` | 178 | 6 | 162 | 154 | 160 | 4 | 149 |
| `out_buffer` | 7 | 5 | 7 | 8 | 6 | 6 | 6 |
| `pfd` | 108 | 114 | 108 | 141 | 133 | 138 | 111 |
| `bias` | 8 | 10 | 8 | 8 | 8 | 8 | 10 |
| `loop_filter` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `mmd_rshunt` |  |  |  |  |  | 4 |  |
| `divider_chain_rshunt` | 275 | 392 | 486 | 2608 |  |  |  |
| total | 1324 | 1039 | 1180 | 4086 | 1486 | 1481 | 1696 |
