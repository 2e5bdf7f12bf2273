# Fitted tank seen high at every time point

The first model oscillator bounded its time step to land just after each rising zero crossing of the tank, so that the bridge into the divide-by-2 switched on the true edge. At a 1 ns maximum step the simulator then took no point in the tank's negative half-cycles, the bridge saw the tank high at every point and the divider output ran at 26 MHz instead of 125 MHz, which sent the band search to band 0. The bound now lands a point just after every zero crossing, rising and falling, which costs one more point a tank half-cycle.
