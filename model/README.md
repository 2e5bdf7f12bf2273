# Loop model

The model closes the loop in ngspice around behavioural stand-ins that take their numbers from block simulations at the same corner, so that cold start, calibration, spreading and drift can run for tens of microseconds. You run it with `python3 benches/loop.py --bench model --corner CORNER`, which calls `model.bench.run`: it measures the blocks, fits the model, runs every case and prints the figures.

## What runs in the loop

| Part | Model | Taken from |
|---|---|---|
| VCO and tank | Verilog-A (`oscillator.va`, compiled with openvaf): phase integrator of a frequency that is a cubic Hermite curve through the fitted points of the band on `band0..2`, sine output, constant load on vctrl | static runs of bias, coil, vco, div2_cml and cml2cmos at eight control voltages a band, 5.74 ps step |
| First divider | XSPICE `adc_bridge` and `d_fdiv` divide-by-2 | none |
| Multi-modulus divider | `divider_model.sv` in Icarus through d_cosim, counting both edges of clk_div / 2 | none |
| Detector | XSPICE flip-flops with the fitted delays and reset time, and a lock-window flag retimed on the falling reference | detector run, reference through 50 ohm and the pad |
| Pump and DAC | B-source: up and down currents, the extra charge of the reset overlap, the lead charge of the side that leads, DAC charge per code and sign during the strobe with the code latched while the strobe is high, vmid preset while `cal` is high | pump run with the bias block, vctrl held at vmid |
| Loop filter | `loop_filter` on the kit's rppd and cap_cmim, at the corner | the cell itself |
| Logic | `build/logic/loop_logic.so` (Verilator) through d_cosim, register writes from `logic_setup.mem` | the RTL |

The Verilog-A tank bounds the time step so that a time point lands just after every zero crossing. The divide-by-2 therefore switches within 0.1 ps of the true edge, and the step needs no other limit, because ngspice takes about seven points a nanosecond from the crossings alone. The reference comes from an XSPICE digital source and the digital probes are listed with `eprint` after the run, since every analog edge costs the simulator a restart of its time step.

## Fit record

`model.fit.measure(context)` returns the record and writes `fit.json` in the run folder.

| Key | Meaning |
|---|---|
| `vco` | per band, `vctrl_v` and `ghz` at 0.4, 0.7, 0.95, 1.15, 1.35, 1.55, 1.8 and 2.1 V |
| `vmid_v` | bias block's mid-rail output |
| `icp_up_ua`, `icp_down_ua` | slopes of pump charge against pulse width (0.5 and 1 ns), and their intercepts less the reset charge give the lead charges |
| `dac_gain`, `dac_gain_positive`, `dac_gain_negative` | DAC charge per code in units of Icp/16 times the divider input period, over all codes and each sign |
| `dac_offset_lsb` | DAC charge at code 0, sink positive |
| `reset_charge_fc` | charge of one aligned cycle, up and down on for the reset time |
| `up_lead_fc`, `up_lead_ps`, `down_lead_fc`, `down_lead_ps` | charge of a pulse beyond its width times the current and the reset's charge, for a full pulse, and the time constant over which it builds (from the 50 and 150 ps pulses) |
| `varactor_pf` | small-signal load on vctrl at vmid (band 4) |
| `pfd_delay_ps`, `pfd_fdiv_delay_ps`, `pfd_reset_ps`, `pfd_window_ps` | reference and divider to output delays, reset time, lock window (0.3 ns resolution) |

## Cases

| Case | Start | Figures |
|---|---|---|
| cold | SSC written on the first bus cycle, then enable with spreading, band search, run to 57 us | `lock_time_us` from the enable to the clk_en rise that holds, `clk_en_glitches` before it, `spread_depth_pct` and `cold_track_ppm` over one whole triangle from its start |
| recal | as cold, with `recal_on_loss` set; at 20 us, in mid-triangle, the reference's phase steps 3.5 ns late, the loop loses lock and recalibrates, run to 58 us | `recal_relock_us` from the step to the clk_en rise that holds, `recal_glitches`, the band before and after, `recal_track_ppm` from the triangle's new start |
| drift | band kept from calibration at one temperature extreme, preset, spreading at the other (slow 125 to -40 C, fast -40 to 125 C, typical both ways), run to 40 us | `drift_*_track_ppm` from the triangle's start, lock losses, `drift_*_moved_mv` |
| edge | the band calibration picks, with its frequencies scaled so that the triangle sits at the end of the band's lock window moved out by the largest drift; preset; spreading off at 30 us (it stops at the next top) and on again at 40 us, run to 48 us | `edge_track_ppm` from the triangle's start, across both switches |
| foot | the band whose low end lies closest under the triangle's bottom, preset, switched as the edge case | `foot_track_ppm` and the foot's bandwidth, in the rows only where its triangle lies inside the band's lock window moved out by the drift |

