# Loop model

The model closes the loop in ngspice around behavioural stand-ins that take their numbers from block simulations at the same corner, so that cold start, calibration, spreading and drift can run for tens of microseconds. You run it with `python3 benches/loop.py --bench model --corner CORNER`, which calls `model.bench.run`: it measures the blocks, fits the model, runs every case and prints the figures.

## What runs in the loop

| Part | Model | Taken from |
|---|---|---|
| VCO and tank | Verilog-A (`oscillator.va`, compiled with openvaf): phase integrator of a frequency that is a cubic Hermite curve through the fitted points of the band on `band0..2`, sine output, constant load on vctrl | static runs of bias, coil, vco, div2_cml and cml2cmos at eight control voltages a band, 5.74 ps step |
| First divider | XSPICE `adc_bridge` and `d_fdiv` divide-by-2 | none |
| Multi-modulus divider | `divider_model.sv` in Icarus through d_cosim, counting both edges of clk_div / 2 | none |
| Detector | XSPICE flip-flops with the fitted delays and reset time, and a lock-window flag retimed on the falling reference | detector run, reference through 50 ohm and the pad |
| Pump and DAC | B-source: up and down currents, the extra charge of the reset overlap, DAC charge per code and sign during the strobe, vmid preset while `cal` is high | pump run with the bias block, vctrl held at vmid |
| Loop filter | `loop_filter` on the kit's rppd and cap_cmim, at the corner | the cell itself |
| Logic | `build/logic/loop_logic.so` (Verilator) through d_cosim, register writes from `logic_setup.mem` | the RTL |

The Verilog-A tank bounds the time step so that a time point lands just after every zero crossing. The divide-by-2 therefore switches within 0.1 ps of the true edge, and the step needs no other limit, because ngspice takes about seven points a nanosecond from the crossings alone. The reference comes from an XSPICE digital source and the digital probes are listed with `eprint` after the run, since every analog edge costs the simulator a restart of its time step.

## Fit record

`model.fit.measure(context)` returns the record and writes `fit.json` in the run folder.

| Key | Meaning |
|---|---|
| `vco` | per band, `vctrl_v` and `ghz` at 0.4, 0.7, 0.95, 1.15, 1.35, 1.55, 1.8 and 2.1 V |
| `vmid_v` | bias block's mid-rail output |
| `icp_up_ua`, `icp_down_ua` | slopes of pump charge against pulse width (0.5 and 1 ns) |
| `dac_gain`, `dac_gain_positive`, `dac_gain_negative` | DAC charge per code in units of Icp/16 times the divider input period, over all codes and each sign |
| `dac_offset_lsb` | DAC charge at code 0, sink positive |
| `reset_charge_fc` | charge of one aligned cycle, up and down on for the reset time |
| `varactor_pf` | small-signal load on vctrl at vmid (band 4) |
| `pfd_delay_ps`, `pfd_fdiv_delay_ps`, `pfd_reset_ps`, `pfd_window_ps` | reference and divider to output delays, reset time, lock window (0.3 ns resolution) |

## Cases

| Case | Start | Figures |
|---|---|---|
| cold | enable with spreading written on the first bus cycle, band search | `lock_time_us` from the write to the clk_en rise that holds, `clk_en_glitches` before it, `spread_depth_pct` and `cold_track_ppm` over one whole triangle from 1.5 us after lock |
| edge | the band whose low end lies closest under the triangle's bottom, preset; spreading off at 30 us (it stops at the next top) and on again at 34 us, run to 41 us | `edge_track_ppm` across both switches |
| drift | band kept from calibration at one temperature extreme, preset, spreading at the other (slow 125 to -40 C, fast -40 to 125 C, typical both ways) | `drift_*_track_ppm`, lock losses |

Tracking is the largest deviation of the tank frequency from the commanded triangle, with the frequency averaged over 8 reference cycles (64 ns) from the Verilog-A phase, one sample a reference cycle. The commanded triangle has the size that the SSC and NFRAC registers give; only its phase is fitted, by least squares, because the logic starts it some synchroniser cycles after the write. The 4-cycle figure is printed beside it. A lost lock in any case sets `track_error_ppm` to 1e6. `spread_depth_pct` is the depth of a triangle fitted freely to the cold case's samples.

Bandwidth and margin come from `model.loop_gain`, and at the slow corner the random jitter from `model.noise_budget`.

The noise budget weights the pump's `.noise` in each state by that state's share of the reference period. The strobe state at code 0, 20 sink units against the fixed 20-unit source, less the idle state and less their bias shares, is the DAC's standing charge and has its own line (`rj_dac_ps`) beside the pump's. The up and down currents keep the mean of the held currents at the lock point but take their ratio from the short-pulse pump fit, because the detector's pulses in lock are under a nanosecond. `updown_mismatch_pct` is that ratio and `updown_mismatch_held_pct` the held one.

`model.bench.step_response` runs the model from the transistor settling run's start for the comparison in the `loop` bench. The band and the filter's three node voltages are preset (moved together to the fitted band's own lock voltage), N is 27.86 with spreading off, and the reference is placed from the first divider edge after the logic's reset so that this edge comes late by the given phase error. The phase error less the MASH phase is measured with `benches.loop.cycles`, the transistor run's own code.

## Results

The figures below are model figures on the schematic blocks, from the `model` bench of the clean-clone CI run of 2026-12-21 01:37 (the README calls it CI-1221).

| Figure | tt | slow | fast |
|---|---|---|---|
| `lock_time_us` | 8.05 (band 3) | 8.09 (band 2) | 7.96 |
| `clk_en_glitches` | 0 | 0 | 0 |
| `spread_depth_pct` | 0.501 | 0.502 | 0.501 |
| `track_error_ppm` (8 cycles) | 133 | 487 | 248 |
| cold, edge, drift tracking (ppm) | 129, 103, 126 and 133 | 421, 487, 410 | 222, 248, 216 |
| `bw_min_mhz`, `bw_max_mhz` | 1.17, 2.09 | 0.46, 1.80 | 1.18, 2.28 |
| `pm_min_deg` | 63.9 | 59.5 | 64.3 |
| `rj_ps` (estimate) | | 4.09 | |
| CPU seconds | 485 | 747 | 409 |

Tracking misses its 100 ppm at every corner because the pump's DAC gains differ by sign and corner (+1.00 and -0.89 at tt, +0.73 and -0.37 at slow, +1.12 and -0.93 at fast, in the fit), so part of the MASH error is never cancelled. With the gain forced to 1.0 on both signs in the tt fit, the cold case tracked within 72 ppm (hand run). Bandwidth leaves its range at slow in band 7, where Kvco falls to 44 MHz/V at the bottom of the lock window, and at fast in band 0 (Kvco 240 MHz/V).
