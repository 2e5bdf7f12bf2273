# Block swaps in the behavioural loop

Each deck here is a copy of the behavioural loop (`model/behavioural_loop.sp`) in which one more group of blocks runs on the project's transistor subcircuits. The VCO, the dividers and the logic stay behavioural. The VCO keeps its gain of 145 MHz/V and its lock voltage of 1.25 V. The whole loop on transistors is covered by `benches/loop.py`.

| deck | blocks on transistors | stand-ins that remain |
|---|---|---|
| `behavioural.sp` | none (reference run) | every block |
| `filter.sp` | loop_filter | 1.45 pF varactor load on vctrl |
| `pump.sp` | loop_filter, bias, charge_pump | detector (bridged to the pump with 50 ps edges), VCO and divider bias diodes |
| `detector.sp` | loop_filter, bias, charge_pump, pfd | reference through 50 ohm into a 300 fF pad, fdiv bridged with 50 ps edges |

Every deck starts with the divider 1 ns late (reference leading) at N = 27.86 and runs 0.6 us with trap and a maximum step of 5.74 ps. It prints the mean phase error less the phase that the MASH commanded through the DAC, over the first and the last 32 reference cycles, and the CPU time of the whole ngspice run.

## Running

The cosimulation paths are relative, so you must run a deck in a folder two levels below `build/`. If `build/logic/` lacks `loop_logic.so` or `mmd_model.vvp`, run `make all` first.

```
benches/run_deck.sh tt model/swaps/filter.sp build/runs/swaps
```

Run one deck at a time. In `detector.sp` the behavioural detector stays in as an observer on the pad and on fdiv, so its residual includes the offset of the detector on transistors. The same residual taken from the transistor detector's own up and dn outputs is printed as `last_detector_residual_ps`.

## Results

The figures come from mixed behavioural and schematic runs at tt (27 C, dvdd 1.2 V, avdd 2.5 V), each made by `benches/run_deck.sh tt model/swaps/DECK.sp build/runs/swaps`.

| deck | first 32 residual (ps) | last 32 residual (ps) | last 32 rms residual (ps) | CPU (s) | locked |
|---|---|---|---|---|---|
| `behavioural.sp` | 405.4 | -139.2 | 12.5 | 7 | yes |
| `filter.sp` | 402.1 | -137.5 | 12.4 | 10 | yes |
| `pump.sp` | 416.2 | -97.2 | 12.7 | 311 | yes |
| `detector.sp` | 382.1 | -117.3 | 13.8 | 495 | yes |

A run counts as locked when the rms residual over the last 32 cycles stays near the behavioural loop's 12.5 ps and vctrl ends within 4 mV of 1.25 V. The largest single-cycle residual in the last 32 cycles was 122 to 165 ps in every deck, far inside the detector's range. The mean residual is still settling at 0.6 us in every deck, because the filter's zero at 267 kHz leaves a slow tail. For that reason, the last-32 means show how far each swap moves the settling, not the final static offset. The transistor detector's own residual in `detector.sp` is -86.1 ps. The CPU times were taken on a shared machine, and a repeat of `detector.sp` took 425 s.
