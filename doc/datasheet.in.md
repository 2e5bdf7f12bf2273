# tonal-sweep datasheet

tonal-sweep is a spread-spectrum clock generator IP on IHP SG13G2. You feed it a 125 MHz reference and it gives you a 1.75 GHz clock for the fabric of a network switch die, spread downward by 0.50% with a 31.25 kHz triangle. You can switch spreading on and off through a register while the loop stays locked.

The IP is a fractional-N charge-pump loop. An HBT LC VCO runs at 3.5 GHz and an AC-coupled CML divide-by-2 with its own bias makes the output. A multi-modulus divider driven by a second-order MASH 1-1 closes the loop, and a current DAC in the pump, latched on a strobe from the divider, cancels the MASH's quantisation error. The pump current comes from a constant-gm bias on the filter's resistor type, so pump current times filter resistance tracks over process and temperature. Control logic in SystemVerilog brings the loop up, searches the VCO band, watches lock and both clocks, and holds the registers.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 125 MHz (8 ns) |
| VCO | 3.5 GHz at N = 28, 3.4825 GHz at N = 27.86 |
| Output `clk_out` | fVCO / 2, 1.75 GHz down to 1.74125 GHz (571 ps period) |
| Divider modulus M | 13 + y, with the MASH output y from -1 to 2, so M runs from 12 to 15 and its mean from 13.93 to 14 |
| Total ratio N | 2M, from 27.86 to 28 on average |
| Spread | 0.50% downward, a triangle of 4000 reference cycles (2000 down, 2000 up), 31.25 kHz |
| Loop bandwidth, open-loop unity-gain crossover | 1.5 MHz nominal, 0.825 to 2.175 MHz in every band, phase margin at least 50 degrees |
| Supplies | avdd 2.5 V (analog), dvdd 1.2 V (logic and dividers), each 5% either way |
| Junction temperature | -40 to 125 C |

The MASH and the DAC run whenever the loop is closed. There is no integer mode, so turning spreading on or off never freezes an accumulated phase.

## Block diagram

```
 ref_in ─50Ω─► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─► vco + coil_pi ─tank─► div2_cml ─► cml2cmos ─┬─► out_buffer ─► clk_out (200 fF)
                ▲ │          ▲     ▲                             ▲                                          │        ▲
                │ │ outside  │     │ dac, cal                    │ band                                     │        │ clk_en
                │ │          │ strobe                                                                       │
                ├─┼──────────┴──── mmd (2/3 × 4, range extension) ◄── clk_div ──────────────────────────────┘
           fdiv │ │                ▲ m
                │ ▼
                └► loop logic: sequencer, band search, lock detector, watchdogs, triangle, MASH 1-1, DAC code
                   ▲ register bus (bus_clk)       ▼ lock, band, cal_done, cal_fail, ref_lost
```

The logic drives the modulus `m`, the DAC code, `cal`, the band and `clk_en`, and the bias block feeds the pump, the VCO, the divider and vmid. The analog top `tonal_sweep` in `circuits/tonal_sweep.spice` connects the ten blocks, and the logic top `tonal_sweep_logic` in `rtl/` holds the control. The logic runs in three clock domains. The MASH, the triangle and the DAC code run on `fdiv`, the sequencer, band search and lock detector on the reference, and the registers on `bus_clk`, so STATUS stays readable when the reference stops.

| Block | Supply | Function |
|---|---|---|
| `pfd` | dvdd | 50 ohm reference receiver, tristate phase-frequency detector with a 490 ps reset pulse at tt (350 to 745 ps over the corners), lock-window flag `outside` |
| `charge_pump` | avdd | current-steering pump on sg13_hv with the cancellation DAC latched on `strobe`, and the calibration hold at vmid |
| `loop_filter` | passive | third-order filter on rppd and cap_cmim |
| `vco`, `coil_pi` | avdd | HBT cross-coupled LC oscillator, MOS varactors, 3-bit cap_cmim band bank, coil of Q 10 |
| `div2_cml` | avdd | HBT master-slave divide-by-2, AC-coupled from the tank with its own bias, the drawn block |
| `cml2cmos` | dvdd | CML to CMOS converter feeding the output buffer and the divider |
| `out_buffer` | dvdd | tapered output buffer for 200 fF, held low until `clk_en` |
| `mmd` | dvdd | four-cell 2/3 chain with range extension, first cell TSPC |
| `bias` | avdd | constant-gm bias on rppd for the pump, VCO and divider, and vmid |

