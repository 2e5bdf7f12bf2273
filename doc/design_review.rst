Design review
=============

The loop's plan was reviewed before any circuit was designed, by working concrete cases through it and recomputing its budgets with small numerical models. Each finding below held for the plan, and the plan was changed before design started. No limit of the specification was eased. The last column names the test or run that covers the case, and says so plainly where that test is not built yet; every such row stands in ``signoff/pending`` until it is.

A second reading of the plan, also without simulation, added the cases S1 to S3. The first loop on transistors was then read block by block, its short benches were run at the three corners and two crossings, and bugs were planted in copies of its measurement code, which added L1 to L15.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With C1 75 pF, C2 4 pF and R3C3 at ten times the crossover, the margin was 54.6 degrees at typical and 45 degrees at the slow corner's high-gain extreme once the varactor load joined C3.
     - misses a row
     - C1 85 pF, C2 2.5 pF, R3 10 kohm, C3 0.3 pF with the varactor load in it. Bandwidth is the open-loop unity-gain frequency.
     - ``model`` bench, bandwidth and margin in every band and corner, with the varactor load and the detector's delay, from an ngspice .ac of the kit filter loaded by the VCO.
   * - R2
     - A 5% band with one varactor let the lock point sit 2.1% off the band centre, where Kvco fell by half, bandwidth to 0.70 MHz and tracking error to 110 ppm.
     - misses rows
     - Three varactor slices on staggered biases, 7% bands on a 2.5% step, calibration at the programmed mean frequency, Kvco within 20% over the lock window, 1.5% of range kept each side. As built the step is 1.6%, because Kvco grows with the cube of the tank frequency and a 2.4% step left band 0 at fast with twice the Kvco of band 7 at slow ("Kvco spread over bands and corners missed both bandwidth rows").
     - ``vco`` bench prints Kvco over the lock window; ``model`` cases at a band edge with the triangle's bottom, and drift cases between -40 and 125 C.
   * - R3
     - At a 0.825 MHz crossover the triangle's corners give 95 to 101 ppm of tracking error.
     - misses a row
     - Internal bandwidth floor of 0.95 MHz.
     - ``model`` bench, tracking in the band-edge case at the triangle's bottom.
   * - R4
     - A 350,000-step transistor run was estimated at 35 to 47 minutes, and a lock voltage from a coarser VCO run missed the trapezoidal frequency shift.
     - margin
     - 1.3 us run (230,000 steps), cost per step timed on a ten-cycle run first, lock voltage from a VCO run at the loop's own step.
     - ``loop`` bench prints its CPU time and takes the lock voltage from VCO runs at its own step. Built.
   * - R5
     - Up/down mismatch of 5% folded MASH noise into band, and a 15% DAC gain error left 0.77 ps, so the total passed the stretch row.
     - margin
     - Mismatch within 2% and DAC gain within 8% after trim, both budget lines.
     - Noise budget has folding and DAC lines from the simulated pump. The ``spur`` bench prints each sample's up/down mismatch: -11.6 to 2.4% over the 30 samples of CI-0620, with the spur at -75.7 dBc or below.
   * - R6
     - A 24-bit fraction of M - 13 can't hold 1.0, so N = 28 wrapped to 0, a 571 ps phase step every 32 us.
     - blocks the product
     - One integer bit on the MASH input, F saturated to 0.93 to 1.0, NFRAC plus depth limited.
     - ``logic`` bench cases at F = 1.0, at the limits and across the triangle's top. The ``logic`` bench covers F = 1.0 and 0.93, the refused NFRAC and depth, and the triangle's top.
   * - R7
     - Bypassing the MASH at N = 28 froze up to 571 ps of error as a phase step, and holding it at exactly 1.0 idled the second stage on a tone.
     - misses a row
     - MASH and DAC never stop while the loop is closed, with LSB dither on both stages.
     - ``model`` band-edge case holds and restarts spreading and measures tracking across it; ``logic`` check of no idle tone at F = 1.0, which fails with either dither removed.
   * - R8
     - With the lock detector and registers on the reference, a stopped reference left ``lock`` set, STATUS unreadable and calibration waiting forever; a stopped divider drove vctrl to a rail.
     - blocks the product
     - Registers on ``bus_clk``, watchdogs in both directions that clear lock and hold the pump at vmid, a 512-cycle window time-out, ``ref_lost`` in STATUS.
     - ``logic`` bench cases with the reference stopped while locked and during calibration, and the divider stopped.
   * - R9
     - The output passed the VCO's half frequency to the fabric during band search, up to 3.75% high.
     - blocks the product
     - Glitch-free gate in ``out_buffer``, opened by ``clk_en`` after lock.
     - ``out_buffer`` bench counts runt pulses at enable; the ``model`` cold start counts ``clk_en`` glitches before lock.
   * - R10
     - Counting the divider with reference-domain samples aliases, so bands 2.5% above and below both count about 6 in 256.
     - blocks the product
     - Free-running Gray counter on ``fdiv``, sampled into the reference domain at each window's ends.
     - ``logic`` bench band search with the VCO 2.5% above and below the target.
   * - R11
     - Nothing drove the DAC strobe, and ``fdiv`` as strobe races the code it launches.
     - misses a row
     - ``mmd`` exports ``strobe``, one input period before each ``fdiv`` edge; the pump latches the code on it; the logic works one divider cycle ahead.
     - ``loop`` ten-cycle runs count every divide against its command; the ``mmd`` bench checks the strobe's width and timing.
   * - R12
     - Rounding the phase error to 1/16 of a period leaves white error worth 2.29 ps.
     - misses a row
     - Code formed from the truncated second-stage residue, floor(16 e2[n-1]) - floor(16 e2[n]).
     - The ``logic`` bench checks that the code's error is first-order shaped.
   * - R13
     - The MASH keeps M within 12 to 15, so the claimed 15/16 crossings do not happen.
     - note
     - The divider still divides 8 to 31.
     - ``mmd`` bench over every M from 12 to 16 and every change between them.
   * - S1
     - The first divider's binding row was judged on the hand-written netlist, so wiring capacitance that made it drop edges would show only after its bias and loads were fixed.
     - misses a row
     - ``layout/div2_cml.py`` draws ``div2_cml``; ``signoff/div2_cml.toml`` (kind analog) holds DRC, LVS and the least input swing at 4.1 GHz at three corners, with a layout fault caught by LVS; under ``signoff/tonal_sweep.toml`` the ``divider``, ``vco``, ``spur``, ``model`` and ``loop`` benches simulate the extracted netlist.
     - Met: zero DRC errors, LVS match, and no edge added or dropped at any corner on the extracted netlist (clean-clone CI run CI-0620; 200-cycle sweep ``make divider-long`` by hand at each corner, 2026-12-21).
   * - S2
     - The DAC's gain trim had no path to the pump and no setting procedure, so a bench could pick the best trim at each corner, which a part can't.
     - misses a row
     - The trim is applied in the logic, scaling e2 before truncation, with one fixed default; the jitter row uses that default and the simulated DAC gain.
     - The QNC register scales e2 by (112 + trim)/128 before truncation, default 16, and the noise budget uses that default with every code's simulated charge.
   * - S3
     - Calibrating at N = 28 and spreading afterwards leaves 1.36% of control range, so a 1.45% drift after calibration at one temperature extreme puts the triangle's bottom outside the range.
     - misses a row
     - Calibration always targets the middle of the configured spread, with spreading on or off.
     - ``model`` drift cases calibrate at one temperature extreme, keep the band and spread at the other; their tracking counts in ``spread_tracking``.
   * - L1
     - From the pump bench's +-16 codes the DAC gain was 0.48 to 0.93 over the corners, with 275 mV of headroom at slow and vctrl 2.1 V, and code +1 gave -1.1 LSB at fast and 0.4 V, so one trim could not hold 8%.
     - misses a row
     - A DAC whose weight holds within 8% of one default trim over the lock window, every code of the right sign, its interval set by clean edges of the divider input clock; the trim is applied in the logic.
     - ``charge_pump`` bench prints the least and greatest gain and wrong-signed codes. Not met: three DAC designs, a replica current-steering DAC and an offset-binary DAC are recorded in ``doc/failures/``; the offset-binary DAC met both splits and gave 1.365 ps at slow in CI-1600, but missed the transistor lock rows at tt there. The pump now holds the K = 20 offset-binary DAC of M1, whose gain and splits the ``pump`` bench meets at every corner (CI-2312).
   * - L2
     - Up against down was 1.8% at tt but -12.8% at slow and vctrl 2.1 V, and about -4% at fast.
     - misses a row
     - Up/down within 2% over the lock window at every corner and crossing.
     - ``charge_pump`` bench. A balance loop now sets the up source: 1.2% at tt, 1.4% at fast, 3.7% at slow, which stays listed.
   * - L3
     - Kvco at the lock point was 98 MHz/V at slow, tuning stopped above 1.85 V slow and cold, and every varactor bias followed avdd.
     - misses rows
     - Varactor biases from the bias current through rppd ladders, Kvco within 20% of its design value over the lock window, the loop designed from the measured gain.
     - ``vco`` bench prints Kvco over the lock window at every corner; ``model`` bandwidth and margin in every band. Kvco is 149 to 192 MHz/V at the corners and the cold crossing, 105 MHz/V at the hot low-supply crossing, listed.
   * - L4
     - The tank swing was 0.15 to 0.19 V a side from a 3.7 mA tail, while the divider bench swept 0.3 to 0.8 V.
     - margin
     - Varactors split so the kit's gate resistance no longer sets their Q, Vce peak kept under 1.6 V, and divider benches driven at the VCO's own levels.
     - ``vco`` bench prints swing and Vce peak; ``divider_vco`` and ``divider_chain`` benches run at 0.11 to 0.33 V a side. The Q-10 coil bounds the swing near 0.22 to 0.38 V at this tail current.
   * - L5
     - The reset pulse's net charge was +27.6 fC at fast and 0.4 V and -14.8 fC at slow and 2.1 V.
     - margin
     - Part of L2.
     - ``charge_pump`` bench prints the worst reset charge: 11 fC at tt, listed with L2.
   * - L6
     - strobe rose in 121 ps, was 594 ps wide against the 571 ps input period, and fell 156 ps after fdiv.
     - margin
     - strobe retimed by its own flop on the divider input clock inside ``mmd``.
     - ``mmd`` bench: 564 to 567 ps wide at three corners, falling 30 to 55 ps after fdiv; 568 to 572 ps at the pump pin.
   * - L7
     - vctrl carried 16 mV at 125 MHz in the acquisition cycles, about -41 dBc at the VCO, where the plan counted only the reset pulse.
     - misses a row
     - Measure the spur in lock with the MASH and DAC acting, and size C2, R3 and the DAC timing against it.
     - ``spur`` bench: detector, pump, filter and bias in lock with the MASH and DAC acting at N = 27.86 and F = 1.0, charge-balanced, 10 mismatch samples at every corner, the VCO gain from a tank run at the corner (clean-clone CI run CI-0620). C2, R3 and the DAC timing did not need to move.
   * - L8
     - The 14.6 ps lock figure came from a window in which the phase error still moved, and 1.3 us already cost 66 CPU minutes.
     - margin
     - Settling runs sized to 30 CPU minutes a corner, judged by their drift; the 1 ns, 1.3 us run became ``make settle``.
     - ``loop`` bench: ``lock_settled`` and ``lock_settled_drift`` at every corner (CI-1223: 6.9, 3.4 and 6.7 ps). ``make settle`` is one run of about 66 CPU minutes, over the 30 allowed, so it has not been run and stands open.
   * - L9
     - The VCO and divider benches fed an ideal 100 uA, while the bias block gives 91.7 uA slow and cold.
     - margin
     - Benches take their bias from the bias block and load each block with its next stage.
     - ``vco``, ``charge_pump``, ``divider_vco`` and ``divider_chain`` benches, and every block run of the model's fit.
   * - L10
     - ``make test`` failed on a fresh clone, a missing PDK_ROOT ended in a traceback, and numpy 2 was not pinned.
     - blocks a user
     - Build folders made by the rules that write them, clear errors for a missing kit or tool, numpy pinned.
     - CI on a clean clone with an empty HOME; ``.ci/run`` checks each tool first.
   * - L11
     - No known answer changed over the cycles, the settling-run figures and the band choice were untested, and the logic bench passed with the second dither removed.
     - margin
     - Known answers that change over the cycles, unequal values in both orders, garbled inputs, a no-idle check that needs both dithers.
     - pytest and the ``logic`` bench.
   * - L12
     - A DAC at +8% for positive codes and -8% for negative ones acts as a 16% up/down mismatch and leaves 1.24 ps.
     - misses a row
     - Positive against negative and small against large codes each within 2%; the noise budget runs the simulated charge of every code through the MASH.
     - ``charge_pump`` bench prints both splits; the noise budget uses every code's charge at slow. Met by the K = 20 DAC of M1 at every corner and crossing run (0.43% by sign and 0.16% by size at worst in CI-2312); before it, the offset-binary DAC of commit 86f96c6 gave 0.56 to 1.48% by sign and 0.26 to 1.69% by size (pump bench by hand).
   * - L13
     - A loop bench with a 0.6 us settling run, three preruns and two ten-cycle runs at each corner, and a 30-sample spur bench, could not finish on 2 cores in 120 minutes.
     - blocks the product
     - One calibration per corner, the whole transistor settling run at tt alone, behavioural oscillator and dividers at slow and fast, ten transistor cycles at every corner, every bench timed.
     - README CPU table; CI on a clean clone (CI-0620: 41 minutes on 8 cores, about 185 CPU minutes with the 30-sample spur bench).
   * - L14
     - From 1 ns the settling run still showed -122 ps at 0.6 us, and from 300 ps the drift between halves was 15 to 18 ps against 20.
     - margin
     - A 300 ps start with the filter's capacitors preset to one voltage, and a logic start in which the MASH and DAC act from the first counted divider edge.
     - ``lock_settled_drift``: 8.1 ps at tt on transistors, 0.3 and 5.4 ps at slow and fast behavioural (CI-0620).
   * - L15
     - With the reference gone the detector held down on and vctrl fell from 1.52 to 0.58 V in 16 ns, while ``clk_en`` stayed open.
     - blocks the product
     - Watchdogs in both directions close ``clk_en`` and hold the pump.
     - ``logic`` bench cases with the reference stopped while locked and during calibration, and with fdiv stopped.