The logic starts the triangle at its top once lock has held 4 us and clears it whenever the sequencer leaves lock, so every case measures from the triangle's start, which it finds as the instant after which the frequency follows a falling triangle from the top best (least squares over one reference period steps). `*_spread_after_lock_us` is that start less the lock. The logic refuses SSC writes while it is enabled, so the cold and recal cases write SSC before the enable, and the preset cases, which are enabled from reset, strap it.

The lock window of a band is the control range over which its frequency moves 1.9% either way from its frequency at vmid, which is where calibration can leave the lock point (half a band step, one count and half the spread). The drift cases measure how far temperature then moves the loop: `drift_*_moved_mv` is the run's mean control voltage less the voltage at which the same band gives the spread's mean frequency at the calibration temperature. The edge case takes the largest of those movements, adds it outward at each end of the window (the triangle's bottom on the low end, its top on the high end) and runs the end where the model's curve has the least Kvco over the triangle. The loop sits there when the spread's mean falls far from the chosen band's vmid frequency, and at the corner's own curves it does not, so the case scales the band's fitted frequencies by the factor that puts the triangle there, 1.5% to 2.3% in the runs below. Kvco scales by the same factor.

At tt the foot case runs the triangle's bottom where the varactor's curve flattens (band 1 from 0.45 V), below band 1's lock window, where no calibration or drift puts the loop. There its tracking and bandwidth are printed as `foot_*` figures and feed no row, and `signoff/pending` lists it under `spread_tracking_foot` until the design meets it. Where the case's triangle bottom lies inside its band's window moved out by the drift, as band 0 at 0.81 V does at slow, calibration can put the loop there, and the case joins the rows (`foot_in_rows`).

Tracking is the largest deviation of the tank frequency from the commanded triangle, with the frequency averaged over 8 reference cycles (64 ns) from the Verilog-A phase, one sample a reference cycle. The commanded triangle has the size that the SSC and NFRAC registers give; only its phase is fitted, by least squares, because the logic starts it some synchroniser cycles after the write. The 4-cycle figure is printed beside it. So is the figure that serial-link spread-spectrum tests use, `*_track_filtered_ppm`: the error of one-cycle frequency samples through a fourth-order Butterworth low-pass at 200 kHz, started settled at the error's mean over its first 5 us. It is for information and is no row. `track_error_ppm` is the worst of the cold, recal, drift and edge cases (and the foot case where it joins them), and a lost lock in any of them, after the recal case's deliberate one, sets it to 1e6.

`spread_depth_pct` is the depth of a triangle fitted freely to the cold case's samples.

Bandwidth and margin come from `model.loop_gain`, and at the slow corner the random jitter from `model.noise_budget`. The bandwidth and margin rows cover every band's lock window at the corner's temperature and the control range that each case of the rows visited from lock to the end of its run, with the filter simulated at the case's temperature and Kvco taken from the curve the case ran on. Over a case's range Kvco is the slope of the model's own interpolated curve, so a flattening foot shows as it does in the loop. The foot case's range gives `foot_bw_min_mhz`, `foot_bw_max_mhz` and `foot_pm_min_deg` apart from the rows.

The noise budget weights the pump's `.noise` in each state by that state's share of the reference period. The strobe state at code 0, 20 sink units against the fixed 20-unit source, less the idle state and less their bias shares, is the DAC's standing charge and has its own line (`rj_dac_ps`) beside the pump's. The up and down currents keep the mean of the held currents at the lock point but take their ratio from the short-pulse pump fit, because the detector's pulses in lock are under a nanosecond. `updown_mismatch_pct` is that ratio and `updown_mismatch_held_pct` the held one. Every MASH residue takes each pulse's charge as the pump delivers it, the current times the width plus the lead charge of the side that leads, from the fit's `up_lead_fc`, `up_lead_ps`, `down_lead_fc` and `down_lead_ps`. The budget prints the lead charges it used (`noise_up_lead_fc`, `noise_down_lead_fc`) and the matched residue's line without them (`rj_mash_lead_free_ps`). The ideal DAC line (`rj_ideal_dac_mash_ps`) keeps the pump's lead charge but has no standing charge at code 0.

`model.bench.step_response` runs the model from the transistor settling run's start for the comparison in the `loop` bench. The band and the filter's three node voltages are preset (moved together to the fitted band's own lock voltage), N is 27.86 with spreading off, and the reference is placed from the first divider edge after the logic's reset so that this edge comes late by the given phase error. The divider stand-in holds its strobe high through its reset, as the transistor divider powers up, so the pump takes the pins' power-up word, code -20, until the power-up edge, which lifts the filter by about 0.35 pC as it does on transistors. The phase error less the MASH phase is measured with `benches.loop.cycles`, the transistor run's own code.

## Results

The figures below are model figures on the schematic blocks with the extracted `div2_cml`, from hand runs of `python3 benches/loop.py --bench model --corner CORNER --netlist div2_cml=build/extracted/div2_cml.spice` on 2026-12-22. The runs before the change are of commit 7d20015 and its logic, which started the triangle at lock (tt ended 00:36 UTC, slow 00:39, fast 00:49). The runs after it are of commit 4cdffb0 with `--parallel 2`, on the logic that starts the triangle after 4 us of lock (tt ended 01:58, slow 01:41, fast 01:50).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `lock_time_us` (cold band) | 8.01 (3) | 8.00 (3) | 10.17 (1) | 10.17 (1) | 8.02 (6) | 7.97 (6) |
| `spread_depth_pct` | 0.5011 | 0.5010 | 0.5017 | 0.5013 | 0.5008 | 0.5008 |
| cold tracking (ppm) | 69.8 | 74.6 | 77.2 | 68.0 | 80.5 | 82.0 |
| recal tracking (ppm) | | 70.7 | | 77.7 | | 66.3 |
| drift tracking (ppm) | 79.4, 79.1 | 64.2, 64.1 | 75.6 | 63.5 | 85.1 | 78.9 |
| edge tracking, window's end plus drift (ppm) | | 63.3 | | 69.8 | | 66.2 |
| foot tracking, the earlier band-edge case (ppm) | 117.7 (in the row) | 115.9 (apart) | 112.7 (in the row) | 64.2 (in the row) | 85.4 (in the row) | 80.5 (apart) |
| `track_error_ppm` | **117.7** | 74.6 | **112.7** | 77.7 | 85.4 | 82.0 |
| `track_filtered_ppm` (information) | | 15.9 | | 19.1 | | 13.6 |
| `bw_min_mhz` | 1.318 | 1.318 | 0.994 | 0.863 | 1.519 | 1.481 |
| `bw_max_mhz` | 2.074 | 2.074 | 1.914 | 2.098 | 2.116 | 2.116 |
| `pm_min_deg` | 63.1 | 63.1 | 62.3 | 61.1 | 64.3 | 64.3 |
| foot bandwidth, apart (MHz) | | 0.652 to 1.061 | | | | 1.673 to 2.183 |
| `rj_ps` (estimate) | | | 0.878 | 0.878 | | |
| CPU seconds | 346 | 529 | 527 | 674 | 310 | 453 |

Before the change the rows' bandwidth came from every band's lock window alone; after it they also cover every case's control range, which moves `bw_min_mhz` at slow to the edge case's top at 1.77 V (Kvco 85 MHz/V) and `bw_max_mhz` at slow to the foot case in band 0. At fast the foot case's 2.183 MHz lies over the 2.175 MHz of the bandwidth row, below band 4's lock window, so it is printed apart with the case.

Every case of the rows now tracks within 83 ppm at every corner. Measuring from the triangle's start, after the loop has settled from acquisition, is what brought the slow foot case from 112.7 to 64.2 ppm: before the change its worst point was at 2.05 us, 1.5 us after lock, where the loop still settled. The DAC's gains in the slow fit are 0.980 and 0.984, within the 3% and 1% that the budget gives 85 to 93 ppm for, and the bandwidth over the rows' cases is 1.39 to 2.10 MHz, except at the top of the slow edge case (0.86 MHz at 1.77 V, under the budget's 1.1 MHz floor), where that case still tracks within 69.8 ppm. The foot case at tt misses 100 ppm through its bandwidth, as "Tracking on the varactor's foot" in `doc/failures` records.
