# Jitter and spread tracking still wait on the DAC

The rows `jitter_rms` (1.5 ps at slow) and `spread_tracking` (100 ppm) are missed because the pump's cancellation DAC gives a different charge per code for positive and negative codes, so part of the MASH's quantisation error is never cancelled. The last whole run (CI-0620, model and noise-budget estimate, schematic pump) gave 4.10 ps at slow, 4.0 ps of it the MASH residue, and 133, 478 and 251 ppm at tt, slow and fast. These are the recorded attempts at the DAC, each with its best figure.

| Attempt | Note | Best figure | Why it stopped |
|---|---|---|---|
| 1. Binary DAC beside the balanced pump (kept in `circuits/`) | "Charge pump DAC gain falls at the ends of the lock window" | gain 0.81 to 0.93 at tt and vctrl 1.25 V; sign split 65 to 75% at slow; jitter 4.10 ps at slow (CI-0620) | sink cells share one strobe pair, so their drain voltage follows code and vctrl |
| 2. Binary slices, each with its own cells, through the resistor shifter | "Charge pump DAC slices too slow through the resistor shifter" | code +16 gave 12.5 LSB, code -16 5.6 LSB (tt, pump bench) | source gates settled over more than 1 ns |
| 3. Full-swing switch drivers | "Charge pump full-swing switch drivers made false current" | code -16 gave 5.9 LSB; up 281 against 249 uA down (tt) | 2.5 V gate swing coupled about 100 fC into vctrl |
| 4. Replica current-steering DAC | "Charge pump replica DAC still splits by sign" | sign split 5.2% tt, 9.5% slow, 7.6% fast | source shifters overshot and starved |
| 5. Replica DAC with reworked shifters (never committed; its netlist is lost) | "Charge pump DAC source shifters overshot and moved the source node", "... starved their tails at slow" | sign split 1.2 to 3.8%; model jitter 0.81 ps at slow, tracking 101 ppm at tt and 123 ppm at slow (hand runs, QNC trim 23) | loop costs 1.5 times the CPU (tt settling run 2,260 s, over 30 minutes for one simulation), reset charge -21.7 fC moves the model 24.7% off the transistors, 128.9 ps settled at slow |
| 6. Offset-binary sink DAC, one unit for every bit, a fixed 32-unit source, two's complement pins (commit 86f96c6) | "Charge pump offset-binary DAC leaves a code 0 offset at fast" | no wrong sign; sign split 0.71, 1.48, 0.56% and size split 0.42, 1.69, 0.26% at tt, slow, fast; gain 0.946 to 1.047 (trim 16); model jitter 1.37 ps at slow, tracking 114, 110 and 75 ppm at tt, slow and fast (hand runs); loop deck 9.8% more PSP devices | in the clean-clone run CI-1600 the whole transistor settling run at tt ended 142 ps off (drift 21.1 ps) and the model's band-edge case at tt ended out of lock; code 0 offset -3.4 LSB at fast |
| 7. Offset-binary DAC rebuilt with K = 20 (`dac5` the 32-unit bit, u = code + 20), code latch, units on their own gate line, fixed source mirrored from that line, on the base's starved-tail shifters (commit ead67be) | "Charge pump K = 20 DAC on the starved-tail shifters leaves a code 0 offset at slow and fast" | splits within 0.35% and gain within 2.1% of trim 16 over 0.8 to 1.7 V at tt, slow and fast; code 0 offset 0.93, 3.65 and 2.66 LSB (`build/runs/pump/v1b-*`, 2026-12-21 20:16 UTC) | the code 0 offset followed the shifter's edges, M3 and M4 were still open, and the latch opened only 182 to 307 ps after the strobe |
| 8. Shifters with clamped levels, an nmos to ground against an rppd from avdd, speed-up capacitors kept | "Charge pump shifters with clamped levels broke before make through their speed-up capacitors" | splits within 0.5%; code 0 offset -3.2 to -13.5 LSB and reset charge 34 to 43 fC at tt, slow and slow_fast_passives (`v2-*`, 20:09) | the capacitor lifted the gate that turns off by 1 V at once, both switches were nearly off, and the fixed source's stored charge went to the dummy node |
| 9. Cross-coupled pmos loads, gates from 0 V to avdd | "Charge pump shifters with cross-coupled loads left the code 0 offset following vctrl" | code 0 offset 0.79 to 2.71 LSB at tt without capacitors (`v6-tt`, 20:27) | both edges about 0.4 ns; the switching instant follows vctrl |
| 10. rppd shifters without capacitors, so each switch makes before it breaks; preset behind a pass gate; wider fixed source (in `circuits/`, commit d85e014) | "Charge pump with make-before-break shifters still misses its reset charge, code 0 offset and hot leakage" | gain within 2.5% of trim 18 over 0.8 to 1.7 V and splits within 0.4% at tt, slow, fast and fast_hot; mismatch 2.43%, reset charge 11.8 fC, idle 15.8 nA at slow; code 0 offset 1.40 LSB at fast (`v14-*`, 21:13) | the up and fixed switches conduct late at low vctrl, where they are saturated, so the reset charge and the code 0 offset move with vctrl |

Attempt 5 meets the jitter row on its own, so the jitter row is not out of reach for the design, only for a loop whose transistor run fits the 30-minute limit on one simulation. Tracking stayed over 100 ppm even there. With the reworked VCO the least bandwidth at slow rose from 0.47 to 0.96 MHz while tracking at slow went from 478 to 508 ppm (model bench by hand, earlier pump), so the DAC, not the bandwidth, holds that row. To meet both rows, you would need the replica DAC with a sign split under 2% and a cheaper loop deck (fewer PSP devices in the DAC's unit cells). Attempt 6 meets the jitter row at slow (1.365 ps in CI-1600) on a loop deck 9.8% larger than the earlier one, but not the tracking row at slow (107.6 ppm), and it broke the transistor lock rows at tt, so it left `circuits/` (commit 86f96c6 holds it).

Attempts 7 to 10 follow the design review's M1 to M5, M20, M23 and M24 on the base of attempt 6. One unit kind for every code now holds the gain and both splits everywhere they were run, and the crossings are in `doc/crossings.md`. What stops the pump is the switch drive at the ends of the control range: the reset charge (within 6 fC) and the code 0 offset (within 0.5 LSB) move with vctrl because a pmos switch whose gate falls to ground conducts only late in its fall when vctrl is low. A shifter whose on level follows vctrl, or a cascode that holds the up and fixed sources' drains, would be the next thing to try. The splits are within 1%, so the plan's fallback for splits held by the edges (two input periods at Icp/32, with the divider and logic changed) is not called for.
