# Output changes lost by the cosimulation object

The model loop's cold start at the slow corner stayed in band 1 with `cal` high, and a preset start strapped with `ssc_en` never raised `clk_en`, although the logic itself had finished the search in band 2 without `cal_fail` and had declared lock. Both failures came from ngspice's d_cosim, not from the RTL. When an output changes at a reference edge and a divider edge follows a few picoseconds later (3.8 ps and 12.1 ps in the two runs), d_cosim shortens the time step to deliver the output and then loses it. The Verilator shim reports each output bit only when it changes, so `band`, `cal` and `clk_en` stayed stale on the SPICE side for the rest of the run. A replay of the runs' own reference and divider events in Icarus and Verilator, and a debug build of the object inside the same deck, showed the logic's internal states. Giving the logic's d_cosim instance a `delay` at least as long as the largest transient step (1.05 ns against a 1 ns step) avoids the shortened step, and both decks then locked, in band 2 at 7.99 us and at 1.05 us. The logic bench now has the slow corner's search counts and the strapped spreading preset as cases.
