# tonal-sweep

tonal-sweep is a spread-spectrum clock generator IP on IHP SG13G2 for the fabric clock of a network switch die. It takes a 125 MHz reference and makes a 1.75 GHz clock, spread downward by 0.50% with a 31.25 kHz triangle. It is a fractional-N charge-pump loop: an HBT LC VCO at 3.5 GHz, an AC-coupled CML divide-by-2 with its own bias for the output, and a multi-modulus divider driven by a second-order MASH to close the loop. A current DAC in the pump, latched on a strobe from the divider, cancels the MASH's quantisation error, and the pump current comes from a constant-gm bias on the filter's resistor type, so pump current times filter resistance tracks.

```
 ref_in ─50Ω─► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─► vco + coil_pi ─tank─► div2_cml ─► cml2cmos ─┬─► out_buffer ─► clk_out (200 fF)
                ▲            ▲    ▲    ▲                                 ▲ band                 (AC-coupled)      │
                │            │ dac│    │ ibias_cp ◄── bias ──► ibias_vco, ibias_div, vmid                          │
                │            │    │ strobe                                                                         │
                └──── fdiv ──┴────┴──── mmd (2/3 × 4, range extension) ◄── clk_div ─────────────────────────────────┘
                             ▲ m, dac code
                  loop logic (MASH 1-1, DAC code), SystemVerilog on fdiv
```

## Results

Every figure below comes from the hand `signoff run signoff/tonal_sweep.toml` of commit 9afd4c2 in the working copy, started at 2026-12-22 21:51 UTC (run SO-2151), unless its row names another run. SO-2151 ended SIGNOFF FAIL only on two rows of the open list it ran with, `jitter_rms` and `spread_tracking`, which it met. They were then removed from `signoff/pending`, where every other miss of that run stands. The clean-clone run of `.ci/run` with an empty HOME that followed, CI-2234 (started 2026-12-22 22:34 UTC, commit ade4a52), gave the same figures and ended SIGNOFF OPEN with exit 0. Every net between blocks carries its estimated route load (see Route loads below). The drawn `div2_cml` is simulated from its extracted netlist (capacitance only) in every bench that holds it, which is every bench below except the logic's; the other blocks are the transistor schematics in `circuits/`. Figures marked model come from the fitted loop model, and behavioural from a settling run with the oscillator and dividers fitted at the corner around transistor detector, pump, filter and bias. Every row of the specification that is not met, and every part not built, stands in `signoff/pending` with its best figure and reason; CI prints that list, and `signoff run` ends SIGNOFF OPEN.

