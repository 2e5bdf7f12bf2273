# Bring-up

The bring-up code starts the loop from the host over the logic's register bus. `bringup/bringup.cpp` is plain C++17 with no simulator in it. It reaches the logic only through the class `tonal_sweep::Bus`, whose three calls, `read32`, `write32` and `wait_us`, you implement on your own register access and timer. `tonal_sweep::start(bus, settings)` brings the loop up and returns a `Result` with an error code, the STATUS word it last read, the band and the lock time in polls.

| Step | What `start` does |
|---|---|
| 1 | Refuses an NFRAC and SSC pair whose offset plus depth passes 1174405, before any write, because the register block would take one word of the pair and refuse the other. |
| 2 | Writes CTRL 0 and waits 1 us, so that the sequencer starts again from its off state. |
| 3 | Writes BAND with two different values and reads each back, which finds a dead bus or a register block held in reset. |
| 4 | Writes SSC with its step cleared, then NFRAC, then SSC, then QNC, and reads them back. SSC goes in here, before enable, because the register block refuses SSC while `enable` is set. |
| 5 | Clears `lost_lock` and writes CTRL with `enable`, and with `recal_on_loss` and `band_override` when you ask for them. |
| 6 | Reads STATUS every `poll_us` (1 us) until `lock`, `cal_fail` or `ref_lost`, for at most `lock_timeout_us` (40 us, twice the lock time allowed from enable). |
| 7 | Clears `lost_lock` and sets `ssc_en`, unless you turn spreading off. The logic starts the triangle at its top once lock has held for 4 us, so the write may come at any time after lock. |
| 8 | Reads STATUS every `poll_us` for `hold_check_us` (40 us, which covers the 4 us wait and one whole 32 us triangle) and fails if lock falls or `lost_lock` is set. |

With the defaults `start` returns about 50 us after it is called. On an error it leaves the registers as they are, so that STATUS keeps the cause. `stop(bus)` writes CTRL 0, `check(bus)` reads STATUS once and returns the same codes for a running loop, and `clear_lost_lock(bus)` clears the sticky loss. The time-outs count the waits between polls and not the bus cycles of the polls themselves.

## Error codes

| Code | Name | Meaning | What you do |
|---|---|---|---|
| 0 | `ok` | Locked, spreading on if asked, and lock held through the hold check. | Nothing. |
| 1 | `bus_fault` | BAND, QNC or CTRL did not read back what was written. The register block is held in reset or `bus_clk` is missing. | Release the logic's reset, check `bus_clk` (at most 50 MHz) and call `start` again. |
| 2 | `setting_refused` | NFRAC plus the depth (step times half period) passes 1174405, where F would leave 0.93 to 1.0, or the register block refused the pair. | Reduce NFRAC or the spread depth. |
| 3 | `calibration_failed` | STATUS `cal_fail`. No band came within 5 counts (about 2%) of the target, or a search window did not complete within 512 reference cycles because `fdiv` was missing. The pump stays held at vmid. | Check the reference frequency and NFRAC against the VCO's range, and the VCO and divider supplies, then call `start` again. |
| 4 | `calibration_timeout` | Neither `cal_done` nor `cal_fail` within `lock_timeout_us`, so the reference domain is not running. The reference watchdog arms on the first reference edge and cannot flag a reference that never started. | Check that the reference reaches the logic, then call `start` again. |
| 5 | `lock_timeout` | A band was chosen (or given by override) but lock did not come within `lock_timeout_us`. | Check the detector, pump and filter, and with an override the band you gave, then call `start` again. |
| 6 | `reference_lost` | STATUS `ref_lost`, no reference edge for 16 `fdiv` cycles. The logic has closed `clk_en` and holds the pump. | Restore the reference. `ref_lost` clears after four returning edges; call `start` again, since a search spoilt by the loss has failed. |
| 7 | `lock_lost` | Lock fell or `lost_lock` was set during the hold check, or at a later `check`. The logic drops lock after 4 consecutive reference cycles outside the detector's window, or when a watchdog fires, and sets `lost_lock` on every such loss. It also clears the triangle, and starts it again at its top 4 us after lock returns. | Read STATUS for the cause, clear `lost_lock` and call `start` again. With `recal_on_loss` the logic searches again by itself. |

## Harness

`bringup/harness.cpp` links the bring-up code into the Verilated synthesis top, `tonal_sweep_logic`, built with g++, and implements `Bus` by driving the logic's bus pins at 50 MHz, with inputs changed 1 ns after the rising edge. Around the logic it closes the loop with the equations of the logic bench, on a time wheel of its own: an oscillator of eight bands 2.5% apart at 145 MHz/V, a divider that counts the moduli and makes one edge inside the logic's reset, a phase-frequency detector with a 1.2 ns window that drives `outside`, and a proportional and integral pump that `cal` holds at vmid. Every case that enables the loop also checks that `clk_en` never rises with `cal` and rises only in lock.

| Case | Expected code | Checked besides the code |
|---|---|---|
| Start with spreading | `ok` | lock within 20 us of enable, STATUS and band, `clk_en` high, CTRL 0x03, mean modulus 0.96501 over one triangle period from 4.1 us after lock, no loss of lock, `check` clean |
| Start with spreading off | `ok` | CTRL 0x01, mean modulus 1.0 |
| Calibration that cannot succeed (oscillator 12% high) | `calibration_failed` | STATUS, failure before the lock time-out, output closed, pump held, spreading never set |
| Divider stopped during the search | `calibration_failed` | window time-out without `ref_lost`, output closed |
| Detector flag stuck outside the window | `lock_timeout` | `cal_done` set, 40 to 45 us after enable, `clk_en` never high |
| Reference stopped during the search | `reference_lost` | STATUS, output closed, pump held |
| Reference absent from reset | `calibration_timeout` | no search result, output closed |
| Offset and depth past the limit | `setting_refused` | loop left off, NFRAC unchanged |
| Offset at the limit with no depth (N = 27.86) | `ok` | both words taken, band |
| Logic held in reset | `bus_fault` | nothing enabled |
| Lock lost after spreading starts (detector flag forced outside 8 us after `ssc_en`) | `lock_lost` | `lost_lock` in STATUS, output closed |
| Reference stopped in lock | `ok`, then `check` gives `reference_lost`, `lock_lost` and `ok` | sticky loss, cleared by `clear_lost_lock` |
| Band override | `ok` | band 3 without a search |

| Command | What it does |
|---|---|
| `make logic-bringup` | compiles the bring-up code alone with every warning as an error, builds the harness on the Verilated top and runs it; `make logic-bench-verilator` and so `make test` run it too |
| `python3 benches/logic.py` | builds and runs it in the bench's run folder after the logic bench and reset test, and prints `bringup_failures`, `bringup_checks` and `bringup_cases` |

| Figure | Value | Run |
|---|---|---|
| Failed checks of the bring-up run | 0 of 65, in 13 cases | `signoff sim signoff/tonal_sweep.toml logic`, 2026-12-22 00:56 UTC, Verilator 5.046, g++ 12.4 |
| Lock from the enable write, cold start with band search | 8.01 us | same run, behavioural loop |
| CPU time of the bring-up build and run | about 11 s, nearly all of it the build | `make logic-bringup`, 2026-12-21 |