The plan's lock time (12.2 us), power (33 mW), VCO coverage, the 6.0 ns ``fdiv`` timing and the HBT's collector-emitter voltage held on recomputation.

A third review came once the drawn divider, the spur bench, the flow, the bring-up code and the datasheet had landed. It reran the pump bench at the corners and crossings with an ammeter at ``vctrl``, the ten-cycle loop from several start phases, the model at slow with the DAC gains forced to 1.0, and planted slips in the logic bench and in copies of the measurement code, which added M1 to M18. A second reading of the corrected plan, by hand calculation and a linear loop model, added M19 to M23, and a run of the offset-binary pump of commit 86f96c6 at the corners and crossings added M24. The noise budget with the pump's lead charge added N1, and a reading of the datasheet N2. The last column says which of these are covered now and which are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - DAC edges: each strobe left +3.6 fC plus 1.59 fC a code step against 8.8 fC a step, from the sink switch's gate edge and a source gate that fell over 300 ps, so the loop fit read gains of +0.73 and -0.37 at slow.
     - misses binding rows
     - Offset-binary DAC with K = 20: u = code + 20 units of one nmos kind sink from ``vctrl`` in the strobe and the rest from the dummy node, so every unit switches every cycle, and a 20-unit source switched from the units' own strobe lines gives K back.
     - ``pump`` bench (deck, three corners) prints gain, both splits and wrong-signed codes at five control voltages; in the clean-clone run CI-2312 the gain stays within 1.98, 2.13 and 2.56% of trim 18 over 0.8 to 1.7 V at tt, slow and fast, the splits within 0.43% by sign and 0.16% by size, and no code has the wrong sign. ``model`` at slow: gains 0.980 and 0.984 by sign at slow, and 0.88 ps of random jitter there (CI-2312). The ten-cycle runs fit the charge left in each strobe: +0.10 LSB plus +0.10 LSB a code step at tt, -1.60 plus +0.18 at slow and +0.53 plus +0.10 at fast (CI-2312, README), where the earlier pump left +3.6 fC plus 1.59 fC a step; the slope of about 0.1 LSB was not traced.
   * - M2
     - DAC nodes at the window ends: the unit node sat at 0.56 V at vctrl 0.4 V and the source node idled near 1.6 V at 2.1 V, so code 0 gave -2.55 and -3.80 LSB and code -1 the wrong sign.
     - misses binding rows
     - Part of M1: every unit's common node is held by steering and never floats.
     - ``pump`` bench at 0.4 and 2.1 V: no wrong-signed code at any corner or crossing (``doc/crossings.md``).
   * - M3
     - Up shifter with slow transistors and fast passives: its starved tail put the on level at 1.35 V, ``pgate`` railed and up/down reached -42%.
     - misses a budget at a crossing
     - Shifters pull their on level to about 0.1 V with an nmos against an rppd load, and their off level sits at avdd; the speed-up capacitors were removed, because their step turned both switches off at once ("Charge pump shifters with clamped levels broke before make through their speed-up capacitors").
     - ``pump`` bench prints ``pgate`` headroom, at least 0.62 V from a rail at every corner and crossing. Up/down still misses 2% at vctrl 2.1 V at slow and at three crossings (2.05 to 2.98%, route loads included), listed as ``pump_mismatch``.
   * - M4
     - Hot leakage: 4.25 uA into ``vctrl`` through the off up switch fast and hot.
     - margin
     - Off levels at avdd; the preset buffer reaches ``vctrl`` through a pass gate.
     - ``pump`` bench prints the idle current: 7.0 nA at ``fast_hot``; 16.0 nA at slow and 25.9 nA at ``slow_fast_passives`` (pump bench by hand with the route loads, 2026-12-22), which falls from cycle to cycle and was not traced, listed as ``pump_leakage``.
   * - M5
     - Down sink and DAC cells on one gate line, so Icp followed the code history.
     - margin
     - Separate gate lines for the down sink and the DAC units.
     - ``pump`` bench prints Icp after 16 strobes of code 17: -2.1% at tt (pump bench by hand, 2026-12-21 22:05, schematic) and -1.4 to -2.5% at the corners and crossings (``doc/crossings.md``), which follows the dummy node moving ``pgate`` and was not traced further.
   * - M6
     - The pump's latch was transparent while ``strobe`` was low and the SDC referred the DAC pins to the mean register clock.
     - margin (hazard)
     - A code latch closed from the strobe's rise until at least 0.35 ns after its fall; the DAC pins constrained from the ``fdiv`` port to 0.4 to 2.0 ns; the loop and spur decks change the pins 0.47 ns after fdiv, the routed logic's earliest arrival at fast.
     - ``pump`` bench changes the code 0.4 ns after fdiv and prints the latch's opening after the strobe (563 ps fast to 1,152 ps ``slow_cold``); ``benches/flow.py`` by hand (2026-12-21 20:15): DAC pins 0.471 to 0.548 ns at fast and 1.061 to 1.231 ns at slow, hold slack +0.021 ns at fast. The flow is not in CI yet.
   * - M7
     - The divider stand-in's 50 ps strobe edges put the behavioural balance point 40 ps from the transistor one at slow.
     - margin on a locked row
     - Stand-in edges fitted at the corner; ten-cycle runs started at the behavioural balance point with their net charge printed.
     - The divider stand-in takes the edges of the ``mmd`` bench at the corner (delays, 10 to 90% times and the strobe's place against ``fdiv``), run inside the ``loop`` bench, and the behavioural loop carries the route loads. The ten-cycle transistor runs start 300 ps either side of the settling run's balance point, and the charge fit of their cycles gives the charge at that point (project row ``lock_balance_charge``, 3 fC) and the transistors' zero-charge point (``lock_static_offset``, the plan's 50 ps): in CI-0335 the charge at the balance point is +7.34, +4.81 and +9.86 fC at tt, slow and fast (listed as ``lock_balance_charge``) and the zero-charge point -9.8, +40.7 and -25.3 ps, within the 50 ps budget.
   * - M8
     - The tt settling run's last 32 cycles went 115, 67 and back to 83 ps, and passed the drift row only because the path was V-shaped.
     - a locked row passed on a moving run
     - Locked row ``lock_settled_flat``: the four 8-cycle means within 20 ps.
     - ``loop`` prints ``settle_flatness_ps`` at every corner: 6.1 ps at tt on transistors, 9.5 and 9.4 ps at slow and fast behavioural (CI-0335), so ``lock_settled_flat`` is met.
   * - M9
     - Tracking: the DAC set the row, and the edge and drift cases started spreading at lock and were measured while the loop still settled.
     - misses a binding row
     - M1; spreading only after the loop has settled.
     - The sequencer starts the triangle at its top after 4 us of lock and clears it on leaving lock (logic bench cases for the bring-up order, recalibration and a lost reference while spreading, 0 of 257 checks failed, ``signoff sim``, 2026-12-22 01:40 UTC); the model measures tracking from the triangle's start and prints the 200 kHz filtered figure beside the 8-cycle one. With the pump's lead charge in the model the row misses: 274.5, 402.5 and 321.3 ppm at tt, slow and fast in CI-0335, 12 to 29 ppm through the low-pass, listed with ``doc/failures/model-spread-tracking-lead-charge.md``.
   * - M10
     - The tt edge case ran on the varactor's foot at 0.62 MHz, where calibration and drift never take the loop.
     - coverage hole
     - Bandwidth rows over every visited control voltage; an edge case at the window end plus drift; the foot case as a listed miss.
     - ``model`` computes bandwidth and margin over each case's control range and adds an edge case at the lock window's end plus the measured drift; the tt foot case is printed apart and listed as ``spread_tracking_foot`` (115.9 ppm at 0.652 MHz without the lead charge, hand run 2026-12-22 01:58 UTC); in CI-0335 the bandwidth over the visited voltages runs 1.31 to 2.07 MHz at tt, 0.84 to 2.10 MHz at slow and 1.48 to 2.11 MHz at fast, and the margin stays at 61.1 deg or more.
   * - M11
     - Folding in the noise budget took the up/down ratio from 10 ns held currents (0.23%) where the detector's pulses see 3.3%.
     - margin on a binding row
     - The ratio comes from the short-pulse fit.
     - ``model`` at slow prints ``updown_mismatch_pct`` (short pulses) beside ``updown_mismatch_held_pct``: 2.01% against 0.38% at slow (hand run, 2026-12-21 22:17, schematic).
   * - M12
     - No top-level net carried a route capacitance.
     - breaks a rule of the specification
     - An estimated route on every top-level net.
     - Every top-level net carries an estimated Metal3 route from ``circuits/wires.spice``, which the block benches and the model's fits include too; the floorplan and the capacitance per um are in ``circuits/README.md``.
   * - M13
     - The power figure had the output buffer gated.
     - figure 1.1 mW low
     - Power with ``clk_en`` open.
     - The ten-cycle runs hold ``clk_en`` high with the output driving its 200 fF, and ``power_analog`` is their mean power: 24.22 mW at tt against 23.11 mW with the output gated in the settling run (CI-0335).
   * - M14
     - 23 approximate comparisons of small values could not fail, and 81 of 118 planted slips were caught.
     - honesty of figures
     - abs=0 or ps and fC units; known answers for every aggregate.
     - Every approximate comparison of a small value uses abs=0 or ps, fC and ppm; known-answer tests cover the tracking worst in every order, the ten-cycle counts with one planted error, the sampling of moduli and codes, the agreement's first cycle, the settled figures, and one bad input for each datasheet check. 81 slips planted in copies on 2026-12-22 were all caught, against 9 by the tests of commit 7d20015 (README, Tests).
   * - M15
     - The logic bench read STATUS one bus cycle early and could not see calibration without half the depth.
     - margin
     - Poll STATUS; check the fraction during the search windows.
     - The logic bench polls STATUS up to 8 bus cycles, checks NFRAC plus half the depth at every ``fdiv`` edge of the search windows (also with NFRAC = 405), and the dead window restart is gone: 0 of 257 checks failed in 20 cases (``signoff sim signoff/tonal_sweep.toml logic``, 2026-12-22 01:40 UTC); planted RTL slips (calibration without half the depth, no 4 us wait, SSC writes not refused) each failed it by hand.
   * - M16
     - Logic at 11.06 mW against 3 mW, with ungated registers and multipliers on the ``fdiv`` path.
     - misses a plan budget
     - Store what the depth implies, gate idle domains.
     - The depth is stored with the SSC write, the triangle's offset is 21 bits, the ``fdiv`` settings word 80 bits, and the settings registers, both handshake words, the band search and the triangle's step and half period are clock-gated: 7.32 mW and 7,333 cells against 10.89 mW and 9,416 (bench ``flow``, 2026-12-22 01:40 UTC, and a hand run of the flow at 01:01 UTC). Still over 3 mW, listed as ``logic_power_budget``. The MASH's trim multiplier stays, because it scales a residue that changes on every edge.
   * - M17
     - CI at 200.6 CPU minutes before the flow and the model fault.
     - blocks the product
     - Spur balance from one linearised step; fit only what each run uses.
     - The spur bench balances by one step from a first run as long as the measured one, which saved nothing at slow (761 against 746 CPU s, hand runs) because that run replaces the old search's shorter one; the loop bench at slow and fast fits only the bands its runs use (132 against 55 CPU s a fit); the pump bench runs its outer control voltages on 14 of its 26 code slots. CI: CI-2312 took 141 CPU minutes and 33 minutes of wall time with the pump bench and the DAC fault in it, against 200.6 and 42 before. The flow is now the bench ``flow`` in CI, at 471 CPU s (``signoff sim``, 2026-12-22 01:40 UTC) on two threads; no whole CI run has been made with it.
   * - M18
     - Records said two DAC designs were kept on branches.
     - honesty of records
     - Cite commits; a design set aside goes in as a patch beside its note.
     - Read: the notes cite commit 86f96c6 for the offset-binary DAC and say that the replica DAC was never committed.
   * - M19
     - Tracking budget: each percent of DAC gain error costs 3 to 4 ppm in the 8-cycle window.
     - misses a binding row
     - DAC gain within 3% of one default trim over the lock window and splits within 1%.
     - ``pump`` rows ``pump_dac_gain_window`` and the two splits at three corners: in the clean-clone run CI-2312 the gain stays within 1.98, 2.13 and 2.56% of trim 18 over 0.8 to 1.7 V at tt, slow and fast, the splits within 0.43% by sign and 0.16% by size, and no code has the wrong sign. A background trim was not needed at the three corners then. With the route loads the gain at slow falls by about 1.7%, to 3.85% from trim 18, and ``slow_fast_passives`` gives 5.10% (pump bench by hand, 2026-12-22), listed as ``pump_dac_gain_window``.
   * - M20
     - A 2 LSB code-0 offset alone was 71 ps, over the 50 ps offset budget.
     - misses locked rows
     - Code 0 within 0.5 LSB with the fixed source on the units' own line; reset within 6 fC.
     - ``pump`` rows ``pump_dac_zero_offset`` and ``pump_reset_charge``: code 0 at most 0.37, 0.90 and 1.40 LSB and reset charge 7.0, 11.8 and 6.8 fC at tt, slow and fast (CI-2312), and 0.41, 0.86 and 1.38 LSB and 7.6, 15.3 and 7.5 fC with the route loads (``signoff sim`` by hand, 2026-12-22), listed; the tt whole transistor run settled at 23.7 ps in CI-2312 and at 18.4 ps in CI-0335, with the route loads.
   * - M21
     - Calibration and the triangle against lock after a mode change.
     - misses a binding row after a mode change
     - Calibrate at NFRAC plus half the depth always; restart the triangle only after 4 us of lock.
     - Calibration runs at NFRAC plus half the depth with spreading on or off, SSC writes are refused while enabled, and the triangle restarts at its top 4 us after renewed lock: logic bench cases for each, and the model's recalibration case while spreading relocks 7.06, 6.95 and 7.50 us after the step at tt, slow and fast with the triangle back at its top 4.07 us after lock (hand runs, 2026-12-22 01:41 to 01:58 UTC).
   * - M22
     - The flat row would pass or fail with the machine's speed.
     - a locked row decided by machine speed
     - Preset all three filter capacitors; a fixed 420 ns run.
     - The three-capacitor preset overshoots on the loop (tt on transistors 80.6 ps of flatness, ``doc/failures/loop-settling-three-capacitor-preset.md`` with its patch), so the tt run keeps one common offset, now from the loop filter bench at the corner, and a fixed 420 ns; the behavioural runs at slow and fast are 600 ns. In CI-0335 the tt run settles at 18.4 ps with 4.0 ps of drift and 6.1 ps of flatness, in 1,043 CPU s.
   * - M23
     - The DAC's standing charge as a noise source: 32 units gave 1.20 ps of pump noise at slow.
     - margin on a binding row
     - K = 20, the fixed source on the units' own line, and the DAC as its own jitter line.
     - ``model`` at slow prints ``rj_dac_ps`` beside ``rj_pump_ps`` and the phase-noise plot draws it: 0.51 ps of the 0.88 ps total at slow, with the pump 0.46 ps (hand run, 2026-12-21 22:17).
   * - M24
     - The offset-binary base at the crossings: 13.9 uA of leakage fast and hot, ``pgate`` railed with slow transistors and fast passives, code 0 up to 12.1 LSB.
     - misses locked rows at a crossing
     - M3 and M4 on this base, gain over the lock window with 8% at the ends.
     - ``pump`` bench at three corners in CI and at four crossings by hand (``doc/crossings.md``): gain, splits, sign and ``pgate`` met everywhere; mismatch, reset charge, code 0 and idle current listed with their figures.
   * - N1
     - Jitter at slow 1.79 ps once the pump's lead charge, about 20 fC a pulse, enters the MASH residue.
     - misses a binding row
     - Detector reset 490 ps at tt, so both switches turn fully on.
     - ``model`` row ``pump_lead_charge``; ``jitter_rms`` at slow.
   * - N2
     - The datasheet named no bandwidth definition, and its open-row reasons quoted older runs.
     - a misread row
     - Open-loop unity-gain crossover named; reasons from the open list as it stands.
     - ``tests/test_datasheet.py``.
