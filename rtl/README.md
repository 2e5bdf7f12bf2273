# Loop logic

The loop logic closes the fractional-N loop and brings it up. It is synthesisable SystemVerilog in three clock domains. The MASH 1-1, the spreading triangle and the DAC code run on `fdiv` and are computed one divider cycle ahead. The sequencer, the band search and the lock detector run on the reference. The register block runs on `bus_clk`, so STATUS stays readable when the reference stops. Settings reach the other domains through toggle handshakes that hold each word until it has been taken, and single bits through two-flop synchronisers. Registers that only load now and then (the written settings, both words of each handshake, the band search and the triangle's step and half period) sit behind the kit's latch clock gate, so that in lock their clocks stand still. The reference and bus domains release their reset on their own second clock edge, and the `fdiv` domain on the first falling `fdiv` edge, so that the modulator steps on the first rising edge after it.

| File | Modules |
|---|---|
| `tonal_sweep_logic.sv` | `tonal_sweep_logic` (synthesis top, reset values tied to the defaults), `tonal_sweep_core` (the same logic with strap inputs for the reset values) |
| `sequencer.sv` | `sequencer` |
| `band_search.sv` | `band_search`, `gray_counter`, `gray_sample` |
| `lock_detect.sv` | `lock_detect` with the `fdiv` watchdog, `ref_watchdog` |
| `ssc_profile.sv` | `ssc_profile` |
| `mash.sv` | `mash` |
| `reg_block.sv` | `reg_block` |
| `crossing.sv` | `reset_sync`, `bit_sync`, `setting_crossing` |
| `clock_gate.sv` | `clock_gate`, a latch and an AND gate in simulation and `sg13g2_lgcp_1` in the flow, which defines `KIT_CLOCK_GATE` |

## Ports of `tonal_sweep_logic`

The reference input is named `ref_clk`, because `ref` is a SystemVerilog keyword.

| Port | Direction | Width | Domain | Function |
|---|---|---|---|---|
| `ref_clk` | in | 1 | | 125 MHz reference |
| `fdiv` | in | 1 | | divider output |
| `outside` | in | 1 | ref | detector flag, phase error beyond the lock window |
| `reset` | in | 1 | | asynchronous reset, high active |
| `bus_clk` | in | 1 | | register bus clock, up to 50 MHz |
| `bus_write` | in | 1 | bus | write strobe, one `bus_clk` cycle |
| `bus_address` | in | 8 | bus | byte address |
| `bus_write_data` | in | 32 | bus | write data |
| `bus_read_data` | out | 32 | bus | read data of `bus_address`, combinational |
| `band` | out | 3 | ref | VCO band |
| `clk_en` | out | 1 | ref, fdiv | output gate, high only in lock |
| `cal` | out | 1 | ref, fdiv | holds vctrl at vmid |
| `dac` | out | 6 | fdiv | cancellation DAC unit count, code + 20, 3 to 37 |
| `m` | out | 5 | fdiv | divider modulus, 12 to 15 |
| `lock`, `cal_done`, `cal_fail`, `ref_lost` | out | 1 each | ref, fdiv | status |

## Registers

Writes take effect on the `bus_clk` edge that sees `bus_write`. Reads need no strobe. The limit check below multiplies the step by the half period within the write's bus cycle, which is why `bus_clk` is held to 50 MHz. The register block stores that product, the depth, with the SSC write. Since SSC is refused while the loop is enabled, the depth is constant whenever the loop runs, and no multiplier acts in the `fdiv` domain. The `fdiv` domain receives NFRAC at 21 bits and half the depth at 20 bits, which the limit below allows, in one 80-bit handshake word with the step, the half period, the trim, the cancellation enable and `ssc_en`. The reset values of NFRAC and SSC, strapped in `tonal_sweep_core`, must keep within the same limit, because nothing checks them.

| Address | Register | Fields | Default |
|---|---|---|---|
| 0x00 | CTRL | bit 0 enable, bit 1 ssc_en, bit 2 band_override, bit 3 recal_on_loss, bit 4 preset | 0 |
| 0x04 | BAND | bits 2:0 override band | 4 |
| 0x08 | NFRAC | bits 23:0 offset below M = 14 in units of 2^-24 | 0 |
| 0x0C | SSC | bits 19:0 depth step per `fdiv` cycle, bits 31:20 half period in cycles, writable only while `enable` is low | 587, 2000 |
| 0x10 | QNC | bits 4:0 DAC gain trim, scale (112 + trim)/128; bit 8 cancellation enable | 18, 1 |
| 0x14 | STATUS | bit 0 lock, bit 1 cal_done, bit 2 cal_fail, bits 6:4 band, bit 8 ref_lost, bit 9 lost_lock (sticky, write 1 to clear) | |

The register block refuses a write to NFRAC or SSC that would put NFRAC plus the depth (step times half period) past 1174405, where F would leave 0.93 to 1.0, and the register keeps its old value. The MASH also saturates F to 0.93 to 1.0. It also refuses every write to SSC while CTRL `enable` is set, because the band search calibrates at NFRAC plus half the depth and a deeper triangle written afterwards could take its bottom out of the band's window. You therefore write SSC before enable, and to change it you clear `enable` first. A new step and half period take effect only at the top of the triangle, so the triangle always returns exactly to zero.

## Modulator

The MASH 1-1 adds a 24-bit fraction F of M - 13, with one integer bit so that F = 1.0 fits, and gives y in -1 to 2 and M = 13 + y. A 23-bit LFSR dithers both stages by one LSB, the first by subtraction so that F = 1.0 cannot carry twice. The second stage adds the first stage's registered residue and the first carry waits a cycle, so the two adders work side by side and the output is z^-1 F - (1 - z^-1)^2 e2. The DAC code is floor(16 g e2[n-1]) - floor(16 g e2[n]) with g = (112 + trim)/128, so its truncation error is first-order shaped, and its multiplier has a cycle of its own. With `MMD_LATENCY` = 1 the code for a modulus reaches the pins one `fdiv` edge after that modulus, so that the strobe before the interval's closing edge latches it. The pins carry the code as the pump's unit count, code + 20, unsigned with `dac[5]` the bit of weight 32, because the pump's DAC sinks that many units against a fixed 20-unit source. The code never leaves -17 to 17, the range at trim 31, so the count stays within 3 to 37. Code 0 is 20, on the pins through reset and with cancellation off. The pins must change between 0.4 and 2.0 ns after the rising `fdiv` edge at the logic's port, because the pump's DAC follows them until its strobe has closed, and the flow's constraints time them from that port. With cancellation off the moduli are unchanged. Reset loads the modulator's own state three undithered steps after zero residues, worked out from the reset fraction and trim, so the modulus and code on the pins through reset are the MASH's own sequence, and the phase the moduli command counts from the end of the first step's interval. At N = 27.86 the moduli from reset are 13, 15, 14, 14, 13, with codes 0, -14, 2, 3, 5 at trim 16 and 0, -15, 2, 4, 4 at trim 23. The first rising `fdiv` edge after a falling one makes the next step, so a divider that makes one edge inside the logic's reset, as the transistor divider does at power-up, has every interval from its first counted edge commanded by the MASH and cancelled by the DAC. A divider whose first edge comes after the reset ends gets its first interval's modulus twice.

## Sequence

After enable the sequencer holds `cal` high for 125 reference cycles of bias settling, then searches the bands with vctrl at vmid while the MASH runs at the middle of the configured spread (NFRAC plus half the depth), whether spreading is on or not. Each search window counts `fdiv` for 256 reference cycles by sampling a free-running Gray counter at its start and end. The search is binary over three windows, and a fourth window measures band 0 when needed, so that the two bands on either side of the target are both counted; the nearer one wins. A chosen band more than 5 counts (about 2%) from the target, or a window that is not complete within 512 reference cycles, sets `cal_fail` and leaves the pump held. Acquisition then releases `cal` with the MASH at NFRAC, the triangle's top. Lock is declared after 64 consecutive reference cycles with `outside` low and lost after 4 consecutive cycles with it high. `clk_en` is high only in lock. With `recal_on_loss` a loss of lock starts a new search, and otherwise the loop acquires again in the same band.

| State | Entered from | `cal` | `clk_en` | Fraction |
|---|---|---|---|---|
| OFF | reset, or `enable` low in any state | high | low | NFRAC plus half the depth |
| SETTLING | OFF on `enable` | high | low | NFRAC plus half the depth |
| SEARCHING | SETTLING, or a loss of lock or the clocks' return with `recal_on_loss` | high | low | NFRAC plus half the depth |
| ACQUIRING | a finished search, a band override after settling, `preset`, or a loss of lock or the clocks' return without `recal_on_loss` | low | low | NFRAC |
| LOCKED | ACQUIRING on lock | low | high | NFRAC, then the triangle with `ssc_en` once lock has held for 4 us |
| HOLDING | ACQUIRING and LOCKED when either watchdog fires | high | low | NFRAC |
| FAILED | SEARCHING on `cal_fail` or a lost reference | high | low | NFRAC plus half the depth |

The triangle runs only in LOCKED. After 500 reference cycles (4 us) in LOCKED the sequencer allows it, and with `ssc_en` set it starts at its top within a few `fdiv` cycles, so that the loop has settled from acquisition before the profile begins. If `ssc_en` is set later, the triangle starts at its top as soon as the setting reaches the `fdiv` domain, and clearing `ssc_en` stops it at its next top. When the sequencer leaves LOCKED for any reason (a loss of lock, a recalibration or a watchdog), the triangle is cleared at once, so the loop acquires at the top, and the 4 us count starts again from the renewed lock. The reference domain stops with its clock, so `ref_lost` clears the triangle directly in the `fdiv` domain and keeps it cleared until the sequencer has withdrawn its permission and given it again. The lock time counts to lock, not to the start of the triangle.

With `band_override` set, the sequencer goes from bias settling straight to acquisition in the BAND register's band. With `enable` and `preset` both set it starts in acquisition in that band at once, with no bias wait, no search and `cal` low, and when CTRL's reset value carries both bits this holds from reset. That is the mode for a loop deck that starts from preset voltages. A strapped `ssc_en` then starts the triangle 4 us after the first lock.

The `fdiv` watchdog counts reference cycles without a change of the sampled Gray count, and after 16 it clears lock, closes `clk_en` and holds the pump. The reference watchdog runs on `fdiv`, which keeps running from the VCO while the pump is held, and after 16 `fdiv` cycles without a reference edge it sets `ref_lost`, which closes `clk_en` and raises `cal` directly at the outputs, since the reference domain is frozen. It arms on the first reference edge and clears after four returning edges. A reference lost during a search sets `cal_fail`. Every exit from lock while enabled sets the sticky `lost_lock`, whether the detector counted 4 cycles outside the window or a watchdog fired, and so does a reference lost while the lock pin is high.

## Cosimulation object

`model/loop_logic.sv` wraps `tonal_sweep_core` for d_cosim with din[3:0] = {outside, ref, fdiv, reset} and dout[15:0] = {band, clk_en, cal, dac, m}, and `bus_clk` tied to the reference. It reads `logic_setup.mem` from the run folder, one 64-bit hex word a line, {ref_cycle[23:0], address[7:0], data[31:0]}, with underscores and `//` comments allowed, ending at an all-ones word or the end of the file. Lines at reference cycle 0 set the registers' reset values, so they are in force from reset in every domain; they are not checked against the NFRAC limit. Later lines are written over the bus in file order once that many reference cycles have passed since reset. The register block refuses an SSC line written while CTRL's `enable` is set, so you give SSC at cycle 0 or before the line that enables the loop. You put the file in the ngspice run folder beside the object; without it the object prints a message and aborts ngspice. Give the d_cosim instance a `delay` at least as long as the transient's largest time step. With a shorter delay, ngspice's d_cosim can lose an output change made at a reference edge when a divider edge follows within a few picoseconds, and the object never sends that bit again until it changes. `tests/logic/preset_setup.mem` starts in band 4 at N = 27.86 with spreading off, and `tests/logic/cold_setup.mem` enables a cold start with spreading at cycle 1.

## Size and power

The routed logic is judged by the bench `flow` (`benches/flow.py`), which runs the kit's stock OpenROAD flow with `flow/config.mk`, times the result at the slow and fast corners and takes its power at typical from a simulation of the locked, spreading loop (`flow/power_tb.sv`). The plan budgets 3 mW for the logic. The table gives the routed size, the power and the flow's CPU time before and after the changes above, which stored the depth at the SSC write, narrowed the triangle's offset to 21 bits and the `fdiv` settings word from 89 to 80 bits, and put clock gates on the settings registers, both sides of each handshake and the band search, and then on the triangle's step and half period.

| Run | RTL | Cells without fill | Logic power (mW) | Flow CPU (s) |
|---|---|---|---|---|
| `python3 benches/flow.py`, 2026-12-21 20:15 UTC | before the triangle's 4 us wait | 9,432 | 10.86 | 988 |
| `SIGNOFF_DIR=build/runs/flow-before python3 benches/flow.py`, 2026-12-22 01:01 UTC | commit ae73c20, before the changes | 9,416 | 10.89 | 547 |
| `SIGNOFF_DIR=build/runs/flow-after1 python3 benches/flow.py`, 2026-12-22 01:09 UTC | the changes, as in commit b82bf4e | 7,336 | 7.44 | 461 |
| `signoff sim signoff/tonal_sweep.toml flow`, 2026-12-22 01:29 UTC | the same | 7,336 | 7.44 | 484 |
| `signoff sim signoff/tonal_sweep.toml flow`, 2026-12-22 01:40 UTC | commit fef694f, the triangle's step and half period gated too | 7,333 | 7.32 | 471 |

The sign-off run of the bench gave these figures for the changed logic (`signoff sim signoff/tonal_sweep.toml flow`, 2026-12-22 01:40 UTC, commit fef694f, routed logic):

| Figure | Limit | Value |
|---|---|---|
| Worst setup slack, slow, 5% derate (ns) | at least 0 | 0.351 |
| Worst hold slack, slow, 5% derate (ns) | at least 0 | 0.194 |
| Worst setup slack, fast, 5% derate (ns) | at least 0 | 0.763 |
| Worst hold slack, fast, 5% derate (ns) | at least 0 | 0.051 |
| Violations after detailed routing | 0 | 0 |
| Logic power at typical, locked and spreading (mW) | plan budget 3 | 7.32 |
| DAC pins' change after the `fdiv` edge at fast (ns) | 0.4 to 2.0 | 0.542 to 0.640 |
| DAC pins' change after the `fdiv` edge at slow (ns) | 0.4 to 2.0 | 1.231 to 1.449 |

The two runs before the changes differ in CPU time by almost a factor of 2 on nearly the same RTL, because the machine was loaded differently, so compare CPU times only between runs of the same hour. Detailed routing is most of it (434 and 364 s in the two runs of 01:01 and 01:09). The flow runs OpenROAD with two threads (`NUM_CORES = 2` in `flow/config.mk`), so the bench takes two cores while it routes.

The logic is still over its 3 mW budget. A report of every instance's power from the 01:09 run, taken by hand with `report_power -instances`, puts about 2.8 mW in the MASH, whose two 24-bit accumulators and trim multiplier switch on every `fdiv` edge, and about 2.4 mW in the clock tree of the registers that run in lock (the MASH, the triangle, the sequencer, the lock detector and the Gray counter and its sample). The trim multiplier stays, because it scales the second stage's residue, which changes on every edge, so no value taken at the QNC write can replace it. In lock the gated registers draw almost nothing: the 168 cells of the `fdiv` settings handshake take 0.017 mW.

## Building and testing

| Command | What it does |
|---|---|
| `make logic-cosim` | builds `build/logic/loop_logic.so` with vlnggen |
| `make logic-bench-verilator` | builds and runs the self-checking bench in Verilator, then the reset test in Icarus |
| `make logic-bench` | the same bench in Icarus, much slower |
| `make logic-synth` | synthesises `tonal_sweep_logic` with yosys and its slang front end |
| `python3 benches/logic.py` | the sign-off bench: builds both benches in its run folder and prints `failures`, `cases` and `reset_unknown_outputs` |

The bench `tests/logic/logic_tb.sv` checks the MASH alone over five fractions (mean modulus, range, code formula with three trims, code tracking and first-order shaping of its truncation, the divider latency, no idle pattern at F = 1.0 with a dither on each stage) and closes the loop around `tonal_sweep_core` with a behavioural VCO (eight bands 2.5% apart, 145 MHz/V), a divider that counts the moduli and, like the transistor divider, makes one edge inside the logic's reset, a phase-frequency detector with a 1.2 ns window, and a proportional and integral pump that `cal` holds at vmid. Its cases are cold start, search with the VCO 2.5% high and low, search between two near neighbours (windows of 242, 254 and 260 counts, as at the slow corner, with spreading on), preset start, the moduli and codes from the first edge after reset (each interval commanded, phase less the code's phase within 0.07 input periods), preset start with spreading strapped on (the triangle held at its top until 4 us of lock), band override, the exact lock and loss counts, spreading on and off across the triangle's top at F = 1.0, the NFRAC and depth limits (with the search fraction at NFRAC 405) and SSC refused while enabled, the reference stopped in lock and during calibration, `fdiv` stopped, calibration out of reach and timed out, and recalibration after drift. Three cases follow the bring-up code's order and the mode changes while spreading. The first enables the loop, polls STATUS for lock and then sets `ssc_en`, and checks that SSC is refused, that the triangle starts at its top 4.0 to 4.1 us after the lock pin rises, and that its mean is the calibration fraction. The second lets the oscillator drift 4% while spreading with `recal_on_loss`, and the third stops the reference for about 3.6 us while spreading. Both check that from the loss to the restart the fraction is only the top or the calibration fraction, and that the triangle restarts at its top 4.0 to 4.1 us after the renewed lock. In normal timing the reference domain sees a lost reference, or the detector's loss of lock, and withdraws the triangle's permission before the watchdog releases `ref_lost`, so none of those cases needs the latch that keeps the triangle cleared in the `fdiv` domain. The last case therefore forces the reference domain's copy of `ref_lost` and the detector flag low, stops and restores the reference, and checks that the triangle stays at its top for 100 `fdiv` cycles after the release while the permission is still given. With the latch removed, the triangle runs again on every one of those cycles. Every cold start also checks the fraction at each `fdiv` edge of the search windows against NFRAC plus half the depth, computed from the registers. STATUS is polled once a bus cycle, up to 8 polls, wherever a check follows a change, because it reaches the bus through two-flop synchronisers.

