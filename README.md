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

Every figure below comes from the one `signoff run` of `.ci/run` on a clean clone at 2026-12-21 01:37 (run CI-1221), unless its row names a hand run. Figures marked model come from the fitted loop model, schematic from the transistor blocks as drawn in `circuits/` (no block is laid out yet), and behavioural from a settling run with the oscillator and dividers fitted at the corner around transistor detector, pump, filter and bias. Every row of the specification that is not met, and every part not built, stands in `signoff/pending` with its best figure and reason; CI prints that list, and `signoff run` ends SIGNOFF OPEN.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO coverage, low end (GHz) | at most 3.42 | 3.123 | 3.012 | 3.252 | schematic, bench `vco` |
| VCO coverage, high end (GHz) | at least 3.58 | 3.917 | 3.770 | 4.077 | schematic, bench `vco` |
| Least band overlap (%) | at least 20 | 64.3 | 57.6 | 68.9 | schematic, bench `vco` |
| Kvco over the lock window (MHz/V) | design 165 | 154 to 173 | 149 to 183 | 156 to 182 | schematic, bench `vco` |
| Lock time from enable (us) | at most 20 | 8.05 | 8.09 | 7.96 | model, cold start with band search |
| Spread depth (%) | 0.45 to 0.55 | 0.501 | 0.502 | 0.501 | model |
| Spread tracking (ppm) | at most 100 | **133** | **487** | **248** | model, worst of the cold, band-edge and drift cases |
| Least bandwidth (MHz) | at least 0.825 | 1.168 | **0.464** | 1.181 | model, every band's lock window |
| Greatest bandwidth (MHz) | at most 2.175 | 2.089 | 1.799 | **2.277** | model |
| Least phase margin (deg) | at least 50 | 63.9 | 59.5 | 64.3 | model |
| Random jitter, N = 27.86, spread off (ps) | at most 1.5 | | **4.09** | | model and noise-budget estimate |
| Settled phase error, last 32 cycles (ps) | at most 100 | 48.8 | 37.8 | 22.1 | tt schematic (whole transistor loop), slow and fast behavioural |
| Drift between the halves of those cycles (ps) | at most 20 | **26.1** | 11.2 | 4.4 | as above |
| Lock phase error, whole transistor run (ps) | at most 100 | 48.8 | | | schematic |
| Count errors in the ten-cycle runs | 0 | 0 | 0 | 0 | schematic, lead and lag runs |
| Ten-cycle runs with a wrong-signed correction | 0 | 0 | 0 | 0 | schematic, second clean-clone CI run of 02:35 on the final code (below) |
| Model against transistors on the 300 ps step (%) | at most 20 | **33.4** | | | model and schematic |
| Analog power, both supplies (mW) | at most 90 with the logic | 19.2 | | | schematic, last 32 cycles of the settling run |
| Logic bench failures, cases | 0, at least 6 | 0 of 200 checks, 16 cases | | | logic, Verilator |
| Unknown outputs after reset | 0 | 0 of 11 | | | logic, Icarus |

Bold figures miss their limit. The jitter is an estimate, because ngspice's devices are silent in a transient: VCO noise comes from the impulse sensitivity of 48 charge kicks in one transient and `.noise` at 16 points of the cycle, the pump, bias and filter from `.noise`, and the MASH residue from the simulated charge of every DAC code run through the logic's modulator. Of the 4.09 ps, 4.00 ps is that residue, because the pump's DAC gives 0.78 LSB a code for positive and 0.43 for negative codes at slow; with a perfect DAC it would be 0.31 ps, so the jitter and tracking rows wait on the DAC (four designs are recorded in `doc/failures/charge_pump-*`).

The ten-cycle runs of CI-1221 judged the correction from the modulator's first coded edge but placed the reference for an error of 300 ps at the first divider edge, so the logic's six held intervals of modulus 14 (about 40 ps of uncommanded lag each) brought the lead runs at tt and fast to within 15 ps of zero before the MASH started, and those two runs counted as overshoots. The bench now places the reference so that the error reaches its value when the modulator starts, and the row above comes from `python3 benches/loop.py --bench loop --short-only` at each corner on that code (hand runs at 02:00), and whole hand runs of the loop bench at each corner, which differed only in a settling preset that was not kept, also gave no wrong sign. The same held lag sets the settling drift at tt, recorded in `doc/failures/loop-held-intervals-drift.md`.

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