## Pins

These are the pins of the analog top and of the logic that you connect in your design.

| Pin | Block | Direction | Function |
|---|---|---|---|
| `ref_in` | analog top | in | 125 MHz reference through a 50 ohm source |
| `clk_out` | analog top | out | 1.75 GHz clock, 200 fF load |
| `enable` | analog top | in | bias enable at dvdd level, high to power the analog blocks |
| `avdd` | analog top | supply | 2.5 V analog supply |
| `dvdd` | analog top | supply | 1.2 V supply |
| `vss` | analog top | ground | |
| `reset` | logic | in | asynchronous reset, high active, released in each clock domain on that domain's own clock |
| `bus_clk` | logic | in | register bus clock, up to 50 MHz |
| `bus_write` | logic | in | write strobe, one `bus_clk` cycle |
| `bus_address[7:0]` | logic | in | byte address |
| `bus_write_data[31:0]` | logic | in | write data |
| `bus_read_data[31:0]` | logic | out | read data of `bus_address`, combinational |
| `lock`, `cal_done`, `cal_fail`, `ref_lost` | logic | out | status, as in STATUS |
| `band[2:0]` | logic | out | VCO band in use, also drives the analog top |

The two tops connect to each other through these nets. The logic's reference input is named `ref_clk`, because `ref` is a SystemVerilog keyword, and it takes the same reference as `ref_in`.

| Analog top | Logic | Direction | Function |
|---|---|---|---|
| `ref_in` | `ref_clk` | to logic | reference |
| `fdiv` | `fdiv` | to logic | divider output, one edge each reference period in lock |
| `outside` | `outside` | to logic | the detector's flag for a cycle whose phase error exceeds the lock window |
| `m0` to `m4` | `m[4:0]` | to analog | divider modulus, 12 to 15 |
| `dac0` to `dac5` | `dac[5:0]` | to analog | cancellation DAC unit count, code + 20, changing 0.4 to 2.0 ns after `fdiv` |
| `cal` | `cal` | to analog | holds vctrl at vmid, for calibration and a watchdog's hold |
| `band0` to `band2` | `band[2:0]` | to analog | VCO band |
| `clk_en` | `clk_en` | to analog | output gate, high only in lock |
| `strobe` | | inside the analog top | divider strobe, one divider input period wide in the period before each `fdiv` edge, on which the pump latches the DAC code |

## Registers

Each register is 32 bits wide at a byte address. A write takes effect on the `bus_clk` edge that sees `bus_write`, and a read needs no strobe. The reset values are those of `tonal_sweep_logic`.

| Address | Register | Fields | Reset value |
|---|---|---|---|
| 0x00 | CTRL | bit 0 `enable`, bit 1 `ssc_en`, bit 2 `band_override`, bit 3 `recal_on_loss`, bit 4 `preset` | 0x00000000 |
| 0x04 | BAND | bits 2:0 override band | 0x00000004 |
| 0x08 | NFRAC | bits 23:0 static offset below M = 14, in units of 2^-24 (M = 14 - NFRAC/2^24) | 0x00000000 |
| 0x0C | SSC | bits 19:0 depth step per `fdiv` cycle in units of 2^-24 of M, bits 31:20 half period in `fdiv` cycles | 0x7D00024B (step 587, half period 2000) |
| 0x10 | QNC | bits 4:0 DAC gain trim, scale (112 + trim)/128, bit 8 cancellation enable | 0x00000112 (trim 18, enabled) |
| 0x14 | STATUS | read: bit 0 `lock`, bit 1 `cal_done`, bit 2 `cal_fail`, bits 6:4 band, bit 8 `ref_lost`, bit 9 `lost_lock` (sticky, write 1 to clear) | |