| Figure | Value | Run |
|---|---|---|
| Failed checks | 0 of 257, in 20 cases | `signoff sim signoff/tonal_sweep.toml logic`, 2026-12-22 01:55 UTC, commit fef694f, Verilator 5.046 |
| Outputs unknown after reset | 0 of 10 | same run, Icarus 13.0 |
| Lock time from enable, cold start | 8.20 us | same run, behavioural loop |
| Triangle start after the lock pin rises | 4.040 to 4.048 us in the four cases that time it | same run |
| CPU time of the bench | 50 s with the bring-up run, most of it the Verilator builds | same run |
| Same bench in Icarus | 0 of 257 failed | `make logic-bench`, 2026-12-22 01:55 UTC, Icarus 13.0 |
| Cells after `synth -top tonal_sweep_logic` | 5112 generic cells, 712 of them flip-flops and 9 the clock gates' latches (6727 and 717 flip-flops before the changes, `make logic-synth`, 2026-12-22 00:53 UTC) | `make logic-synth`, 2026-12-22 01:56 UTC, yosys 0.69 |
| Ten-cycle transistor runs at tt with this logic, lead and lag | 0 count errors, 0 wrong-signed corrections, 656 CPU s | `python3 benches/loop.py --bench loop --corner tt --short-only --parallel 2 --folder build/runs/logic-short`, 2026-12-22 01:46 UTC, commit fef694f |
| Routed cells without fill, logic power, flow CPU | 7,333, 7.32 mW, 471 s | `signoff sim signoff/tonal_sweep.toml flow`, 2026-12-22 01:40 UTC |