![Lock transient at tt](doc/plots/lock_transient_tt.png)

![Phase noise by source at slow](doc/plots/phase_noise_slow.png)

The tuning curves are drawn by `benches/plot_tuning.py` from the tt run of bench `vco`, the lock transient by `benches/plot_settle.py` from the tt settling run of CI-1221 (the rise over the first 50 ns is the logic's six held intervals of modulus 14 after reset), and the phase noise by `model/plot_noise.py` from a hand run of the noise budget at slow; each script names its run.

### CPU time

The benches run side by side, one core each, and the tt loop bench runs its settling run, its ten-cycle runs and the model beside each other. CPU seconds are from CI-1221 on 8 cores.

| Bench | tt | slow | fast |
|---|---|---|---|
| `vco` | about 175 | about 230 | about 245 |
| `model` | 485 | 747 (noise budget included) | 409 |
| `loop` | 2,603 (settling run 1,576, 18.1 ms a step) | 1,447 (behavioural settling run 562) | 1,605 (behavioural settling run 549) |
| `logic` (no corner) | 37 | | |
| logic fault | 33 | | |

The second clean-clone run of `.ci/run`, on the final code, ended SIGNOFF OPEN in 27 minutes of wall time with the same figures and no wrong-signed run. The whole of CI-1221 took 32 minutes of wall time on 8 cores and about 135 CPU minutes, of which `make test` took about 2. The `vco` figures are wall seconds of one single-threaded deck run. On 2 cores the same work takes about 70 minutes, within CI's 120.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE (d_cosim), Verilator, Icarus Verilog, OpenVAF, Yosys, Python 3 with pip, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification; only a last line of SIGNOFF PASS means the IP is signed off, and SIGNOFF OPEN means that everything that failed is on the open list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, and runs the loop bench at the typical corner: the whole transistor settling run, the ten-cycle runs and the model's step response (about 45 CPU minutes, 30 minutes on 3 cores) |
| `make test` | installs the Python packages and runs the measurement tests and the logic testbench |

`.ci/run` installs what it uses, checks that each design tool is present, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`.

Other targets run one piece by hand. `CORNER` is `tt`, `slow` or `fast`.

| Command | What it does |
|---|---|
| `make model-loop CORNER=slow` | the model bench: block runs, fit, cold start, spreading, band-edge and drift cases, loop gain, and at slow the noise budget |
| `make settle` | the whole transistor settling run from 1 ns for 1.3 us at tt (about 66 CPU minutes), with its dated figures |
| `make blocks CORNER=tt` | every block bench at one corner |
| `make logic-bench-verilator` | the self-checking logic bench and the reset test |
| `make logic-synth` | synthesis of the logic with yosys, as a check |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `tonal_sweep.spice`, which connects them |
| `benches/` | block benches (plain ngspice decks), the loop bench `loop.py`, its measurement code and a deck runner |
| `rtl/` | the control logic in SystemVerilog, with its register map in `rtl/README.md` |
| `model/` | the fitted loop model, the loop gain and the noise budget, described in `model/README.md` |
| `tests/` | pytest known-answer tests, the logic testbench and reset test, and planted faults in `tests/faults/`; `tests/cases/` holds inputs the project writes itself |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | the design review table and the design failure notes |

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
| `charge_pump` | avdd | `up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac_sign strobe cal vctrl ibias vmid avdd dvdd vss` |
| `loop_filter` | passive | `in vctrl vss` |
| `bias` | avdd | `enable ibias_cp ibias_vco ibias_div vmid avdd vss` |

You run a block bench by hand with `benches/run_deck.sh CORNER benches/BLOCK.sp`, where CORNER is `tt`, `slow` or `fast`, or all of them at one corner with `make blocks CORNER=tt`.

## Control logic

The logic in `rtl/` runs the start-up sequence, the band search, lock and loss-of-lock detection with watchdogs on both clocks, the register block on `bus_clk`, the triangle and the MASH with its DAC code. Its ports, registers and the preset mode that the loop decks use are tabled in `rtl/README.md`. The C++ bring-up code is not built yet.