`doc/datasheet.md` tables every row of the specification at each corner, grouped by source (model, transistor with the extracted `div2_cml`, behavioural, logic), with its limit and the run that made it, and `doc/make_datasheet.py` writes it from a whole sign-off run. `doc/crossings.md` records every block's shortest bench at the four corner crossings that the specification's ranges allow (slow and cold, fast and hot at low supply, and passives against transistors), run once by hand, and each block budget missed there stands in `signoff/pending`.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO coverage, low end (GHz) | at most 3.42 | 3.187 | 3.078 | 3.315 | schematic VCO, extracted `div2_cml` load, bench `vco` |
| VCO coverage, high end (GHz) | at least 3.58 | 3.792 | 3.648 | 3.949 | as above |
| Least band overlap (%) | at least 20 | 77.6 | 73.2 | 80.5 | as above |
| Kvco over the bench's lock window (MHz/V) | design 165, within 20% | 152 to **203** | 145 to **211** | 153 to 191 | as above |
| Edges added or dropped by the first divider | 0 | 0 | 0 | 0 | extracted `div2_cml`, bench `divider`, 24 cases a corner |
| Reference spur at `clk_out`, worst of 10 mismatch samples (dBc) | at most -42 | -72.5 | -72.3 | -70.9 | schematic, extracted `div2_cml` in the VCO gain run, bench `spur` |
| Lock time from enable (us) | at most 20 | 8.09 | 10.17 | 8.42 | model, cold start with band search |
| Spread depth (%) | 0.45 to 0.55 | 0.501 | 0.501 | 0.501 | model |
| Spread tracking (ppm) | at most 100 | 73.7 | 87.6 | 73.9 | model, worst of the cold, recalibration, edge and drift cases (foot case apart at tt and fast) |
| Least bandwidth, open-loop unity-gain crossover (MHz) | at least 0.825 | 1.305 | 0.848 | 1.481 | model, every band's lock window and every control voltage a case visits |
| Greatest bandwidth, open-loop unity-gain crossover (MHz) | at most 2.175 | 2.055 | 2.081 | 2.100 | model |
| Least phase margin (deg) | at least 50 | 63.2 | 61.3 | 64.4 | model |
| Random jitter, N = 27.86, spread off (ps) | at most 1.5 (1.25 stretch) | | 1.03 | | model and noise-budget estimate, the pump's lead charge included |
| Lead charge of a leading pulse, larger side (fC, project row) | at most 4.5 | 0.37 | 1.23 | 0.40 | model's pump fit, vctrl held at vmid |
| Settled phase error, last 32 cycles (ps) | at most 100 | 46.3 | 77.2 | 31.7 | tt whole transistor loop (420 ns), slow and fast behavioural (600 ns) |
| Drift between the halves of those cycles (ps) | at most 20 | 9.0 | 10.5 | 8.4 | as above |
| Flatness, spread of the four 8-cycle means (ps) | at most 20 | 13.7 | 15.8 | 12.9 | as above |
| Lock phase error, whole transistor run (ps) | at most 100 | 46.3 | | | schematic, extracted `div2_cml` |
| Count errors in the ten-cycle runs | 0 | 0 | 0 | 0 | schematic, extracted `div2_cml`, runs 300 ps either side of the balance point |
| Ten-cycle runs with a wrong-signed correction | 0 | 0 | 0 | 0 | as above |
| Charge a cycle at the balance point (fC, project row) | within 3 | **+11.38** | **+8.59** | **+12.58** | charge fit of those runs |
| Zero-charge point on transistors (ps, plan's budget) | within 50 | -1.0 | +32.7 | -11.1 | as above |
| Model against transistors on the 300 ps step (%) | at most 20 | 7.17 | | | model and the tt whole transistor run |
| Analog power, both supplies (mW) | at most 90 with the logic | 24.24 | | | schematic, ten-cycle runs with `clk_en` open and the output driving 200 fF (23.13 mW gated in the settling run) |
| Logic power (mW) | at most 90 with the analog | 7.32 | | | routed logic, bench `flow` |
| Setup and hold slack, slow (ns) | at least 0 | +0.351, +0.194 | | | routed logic, bench `flow` |
| Setup and hold slack, fast (ns) | at least 0 | +0.763, +0.051 | | | as above |
| Route violations | 0 | 0 | | | as above |
| Logic bench failures, cases | 0, at least 6 | 0 failures, 20 cases | | | logic, Verilator |
| Bring-up code failures | 0 | 0 | | | C++ bring-up on the Verilated logic, behavioural loop |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |

Bold figures miss their limit. The jitter is an estimate, because ngspice's devices are silent in a transient: VCO noise comes from the impulse sensitivity of 48 charge kicks in one transient and `.noise` at 16 points of the cycle, the pump, bias and filter from `.noise`, the DAC's standing charge from `.noise` of the pump in its strobe state at code 0 weighted by the strobe's duty, and the MASH residue from the simulated charge of every DAC code run through the logic's modulator.

The VCO's band step is now 1.6% instead of 2.4%, with a larger lowest varactor slice, because Kvco grows with the cube of the tank frequency and the wider step left band 0 at fast with twice the Kvco of band 7 at slow (`doc/failures/vco-bandwidth-band-step.md`). That moved the least bandwidth at slow from 0.468 to 0.960 MHz and the greatest at fast from 2.283 to 2.068 MHz (CI-0620 against CI-1223), so both bandwidth rows are met. Over the `vco` bench's own lock window, which is wider than the model's window of each band, Kvco reaches 203 MHz/V at tt and 211 at slow in CI-0335, over the plan's 198, and that budget stands in `signoff/pending`.

The logic starts its MASH from the first counted divider edge after reset, so no interval runs with the modulus held at 14 and no DAC code (`doc/failures/logic-held-moduli.md`).

The detector's reset pulse lasts 490 ps at tt, 730 ps at slow and 350 ps at fast, longer than the plan's 150 ps. Every pulse then turns both of the pump's switches fully on, so a pulse's charge follows its width through zero phase. The pump fit gives a lead charge, the charge of a leading pulse beyond its current times width, of at most 1.2 fC on either side (project row `pump_lead_charge`, at most 4.5 fC). With a shorter reset the up switch, whose gate falls through the level shifter's hv nmos, had not conducted by the end of the reset pulse, and each leading pulse carried up to 20 fC more at slow. The MASH sets the sign of every cycle's pulse, so that charge was not noise shaped, the DAC did not cancel it, and it took the jitter at slow to 1.79 ps and the tracking to 402 ppm (`doc/failures/noise-budget-lead-charge.md`). The noise budget carries the fitted lead charge in every MASH residue and prints the matched residue's line without it, `rj_mash_lead_free_ps` (0.31 ps at slow against 0.32 ps with it). The longer pulse raises the pump and bias lines of the jitter to 0.66 and 0.44 ps at slow. The model gives the 300 ps step within 7.2% of the transistors. No transistor run with spreading checks the model's tracking figure (`doc/failures/model-spread-tracking-lead-charge.md`).

The settling runs start 300 ps late with the filter's three nodes preset to one voltage, taken from the loop filter bench at the corner so that the start excites no part of the slow mode near the zero. The ten-cycle transistor runs then start 300 ps either side of the settling run's balance point, with `clk_en` held open so the output buffer runs as in lock, and a fit of their cycles' charge against phase gives the transistors' zero-charge point. It lies within the plan's 50 ps at every corner, but 43 to 47 ps below the settling run's balance point, so the charge a cycle at that point misses the project's 3 fC row. The divider stand-in of the behavioural runs takes its edges from the `mmd` bench at the corner, and the behavioural loop carries the route loads. A preset of the three capacitors apart, which the averaged linear loop settles within 0.4 ps, overshot on the loop and is kept as a patch beside its failure note (`doc/failures/loop-settling-three-capacitor-preset.md`).

The spur bench runs detector, pump, filter and bias in lock with the MASH and DAC acting, at N = 27.86 and at F = 1.0, started at the static phase offset that balances the charge per cycle, and takes the VCO gain from a tank run at the corner. It measures 24 reference cycles a run where the plan counted 40, to fit CI's budget. A pulse run gives the pump's up and down currents, its charge at zero phase and the DAC's gain for each sign, and from them the offset that balances the measured cycles. A first run at that offset covers the same cycles as the measured run. Where its net charge exceeds 1 fC a cycle, one step with the pump's current as the slope gives the offset of the measured run, and the bench prints that run's own net charge as `n27p86_residual_charge_fc` and `n28_residual_charge_fc`. In a hand run of bench `spur` at slow (started 2026-12-21 20:32 UTC, extracted `div2_cml`, the other blocks schematic) the residual at N = 27.86 stayed within 0.9 fC a cycle in 9 of the 10 samples and was 3.1 fC in sample 10. At F = 1.0 the charge near the balance rises 1.5 to 2.5 times as fast as the pump current, so the step overshoots and left 1.0 to 9.3 fC in each of the 8 samples that stepped. Their spurs lie 0.5 dB or more below the N = 27.86 spur of the same sample, which sets `spur_dbc` (see the failure note "Spur balance stepped from a short first run"). The divider bench counts 15 output cycles a case (32 in the hardest case, band 7 at 0.4 V), where the plan counted 200. The 200-cycle sweep, `make divider-long`, ran by hand on 2026-12-21 on the extracted netlist and gave no edge error in any of the 24 cases at tt, slow or fast (about 29, 27 and 28 CPU minutes).

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

![Settling runs at tt, slow and fast](doc/plots/settling_corners.png)

![Phase noise by source at slow](doc/plots/phase_noise_slow.png)

The tuning curves are drawn by `benches/plot_tuning.py` from the tt run of bench `vco` in CI-1223 (the VCO has not changed since), the settling runs by `benches/plot_settle.py` from the three corners' settling runs of SO-2151 (the last 32 cycles shaded, their 8-cycle means in red), and the phase noise by `model/plot_noise.py` from the noise budget of the slow model bench in SO-2151, with the DAC's standing charge as a source of its own; each plot names its run.

### Cancellation DAC

The pump's DAC is offset binary with K = 20. The logic drives its six pins `dac0` to `dac5` with the unit count u = code + 20, and in each strobe u units of one nmos kind sink from `vctrl` while the other 63 - u sink from the dummy node, so every unit switches in every cycle and no gate edge depends on the code. A 20-unit source, mirrored from a replica on the units' own gate line and switched from their own strobe lines, gives the 20 units back, with its off side on the dummy node. The MASH's codes stay within -17 to 17 at the largest trim, so u stays within 3 to 37. The down sink and the units have separate gate lines, the level shifters pull their on level to about 0.1 V against an rppd load and leave their off level at avdd, and a latch on the pins stays closed from the strobe's rise until at least 0.35 ns after its fall, so a code may change 0.4 ns after `fdiv`. The logic's default trim is 18, where the DAC's gain sits over the corners. The pump has 215 PSP instances, against 190 in the offset-binary design of commit 86f96c6 on which it is built.

The `pump` bench (`benches/charge_pump.sp`, a deck at tt, slow and fast in CI) drives the pump from the bias block, the detector and a copy of the divider's strobe buffer, changes the code 0.4 ns after each `fdiv` edge, and integrates the charge at `vctrl` over whole cycles at 0.4, 0.8, 1.25, 1.7 and 2.1 V. Its rows are the project's own targets for the pump, and those still missed stand in `signoff/pending` with their figures. Both splits are met at every corner and crossing. With the route loads the gain over the lock window misses at two settings with slow transistors, 3.88% from the trim at the slow corner and 5.13% with fast passives. With the detector's 730 ps reset pulse at slow the reset pulse's charge rises with `vctrl` from 15 to 54 fC there, because the up switch turns off late where its source sits near avdd, while at tt and fast it stays within 6 fC. The down switch's turn-off is sized to centre the loop's zero-charge point at slow rather than this row (`doc/failures/charge_pump-dac-make-before-break.md`, and the ten attempts at the DAC in `doc/failures/charge_pump-dac-attempts.md`). A replica current-steering DAC (attempt 5) was never committed, so only its failure notes remain.

| Pump target (pump bench, schematic, with the route loads, SO-2151) | Target | tt | slow | fast | Worst at the crossings (hand runs of 2026-12-22, `doc/crossings.md`) |
|---|---|---|---|---|---|
| Up/down mismatch, worst of five control voltages (%) | within 2 | 1.23 | **2.35** | 1.57 | **2.92** (slow transistors, fast passives, 2.1 V) |
| `pgate` from the nearer rail (V) | at least 0.2 | 0.77 | 0.71 | 0.78 | 0.62 |
| Idle current into vctrl (nA) | under 10 | 5.7 | **16.1** | 5.2 | **26.3** (slow transistors, fast passives); 6.7 fast and hot |
| Reset charge (fC) | within 6 | 4.4 | **54.2** | 2.6 | **53.6** (slow transistors, fast passives) |
| Code 0 offset (LSB) | within 0.5 | 0.41 | **0.86** | **1.39** | **1.67** (fast transistors, slow passives) |
| DAC gain from trim 18, 0.8 to 1.7 V (%) | within 3 | 1.36 | **3.88** | 2.28 | **5.13** (slow transistors, fast passives) |
| DAC gain from trim 18, 0.4 and 2.1 V (%) | within 8 | 1.04 | 4.99 | 2.16 | 5.99 |
| Positive against negative codes (%) | within 1 | 0.28 | 0.49 | 0.25 | 0.83 |
| Small against large codes (%) | within 1 | 0.08 | 0.16 | 0.14 | 0.24 |
| Wrong-signed codes | 0 | 0 | 0 | 0 | 0 |

The ten-cycle runs also fit each cycle's net charge, taken from the charge stored in the filter's three capacitors just before each cycle's earlier edge, against its phase residual and its DAC code. The fit gives the pump current seen in those cycles and the charge left in each strobe as an offset plus a slope per code step, in LSB of that current (SO-2151, schematic pump, extracted `div2_cml`, runs 300 ps either side of the balance point):

| Corner | Offset (LSB) | Slope (LSB per code step) | Pump current from the fit (uA) |
|---|---|---|---|
| tt | +0.03 | +0.035 | 240 |
| slow | -0.91 | +0.067 | 193 |
| fast | +0.31 | +0.044 | 294 |

The filter capacitances are taken at the loop bench's design values (C1 85 pF, C2 1.05 pF, C3 1.56 pF with the varactor load), not at the kit's corner values, so the pump current carries the capacitors' corner spread, and the offset and slope, which are shares of it, do not. The offset gives the zero-charge point in the results table. The slope of +0.035 to +0.067 LSB a code step is 3.5 to 6.7% of gain, about twice the pump bench's gain error from trim 18, and it was not traced.


### Long settling run

`make settle` ran once by hand on commit 7d20015 (before the route loads), from 00:25 to 01:26 UTC on 2026-12-22, beside other jobs on the machine. It starts the whole transistor loop at tt with the divider 1 ns late and every filter node at the lock voltage, and runs 1.3 us (162 reference cycles). It ended without error.

| Figure | Value |
|---|---|
| Phase error at the first edge (ps) | 998.9 |
| Mean phase error, last 32 cycles (ps) | -3.2 |
| Drift between their halves (ps) | 6.4 |
| Flatness, four 8-cycle means (ps) | 10.2 |
| RMS phase error about the mean (ps) | 4.6 |
| Count errors | 0 in 162 cycles |
| Analog power, last 32 cycles, output running (mW) | 24.1 |
| CPU of the settling run alone, and of the whole target (s) | 3,261 and 3,418 |

The run settles about 20 ps below the 420 ns run of CI-2312 (23.7 ps) on the same commit, so the shorter run had not quite reached its balance point. Its power over the last 32 cycles, 24.1 mW against 23.0 mW with the output gated in CI-2312, shows the output buffer running by then.

### CPU time

The benches run side by side, one core each. The tt loop bench runs its settling run and the model's step response beside each other, and then its two ten-cycle runs, which start about the settling run's balance point. CPU seconds are from SO-2151 on 8 cores, as the benches print them (the `pump` deck prints ngspice's analysis time), while three crossing runs of the pump and detector took cores beside it for its first 40 minutes.

| Bench | tt | slow | fast |
|---|---|---|---|
| `pump` | 487 | 402 | 351 |
| `model` | 652 | 834 (noise budget included) | 566 |
| `loop` | 1,594 (settling run 877 for 420 ns) | 1,200 (behavioural settling run 533 for 600 ns) | 1,319 |
| `flow` (no corner) | 471 by `signoff sim`, 2026-12-22 01:40 UTC | | |
| faults of the loop configuration (logic, converter, DAC bit 1) | 630 s of wall time | | |

CI-2234 (2026-12-22 22:34, commit ade4a52, clean clone, empty HOME) took 2,413 s (40 minutes) of wall time on 8 cores and 11,080 s (185 minutes) of CPU in all, user and system time of the whole `.ci/run` as `/usr/bin/time` gives it, within CI's budgets of 45 minutes and 200 CPU minutes. Its faults took 566 s of wall time after the benches.

CI-0335 (2026-12-22 03:35, commit 86f7f84, clean clone, empty HOME) ended SIGNOFF OPEN with exit 0, but it took 3,133 s (52 minutes) of wall time on 8 cores and 14,613 s (244 minutes) of CPU in all, user and system time of the whole `.ci/run` as `/usr/bin/time` gives it. Both were over CI's budgets. The growth since CI-2312 (33 minutes, 141 CPU minutes) comes from the flow bench, the model's new cases and its lead charge (model 2,359 s against 997), and the loop bench (5,061 s against 3,392): the ten-cycle runs now run the output buffer and cost about 35% more, the behavioural runs are 600 ns and take the `mmd` bench first, and at tt the ten-cycle runs wait for the 25-minute settling run, which sets the wall time. The largest single simulation is the tt settling run, 1,043 s of CPU, under the 30-minute limit for one run, but the tt loop bench as a whole took 1,963 s, over 30 CPU minutes. In SO-2151 and CI-2234 the tt loop bench took 1,594 and 1,596 s, under 30 CPU minutes, with settling runs of 877 and 888 s. Why the run costs less than in CI-0335 was not traced.

The clean-clone run before it, CI-1122 on commit 6d25837, ended SIGNOFF FAIL after 51 minutes. The spur bench stopped at slow, sample 5, on a floating-point edge in its balance (`doc/failures/spur-least-step-offset.md`), and the tt settling run, then 500 ns long, took 1,858 CPU seconds, over the 30-minute limit (`doc/failures/loop-settle-cost-reworked-vco.md`). The machine itself ran slower at that hour: a spur deck that took 5.4 s in CI-0620 at 06:20 took 9.9 s at 12:20 on an idle machine, so the CPU figures of the two runs are not directly comparable. Every other row of CI-1122 met its limit or stood on the open list.

Two cuts were measured by hand at slow on 2026-12-21 through `signoff sim signoff/tonal_sweep.toml BENCH --corner slow` (extracted `div2_cml`, the other blocks schematic). CPU seconds are the bench's `cpu_s`, which now also counts its Python process (about 0.4 s a spur sample). The machine's speed changed between the runs, so each row also gives runs that were the same before and after.

| Bench at slow | Before | After | Same work in both |
|---|---|---|---|
| `spur`, 10 samples (started 20:02 and 20:32 UTC) | 761 | 746 | pulse runs 86 and 79 s, so about 6% more at one speed |
| `loop` (started 20:09 and 20:52 UTC) | 1,681 | 838 | ten-cycle runs and preruns 798 and 403 s |
| fit alone on the same netlists, by hand, back to back (20:59 UTC) | 132 | 55 | |

The spur figure `spur_dbc` moved by at most 0.10 dB a sample, except sample 7 (0.18 dB, where the F = 1.0 search had left its run 10.3 fC off balance), and the worst of the 10 went from -65.68 to -65.78 dBc. The loop bench's ten-cycle figures were the same to the printed digit, and the behavioural settling run moved by at most 0.03 ps (phase error 45.15 and 45.14 ps, drift 27.62 and 27.60 ps, flatness 36.19 and 36.16 ps).

The loop bench at slow and fast now measures the oscillator alone for its runs: bands 0 and 4 over the control range, every band at vmid to choose the band, and that band's curve. Band 4 gives the control load and vmid, and bands 0 and 4 keep their own curves in the behavioural oscillator because the band pins are low until the logic drives them and then hold band 4 until the band write lands. The ten-cycle runs take their band and lock voltage from the fit, and the behavioural settling run its oscillator, with the detector, pump, filter and bias on transistors, so the other bands, the detector and the pump are not fitted there. At tt the model's step response gets band 4, the band that the transistor calibration chose, and the detector and pump fits. The `model` bench still fits every band, because its cold start and drift cases search them. The fit saves about 76 CPU seconds a run at slow; the fast and tt corners were not run. The spur bench's first run covers the same cycles as its measured run, so at N = 27.86 a step costs a second 24-cycle run where the search added a 6-cycle one, which takes back what the shorter balance at F = 1.0 saves.

### Route loads

Every net between blocks carries an estimated Metal3 route to ground, with its length taken from the floorplan in `circuits/README.md` and its load written once in `circuits/wires.spice`. The top level and the block benches include that file, so each block is driven and loaded as the chip will drive and load it. The detector's output inverters were doubled to 2u/4u to drive their 150 um routes (`doc/failures/pfd-output-drive-route.md`). The table gives each bench at tt before and after, as hand runs on 2026-12-22 (schematic blocks, extracted `div2_cml`). The runs before are of commit 7d20015, from 00:30 to 00:49 UTC, and the runs after are from 00:40 to 01:13 UTC, through `signoff sim signoff/tonal_sweep.toml BENCH --corner tt` for `vco`, `divider`, `pump` and `spur`, and `benches/run_deck.sh tt` for the other decks.

| Bench | Figure | Before | After |
|---|---|---|---|
| `vco` | coverage (GHz) | 3.191 to 3.800 | 3.187 to 3.792 |
| `vco` | least band overlap (%) | 77.56 | 77.56 |
| `vco` | Kvco over the lock window (MHz/V) | 152.4 to 203.9 | 151.9 to 202.9 |
| `vco` | control node load (pF) | 0.341 | 0.360 |
| `divider` | edge errors, 24 cases | 0 | 0 |
| `divider` | converter duty cycle (%) | 50.06 to 50.45 | 50.12 to 50.52 |
| `divider` | divider delay (ps) | 9.5 to 11.5 | 10.3 to 12.2 |
| `spur` | worst spur of 10 samples (dBc) | -74.76 | -73.56 |
| `pump` | reset charge (fC) | 6.98 | 7.59 |
| `pump` | code 0 offset (LSB) | 0.37 | 0.41 |
| `pump` | idle current (nA) | 5.56 | 5.95 |
| `mmd` | `fdiv` delay from the clock (ps) | 170.5 | 202.0 |
| `mmd` | `strobe` fall after `fdiv` (ps) | 40.4 | 30.0 |
| `pfd` | net width at zero offset (ps) | -4.5 | -6.2 |
| `pfd` | least up pulse (ps) | 176 | 179 |
| `pfd` | power (mW) | 0.065 | 0.089 |
| `out_buffer` | 20-80% rise and fall into 200 fF (ps) | 35.3, 33.2 | 35.6, 33.3 |

The converter was then reworked for its duty cycle with slow models at -40 C (`doc/failures/cml2cmos-slow-cold-duty.md`), and with it the `vco` bench at tt (01:20 UTC) gave the same coverage and overlap to the digits above and Kvco of 151.8 to 202.9 MHz/V, and the `divider` bench (01:23 UTC) no edge error, a duty cycle of 50.08 to 50.32% and a converter delay of 196 to 200 ps, against 209 to 213 ps before. The `spur` bench (01:36 UTC) gave -73.56 dBc again. The results table gives those three runs. The mmd still counts every modulus without error, `out_buffer` gives no runt pulse, and the pump's other rows stand in its table above. The `fdiv` route adds 31 ps before the detector, which the loop takes up as a fixed delay ahead of `clkd`, where the loop bench measures its phase. The behavioural settling deck of `benches/loop.py` holds the detector, pump and filter without the top level, so it does not yet carry these loads.

## First divider layout

`div2_cml` is the one drawn block. `layout/div2_cml.py` places the kit's npn13G2, rppd, cap_cmim and ptap1 cells by coordinates and draws their wires, and `make layout` writes `build/gds/div2_cml.gds`. In each latch the hold pair sits outside the track pair, both centred on the latch axis, with the loads side by side on that axis and the tail centred under its latch. The coupling capacitors and clock bias resistors sit between the two latches, so both clock lines run the same 41 um. `signoff/div2_cml.toml` (kind analog) checks the drawn block alone, and under `signoff/tonal_sweep.toml` every bench that instantiates `div2_cml` simulates its extracted netlist (capacitance only).

![div2_cml layout](doc/plots/div2_cml_layout.png)

| Figure | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|
| DRC errors (kit deck) | 0 | | | CI-1223, `signoff/div2_cml.toml` | layout |
| LVS | match, 29 devices, 7 ports | | | CI-1223 | layout |
| Area (um2) | 6,058 (101.6 x 59.6 um) | | | CI-1223 | layout |
| Extracted wiring (fF) | 113.9 | | | CI-1223 | extracted |
| Least input swing a side that divides at 4.1 GHz (mV), limit 75 | 30.4 | 63.9 | 20.6 (the search's floor) | CI-1223, bench `div2` | extracted |

The row's limit sits below the least tank swing the VCO gives at any corner, about 110 mV a side. The first drawn version needed 109 mV at slow, so the clock shunt capacitors left the schematic and the clock lines were shortened (`doc/failures/div2_cml-slow-sensitivity.md`); the bases now see 0.60 of the tank swing instead of 0.49.

The extracted netlist that signoff writes gives each HBT only its emitter count, so self-heating is on in every extracted run, while the schematic keeps `selft=0` with a `dtemp`. Every extracted run prints "The temperature limiting function received NaN" once at its start and then completes.

### Schematic against extracted

Hand runs of `benches/divider.py` at tt, band 3 at vmid (`--extracted` for the second column), on 2026-12-21 with the VCO as it stood before its band-step rework and before the route loads, so the coverage in this table is that VCO's (CI-0335 gives 3.187 to 3.792 GHz on the present one, see Results). The schematic column is `circuits/div2_cml.spice` as it now stands (no wire estimates, no clock shunt capacitors), the last column the schematic before the layout, with its wire estimates and shunt capacitors.

| Figure | Schematic | Extracted | Schematic before the layout |
|---|---|---|---|
| Tank frequency (GHz) | 3.4956 | 3.4938 | 3.4919 |
| Divider delay, tank crossing to output crossing (ps) | 5.0 | 10.7 | 8.8 |
| Output swing, differential peak to peak (mV) | 639 | 619 | 611 |
| Divider supply current (mA) | 1.480 | 1.476 | 1.476 |
| `vco` bench coverage (GHz) | 3.125 to 3.923 | 3.124 to 3.920 | |
| `vco` bench least band overlap (%) | 64.27 | 64.25 | |

The extraction adds 5.7 ps of delay, which the loop sees as a fixed phase offset inside the feedback path, and moves the tank by under 0.1%. In the loop it moved the tt settled error from 75.9 to 74.8 ps, the drift from 7.7 to 8.4 ps and the model's agreement from 9.6 to 10.6% (hand runs of `benches/loop.py --bench loop --corner tt` on the same logic and pump, 2026-12-21, the schematic with its wire estimates against the extracted netlist), and CI-0620 gave 75.3 ps, 8.1 ps and 10.4% on the extracted netlist. The ten-cycle runs at tt cost the same with either netlist (250 s for the lead run in CI-1221 on the schematic, 247 s in a hand run on the extracted netlist) and gave no count or sign error.

## Release view

`signoff run signoff/tonal_sweep.toml --release` last ran on 2026-12-21 (clean clone of commit 9b3ba63, 08:56 to 10:28 UTC) and ended SIGNOFF FAIL, as a release view must while anything is open. It was not run again on the present design, because one whole run takes about 50 minutes. By the rows of SO-2151, these stand between the IP and SIGNOFF PASS:

| Row or item | SO-2151 | Why |
|---|---|---|
| `lock_balance_charge` (project row) | +11.38, +8.59 and +12.58 fC against 3 | the settling runs' balance points lie 43 to 47 ps above the transistors' zero-charge point |
| `pump_mismatch`, `pump_leakage`, `pump_reset_charge`, `pump_dac_zero_offset`, `pump_dac_gain_window` (project rows) | 2.35%, 16.1 nA, 54.2 fC, 1.39 LSB, 3.88% at their worst corner | the pump's own targets, ten recorded attempts at the DAC, and the reset pulse's charge at slow with the longer reset |
| open items without a row | `signoff/pending` | plan budgets (Kvco, drift window, swing, logic power), crossings, the tt foot case |
| every other row | met | |

`signoff run signoff/div2_cml.toml` ended SIGNOFF PASS in a hand run of the same commit that ended at 22:25 UTC.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE (d_cosim), Verilator, Icarus Verilog, OpenVAF, Yosys, KLayout with the kit's PCells, Magic and Netgen, Python 3 with pip, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification; only a last line of SIGNOFF PASS means the IP is signed off, and SIGNOFF OPEN means that everything that failed is on the open list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim and the layout, and runs the loop bench at the typical corner: the whole transistor settling run, the ten-cycle runs and the model's step response (about 45 CPU minutes, 30 minutes on 3 cores) |
| `make test` | installs the Python packages and runs the measurement tests and the logic testbench |

`.ci/run` installs what it uses, checks that each design tool is present, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`.

Other targets run one piece by hand. `CORNER` is `tt`, `slow` or `fast`.

| Command | What it does |
|---|---|
| `make model-loop CORNER=slow` | the model bench: block runs, fit, cold start, recalibration, drift, lock-window edge and varactor-foot cases, loop gain over every band's window and every case's control range, and at slow the noise budget |
| `make layout` | the drawn `div2_cml`, `build/gds/div2_cml.gds`, from `layout/div2_cml.py` |
| `make divider-long CORNER=slow` | the divider bench with 200 output cycles in every case on the extracted netlist (about 30 CPU minutes a corner) |
| `make settle` | the whole transistor settling run from 1 ns for 1.3 us at tt, every filter node at the lock voltage; one ngspice run of about 55 CPU minutes, over the 30 minutes allowed for a run in CI, so it is run by hand (see Long settling run) |
| `make blocks CORNER=tt` | every block bench at one corner |
| `make logic-bench-verilator` | the self-checking logic bench, the reset test and the bring-up run |
| `make logic-bringup` | the C++ bring-up code on the Verilated logic |
| `make flow` | the logic through the stock OpenROAD flow, its slack at slow and fast, route violations and power (about 8 CPU minutes, two threads while it routes) |
| `make crossings` | every block's shortest bench at the four corner crossings of `doc/crossings.md` (about 80 CPU minutes, 30 on 3 cores) |
| `make datasheet RUN=... DATE=... COMMIT=...` | `doc/datasheet.md` from a whole sign-off run in `build/signoff` |
| `make logic-synth` | synthesis of the logic with yosys, as a check |

### Tests

`make test` runs the known-answer tests in `tests/`, and you can run them alone with `python3 -m pytest -q tests` in a few seconds. On 2026-12-22, 81 slips were planted one at a time in a copy of the measurement code and the datasheet generator, such as a time half a picosecond late, an aggregate over the wrong cases or cycles, or one of the generator's checks removed, and the tests caught all 81, against 9 for the tests of commit 7d20015. The first round caught 78, because the count-error tests planted their error in a middle cycle only, so counts that left out the first or the last cycle passed until cases with the error on those cycles were added.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, `tonal_sweep.spice`, which connects them, and `wires.spice`, the estimated routes between them on the floorplan of `circuits/README.md` |
| `benches/` | block benches (plain ngspice decks), the loop bench `loop.py`, its measurement code and a deck runner |
| `layout/` | the layout script of `div2_cml` and the script that draws its PNG |
| `rtl/` | the control logic in SystemVerilog, with its register map in `rtl/README.md` |
| `bringup/` | the C++ bring-up code and its harness on the Verilated logic |
| `flow/` | the logic's design configuration and constraints for the stock OpenROAD flow, and its timing, power and plot scripts |
| `model/` | the fitted loop model, the loop gain and the noise budget, described in `model/README.md` |
| `tests/` | pytest known-answer tests, the logic testbench and reset test, and planted faults in `tests/faults/`; `tests/cases/` holds inputs the project writes itself |
| `signoff/` | the sign-off configurations (the loop's, and the drawn `div2_cml`'s), the locked limits and the open list |
| `doc/` | the datasheet with its template and generator, the crossings record, the design review table and the design failure notes |

## Blocks

| Cell | Supply | Ports |
|---|---|---|
| `coil_pi` | passive | `a b ct` |
| `vco` | avdd | `tank_p tank_n vctrl band0 band1 band2 ibias avdd dvdd vss` |
| `div2_cml` | avdd | `in_p in_n out_p out_n ibias avdd vss` |
| `cml2cmos` | dvdd | `in_p in_n out dvdd vss` |
| `out_buffer` | dvdd | `in clk_en out dvdd vss` |
| `mmd` | dvdd | `clk m0 m1 m2 m3 m4 fdiv strobe dvdd vss` |
| `pfd` | dvdd | `ref fdiv up upb dn dnb outside dvdd vss` |
| `charge_pump` | avdd | `up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vctrl ibias vmid avdd dvdd vss` |
| `loop_filter` | passive | `in vctrl vss` |
| `bias` | avdd | `enable ibias_cp ibias_vco ibias_div vmid avdd vss` |

You run a block bench by hand with `benches/run_deck.sh CORNER benches/BLOCK.sp`, where CORNER is `tt`, `slow` or `fast`, or all of them at one corner with `make blocks CORNER=tt`.

## Control logic

The logic in `rtl/` runs the start-up sequence, the band search, lock and loss-of-lock detection with watchdogs on both clocks, the register block on `bus_clk`, the triangle and the MASH with its DAC code. Its ports, registers and the preset mode that the loop decks use are tabled in `rtl/README.md`.

### Bring-up

The bring-up code in `bringup/bringup.cpp` starts the loop over the register bus. It is plain C++17 and reaches the logic only through `tonal_sweep::Bus` (`read32`, `write32`, `wait_us`), which you implement on your own register access and timer. `start(bus, settings)` refuses an NFRAC and SSC pair past the limit before it writes anything, turns the loop off, checks the bus by reading BAND back, writes and reads back the settings, and enables the loop. It then reads STATUS every microsecond for up to 40 us until lock, `cal_fail` or `ref_lost`, sets `ssc_en` and checks for 40 us that lock holds. With the defaults it returns after about 50 us. On an error it leaves the registers as they are, so that STATUS keeps the cause, and `check(bus)` gives the same codes for a running loop.

| Code | Name | Meaning | What you do |
|---|---|---|---|
| 0 | `ok` | locked, spreading on if asked, lock held through the hold check | nothing |
| 1 | `bus_fault` | BAND, QNC or CTRL did not read back what was written, because the register block is held in reset or `bus_clk` is missing | release the logic's reset, check `bus_clk` (at most 50 MHz), start again |
| 2 | `setting_refused` | NFRAC plus the depth (step times half period) passes 1174405, where F would leave 0.93 to 1.0 | reduce NFRAC or the spread depth |
| 3 | `calibration_failed` | STATUS `cal_fail`: no band within 5 counts (about 2%) of the target, or a search window not complete in 512 reference cycles because `fdiv` is missing; the pump stays held | check the reference frequency and NFRAC against the VCO range, and the VCO and divider supplies, then start again |
| 4 | `calibration_timeout` | neither `cal_done` nor `cal_fail` within the time-out, because the reference domain is not running (a reference that never started shows no `ref_lost`) | check that the reference reaches the logic, then start again |
| 5 | `lock_timeout` | a band was chosen (or given by override) but lock did not come within 40 us | check the detector, pump and filter, and the override band if you gave one, then start again |
| 6 | `reference_lost` | STATUS `ref_lost`: no reference edge for 16 `fdiv` cycles; `clk_en` is closed and the pump held | restore the reference (`ref_lost` clears after four edges), then start again |
| 7 | `lock_lost` | lock fell or `lost_lock` was set during the hold check or at a later `check` | read STATUS, clear `lost_lock`, start again; with `recal_on_loss` the logic searches again by itself |

`bringup/harness.cpp` links the code into the Verilated `tonal_sweep_logic` as its bus master, inside the logic bench's behavioural loop (reference and divider edges, detector and pump, oscillator bands and gain) on its own time wheel. It runs 13 starts, among them a normal start, a calibration that can't succeed (oscillator 12% high), a divider stopped during the search, a detector flag stuck outside the window, a reference stopped during the search and in lock, an NFRAC past its limit, a logic held in reset and a lock lost after spreading starts, and checks the code that each returns. `make logic-bringup` builds and runs it, `make test` runs it, and the `logic` bench prints its failed checks as `logic.bringup_failures`.

### Through the stock flow

`flow/` holds the design configuration of the logic for the kit's stock OpenROAD flow, and `make flow` runs `benches/flow.py`, which runs the flow and judges the routed result. The constraints create the three clocks below and bound every crossing between them to the shorter of the two periods, with no hold check, because each ends in a two-flop synchroniser or a handshake register. They bound the asynchronous reset's wire to 1.0 ns and give each port a fifth of its period from the mean clock arrival. The bench times the routed layout with the flow's extracted parasitics at the slow and at the fast corner, one corner at a time, with a 5% derate, counts the router's remaining violations, and takes the logic's power from the routed netlist at the typical Liberty (1.20 V, 25 C) with register activity from a 16 us Icarus run of the top in lock with spreading on (`flow/power_tb.sv`). Synthesis uses the flow's wrapped arithmetic operators, because the default mapping left the `fdiv` adders too slow for 6.0 ns at the slow corner (`doc/failures/flow-fdiv-arithmetic.md`).

| Clock | Port | Period | Note |
|---|---|---|---|
| `ref` | `ref_clk` | 8.0 ns | 125 MHz reference |
| `fdiv` | `fdiv` | 6.0 ns, high 1.0 ns | fVCO,max / 24; its reset is released on the falling edge and has the 5.0 ns low phase |
| `bus_clk` | `bus_clk` | 20 ns | 50 MHz register bus |

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| Worst setup slack (ns) | at least 0 | 0.351 | 0.763 |
| Worst hold slack (ns) | at least 0 | 0.194 | 0.051 |
| Violations after detailed routing | 0 | 0 | |
| Logic power at typical, 125 MHz, locked and spreading (mW) | at most 90 with the analog | 7.32 | |

These figures come from `signoff sim signoff/tonal_sweep.toml flow` on 2026-12-22 at 01:40 UTC on commit fef694f (two threads, OpenROAD 26Q2, yosys 0.69), on the routed logic of 7,333 cells without fill. The run cost 471 CPU seconds. The flow is the sign-off bench `flow` (no corner), so CI runs it in every `signoff run` of `signoff/tonal_sweep.toml`. CI-2312 took 141 CPU minutes before the flow was declared, so about 149 are expected with it, within CI's 200. OpenROAD runs with two threads (`NUM_CORES = 2` in `flow/config.mk`), so the bench takes two of CI's cores while it routes. The logic's power is over the plan's 3 mW budget, which `signoff/pending` lists as `logic_power_budget`, and `rtl/README.md` gives the size and power before and after the latest cut.

The first whole run (2026-12-21 10:11 UTC, 8,959 cells) cost about 35 CPU minutes, because detailed routing started from about 2,500 violations and ripped up the whole chip twice. Global routing now keeps most of Metal2 and Metal3 free, every cell is placed with one site of space on each side, synthesis prefers Brent-Kung adders, and global placement is driven by wirelength alone (`doc/failures/flow-route-cost.md`).

![Routed logic](doc/plots/logic_layout.png)

The plot is drawn by `flow/plot_layout.py` from the first whole run (10:11 UTC).