The spread depth is the step times the half period. The default 587 x 2000 gives 1,174,000 x 2^-24 of M, which is 0.50% of M = 14. The register block refuses a write to NFRAC or SSC that would put NFRAC plus the depth past 1,174,405, where the mean of M would leave 13.93 to 14, and the register keeps its old value. A new step and half period take effect at the top of the triangle, so the triangle always returns exactly to zero. Because the limit check multiplies the step by the half period within one bus cycle, `bus_clk` is held to 50 MHz.

## Operating modes

After reset the IP is disabled. When you set `enable`, the sequencer runs bias settling, calibration, acquisition and lock, and keeps `clk_out` low until lock.

| Step | Duration | What happens |
|---|---|---|
| Bias settling | 125 reference cycles (1 us) | `cal` holds vctrl at vmid |
| Calibration | three or four windows of 256 reference cycles | vctrl stays at vmid while the MASH runs at the middle of the configured spread (NFRAC plus half the depth). Each window counts `fdiv` against the reference. The search is binary over three windows, a fourth window counts band 0 when needed, and the nearer of the two bands around the target wins. |
| Acquisition | until lock | `cal` is released and the loop settles in the chosen band |
| Lock | | declared after 64 consecutive reference cycles with `outside` low, then `clk_en` opens the output and STATUS shows `lock` |

Calibration fails, and `cal_fail` is set with the pump held at vmid, when the chosen band is more than 5 counts (about 2%) from the target, when a window does not complete within 512 reference cycles, or when the reference is lost during the search.

| Mode | You set | Behaviour |
|---|---|---|
| Cold start | CTRL `enable` | bias settling, band search, acquisition, lock |
| Band override | CTRL `enable` and `band_override`, band in BAND | bias settling, then acquisition in the BAND band with no search |
| Preset start | CTRL `enable` and `preset`, band in BAND | acquisition in the BAND band at once, with no bias wait, no search and `cal` low, for a simulation that starts from preset voltages |
| Spreading | CTRL `ssc_en` | the triangle starts or stops at its top, so you can switch it while the loop is locked |
| Cancellation off | QNC bit 8 low | DAC code zero, moduli unchanged |
| Recalibration on loss | CTRL `recal_on_loss` | a loss of lock starts a new band search, where without it the loop acquires again in the same band |

Lock is lost after 4 consecutive reference cycles with `outside` high. Two watchdogs cover a missing clock, and each works without that clock.

| Event | Detected by | Response |
|---|---|---|
| Phase error beyond the window | 4 consecutive cycles with `outside` high | `lock` clears, `clk_en` closes, `lost_lock` is set, the loop acquires again or recalibrates |
| `fdiv` stops | 16 reference cycles with no change of the divider count | `lock` clears, `clk_en` closes, the pump is held, `lost_lock` is set if the loop was locked |
| Reference stops | 16 `fdiv` cycles with no reference edge | `ref_lost` is set, `clk_en` closes and `cal` rises at the outputs, `lost_lock` is set if the loop was locked. The watchdog arms on the first reference edge and clears after four returning edges. |

## Using the IP

Apply both supplies, drive `enable` high and start the reference. Pulse `reset`, write NFRAC, SSC and QNC if the defaults do not suit you, then write CTRL with `enable` set (0x01, or 0x03 with spreading). Poll STATUS until `lock` is set, and stop with an error if `cal_fail` is set or lock does not come within your timeout. The lock time row below gives the time to expect from enable.

C++ bring-up code for this sequence lives under `bringup/`, and its header `bringup/bringup.hpp` lists the calls and the error codes. It runs as bus master on the Verilated logic, enables the loop, polls lock with a timeout, starts spreading and returns an error code when the band search fails or lock does not come.

