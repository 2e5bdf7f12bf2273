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

The table holds the figures met so far. Every other row of the specification stands open in `signoff/pending`, which CI prints. The loop figures come from one run of `.ci/run` on a clean clone at 2026-12-20 18:00, whose `signoff run` ended SIGNOFF OPEN with `lock_transistor_typical` and `power_analog` met; they are schematic figures (no block is drawn yet), with every block on transistors and the logic in d_cosim.

| Figure | Value | Run | Source |
|---|---|---|---|
| Lock phase error, mean of the last 32 cycles, MASH phase removed | 14.6 ps (limit 100 ps) | `signoff run`, bench `loop`, tt, settling run | schematic |
| Residual phase error, rms over the same cycles | 5.9 ps (a noiseless run, so no random jitter) | same run | schematic |
| Initial phase error, divider late | 931 ps | same run | schematic |
| Analog power, both supplies, last 32 cycles | 18.2 mW (limit 90 mW with the logic) | same run | schematic |
| Divide counts that differ from the command, whole run | 0 | same run | schematic |
| CPU time of the settling run, 1.3 us at 5.74 ps steps | 3,989 s, 17.6 ms a step | same run | schematic |
| CPU cost of a step, ten-cycle run | 19.3 ms | `python3 benches/loop.py --cycles 10`, tt, by hand | schematic |
| Lock point of the calibrated band | band 4 at 1.262 V | same `signoff run` | schematic |
| CI wall time | 4,260 s | `.ci/run` on a clean clone, 8 cores | — |

![Lock transient](doc/plots/lock_transient_tt.png)

The plot is drawn by `benches/plot_settle.py` from the settling run above. The grey points are the phase error at the detector, which the MASH moves by up to one divider input period, and the line is that error less the phase the MASH commands. The settling run took about 66 minutes of CPU, against the 40 minutes planned for it.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE (d_cosim), Verilator, Icarus Verilog, Python 3 with pip, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification; only a last line of SIGNOFF PASS means the IP is signed off, and SIGNOFF OPEN means that everything that failed is on the open list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, and runs the closed loop on transistors at the typical corner (about 80 minutes on one core) |
| `make test` | installs the Python packages and runs the measurement tests and the logic testbench |

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run signoff/tonal_sweep.toml`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `tonal_sweep.spice`, which connects them |
| `benches/` | block benches (plain ngspice decks), the loop bench `loop.py`, its measurement code and a deck runner |
| `rtl/` | the loop logic in SystemVerilog |
| `model/` | the behavioural loop used to close the loop before the transistor blocks |
| `tests/` | pytest known-answer tests and the logic testbench; `tests/cases/` holds inputs the project writes itself |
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
