Design review
=============

The loop's plan was reviewed before any circuit was designed, by working concrete cases through it and recomputing its budgets with small numerical models. Each finding below held for the plan, and the plan was changed before design started. No limit of the specification was eased. The last column names the test or run that covers the case, and says so plainly where that test is not built yet; every such row stands in ``signoff/pending`` until it is.

A second reading of the plan, also without simulation, added the cases S1 to S3.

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
     - ``model`` bench, bandwidth and margin in every band and corner, with the varactor load and the detector's delay. Not built yet.
   * - R2
     - A 5% band with one varactor let the lock point sit 2.1% off the band centre, where Kvco fell by half, bandwidth to 0.70 MHz and tracking error to 110 ppm.
     - misses rows
     - Three varactor slices on staggered biases, 7% bands on a 2.5% step, calibration at the programmed mean frequency, Kvco within 20% over the lock window, 1.5% of range kept each side.
     - ``vco`` bench prints Kvco over the lock window; ``model`` cases at a band edge, the triangle's bottom and 165 K of drift. Not built yet.
   * - R3
     - At a 0.825 MHz crossover the triangle's corners give 95 to 101 ppm of tracking error.
     - misses a row
     - Internal bandwidth floor of 0.95 MHz.
     - ``model`` bench, tracking at the lowest-gain band and the triangle's bottom. Not built yet.
   * - R4
     - A 350,000-step transistor run was estimated at 35 to 47 minutes, and a lock voltage from a coarser VCO run missed the trapezoidal frequency shift.
     - margin
     - 1.3 us run (230,000 steps), cost per step timed on a ten-cycle run first, lock voltage from a VCO run at the loop's own step.
     - ``loop`` bench prints its CPU time and takes the lock voltage from VCO runs at its own step. Built.
   * - R5
     - Up/down mismatch of 5% folded MASH noise into band, and a 15% DAC gain error left 0.77 ps, so the total passed the stretch row.
     - margin
     - Mismatch within 2% and DAC gain within 8% after trim, both budget lines.
     - ``spur`` bench prints each sample's mismatch; noise budget has folding and DAC lines. Not built yet.
   * - R6
     - A 24-bit fraction of M - 13 can't hold 1.0, so N = 28 wrapped to 0, a 571 ps phase step every 32 us.
     - blocks the product
     - One integer bit on the MASH input, F saturated to 0.93 to 1.0, NFRAC plus depth limited.
     - ``logic`` bench cases at F = 1.0, at the limits and across the triangle's top. The MASH's own bench covers F = 1.0 and 0.93; the register cases are not built yet.
   * - R7
     - Bypassing the MASH at N = 28 froze up to 571 ps of error as a phase step, and holding it at exactly 1.0 idled the second stage on a tone.
     - misses a row
     - MASH and DAC never stop while the loop is closed, with LSB dither on both stages.
     - ``model`` case spread on, off and on; ``logic`` check of no idle tone at F = 1.0. Not built yet.
   * - R8
     - With the lock detector and registers on the reference, a stopped reference left ``lock`` set, STATUS unreadable and calibration waiting forever; a stopped divider drove vctrl to a rail.
     - blocks the product
     - Registers on ``bus_clk``, watchdogs in both directions that clear lock and hold the pump at vmid, a 512-cycle window time-out, ``ref_lost`` in STATUS.
     - ``logic`` bench cases with the reference stopped while locked and during calibration, and the divider stopped. Not built yet.
   * - R9
     - The output passed the VCO's half frequency to the fabric during band search, up to 3.75% high.
     - blocks the product
     - Glitch-free gate in ``out_buffer``, opened by ``clk_en`` after lock.
     - ``out_buffer`` bench counts runt pulses at enable; ``model`` case with ``clk_out`` low until lock. The model case is not built yet.
   * - R10
     - Counting the divider with reference-domain samples aliases, so bands 2.5% above and below both count about 6 in 256.
     - blocks the product
     - Free-running Gray counter on ``fdiv``, sampled into the reference domain at each window's ends.
     - ``logic`` bench band search with the VCO 2.5% above and below the target. Not built yet.
   * - R11
     - Nothing drove the DAC strobe, and ``fdiv`` as strobe races the code it launches.
     - misses a row
     - ``mmd`` exports ``strobe``, one input period before each ``fdiv`` edge; the pump latches the code on it; the logic works one divider cycle ahead.
     - ``loop`` ten-cycle runs compare the latched code with the logic's, cycle by cycle. Not built yet; the settling run uses the strobe.
   * - R12
     - Rounding the phase error to 1/16 of a period leaves white error worth 2.29 ps.
     - misses a row
     - Code formed from the truncated second-stage residue, floor(16 e2[n-1]) - floor(16 e2[n]).
     - The MASH's own bench checks that the code's error stays bounded in its running sum.
   * - R13
     - The MASH keeps M within 12 to 15, so the claimed 15/16 crossings do not happen.
     - note
     - The divider still divides 8 to 31.
     - ``mmd`` bench over every M from 12 to 16 and every change between them.
   * - S1
     - The first divider's binding row was judged on the hand-written netlist, so wiring capacitance that made it drop edges would show only after its bias and loads were fixed.
     - misses a row
     - ``div2_cml`` is drawn by a script, checked by DRC and LVS in a configuration of kind analog, extracted, and the ``divider`` bench and the loop run on the extracted netlist.
     - Not built yet; the divider row stays pending until the extracted-layout bench runs.
   * - S2
     - The DAC's gain trim had no path to the pump and no setting procedure, so a bench could pick the best trim at each corner, which a part can't.
     - misses a row
     - The trim is applied in the logic, scaling e2 before truncation, with one fixed default; the jitter row uses that default and the simulated DAC gain.
     - Not built yet; the trim and its register come with the register block.
   * - S3
     - Calibrating at N = 28 and spreading afterwards leaves 1.36% of control range, so a 1.45% drift after calibration at one temperature extreme puts the triangle's bottom outside the range.
     - misses a row
     - Calibration always targets the middle of the configured spread, with spreading on or off.
     - ``model`` cases that calibrate at one temperature extreme, keep the band and spread at the other. Not built yet.

The plan's lock time (12.2 us), power (33 mW), VCO coverage, the 6.0 ns ``fdiv`` timing and the HBT's collector-emitter voltage held on recomputation.