## Figures

Every figure in the tables below comes from run {{run}} of `signoff run`, which judges each row of the specification at every corner it names.

| Corner | Process | Temperature | dvdd | avdd | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | typical | 27 C | 1.2 V | 2.5 V | typical |
| slow | ss | 125 C | 1.14 V | 2.375 V | worst case |
| fast | ff | -40 C | 1.26 V | 2.625 V | best case |

The figures are grouped by their source. Transistor figures come from benches that simulate the drawn `div2_cml` from its extracted netlist (capacitance only) and every other block from its schematic in `circuits/`. At slow and fast the settling run puts a behavioural oscillator and dividers, fitted to their benches at the corner, around the transistor detector, pump, filter and bias, to keep each run within 30 CPU minutes, and the ten-cycle transistor runs show the count and the sign of the correction there. Model figures come from the fitted loop model, whose parameters are measured from the blocks at the same corner in the same run. Random jitter is an estimate, because ngspice's devices are silent in a transient. The noise budget adds VCO noise from its impulse sensitivity, `.noise` of the pump, bias and filter, the DAC's standing charge from `.noise` of the pump in its strobe state at code 0 weighted by the strobe's duty, and the MASH residue after cancellation, folded by the up/down ratio of the detector's short pulses. Logic figures come from the RTL in Verilator and Icarus, and from the C++ bring-up code on the Verilated logic. Routed logic figures come from the logic through the kit's stock OpenROAD flow.

The routed logic rows come from the bench `flow`, which runs `benches/flow.py` once in every sign-off run: the stock flow on slow and fast Liberty, timing at each of them with a 5% derate, and power at typical, 125 MHz, locked and spreading. The DAC pins are timed from the `fdiv` pin to change between 0.4 and 2.0 ns after its rising edge, and the bench prints their earliest and latest change at each corner.

{{figures tonal_sweep}}

## First divider, drawn block

`div2_cml` has its own configuration, which checks the drawn block and simulates its extracted netlist with the converter and bias as schematics.

{{figures div2_cml}}

### Layout checks

{{layout div2_cml}}

## Open rows

These binding rows were missed or not measured in {{run}}. Each reason is the open list's, which gives the figures of that run.

{{open}}

## Plots

![Tuning curves of the eight bands at tt](plots/vco_tuning_tt.png)

The tuning curves come from the tt run of bench `vco` in CI-1223 (extracted `div2_cml` load, other blocks schematic), drawn by `benches/plot_tuning.py`. The grey band is the 3.42 to 3.58 GHz range that the bands must cover.

![Settling runs at tt, slow and fast](plots/settling_corners.png)

The settling runs are those of SO-2151: at tt the whole transistor loop (extracted `div2_cml`, other blocks schematic, 420 ns), at slow and fast the loop with the oscillator and dividers behavioural and fitted at the corner (600 ns). Each starts 300 ps late with the filter preset, and the grey span marks the last 32 cycles, whose four 8-cycle means the red lines show. The plot is drawn by `benches/plot_settle.py`.

![Phase noise by source at slow](plots/phase_noise_slow.png)

The phase noise is a model estimate from the noise budget of the slow model bench in SO-2151 (extracted `div2_cml`, other blocks schematic), drawn by `model/plot_noise.py`. The pump, the DAC's standing charge and the bias give most of it, and the MASH residue after cancellation, with the pump's lead charge, 0.32 ps.

![div2_cml layout](plots/div2_cml_layout.png)

The layout of `div2_cml` is drawn by `layout/plot_layout.py` from `build/gds/div2_cml.gds`, which `layout/div2_cml.py` writes.

{{plot plots/logic_layout.png | Routed logic | The routed logic comes from the hand run of `make flow` on 2026-12-21 10:11 (run folder build/runs/flow-bench), drawn by `flow/plot_layout.py`.}}
