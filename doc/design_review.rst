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
     - ``charge_pump`` bench prints the least and greatest gain and wrong-signed codes. Not met: three DAC designs, a replica current-steering DAC and an offset-binary DAC are recorded in ``doc/failures/``; the offset-binary DAC met both splits and gave 1.365 ps at slow in CI-1600, but missed the transistor lock rows at tt there, so the binary DAC stays, listed in ``signoff/pending``.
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
     - ``charge_pump`` bench prints both splits; the noise budget uses every code's charge at slow. Not met, listed with L1; the offset-binary DAC of commit 86f96c6 gave 0.56 to 1.48% by sign and 0.26 to 1.69% by size (pump bench by hand).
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
