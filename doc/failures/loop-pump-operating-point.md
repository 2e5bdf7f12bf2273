# Whole-loop operating point failed with the balanced pump

With the reworked charge pump, whose up source gate comes from a slow balance amplifier and whose dummy node is held by a rail-to-rail follower, the whole loop's operating point failed at tt: dynamic and true gmin stepping and source stepping all failed, and the transient operating point ran for minutes or stopped on a time step too small. The pump alone, with vctrl held and the bias block, converges in about a second, so each loop run now first solves that small deck, gives its pump and bias node voltages to the loop deck as nodesets, and holds the two amplifier outputs (`pgate`, `dummy`) at their values through the operating point. The loop's operating point then converges every time tried, but still through the transient operating point, at about 100 s of CPU a run.
