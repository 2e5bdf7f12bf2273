# Detector output followed the falling clock

In the first cut of `circuits/pfd.spice`, each flip-flop drove its output node with a NAND of the arm node and the clock, so the output was released as soon as its clock fell. The tt run of `benches/pfd.sp` then gave about +2970 ps of net width at offsets of -1.0 to -2.0 ns, because `dn` ended when the 1 ns `fdiv` pulse fell and `up` ran on until the reference fell. The clock-gated pull-up was removed so that only a reset can raise the output node, and a weak keeper now holds that node between the set and the reset.
