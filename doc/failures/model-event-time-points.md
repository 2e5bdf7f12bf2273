# Time points spent on events in the model loop

The first model loop ran at 3.5 CPU seconds a simulated microsecond, with 21 time points a nanosecond against the 7 that the tank's zero crossings need. Every analog edge restarts the time step from a tenth of the gap to the next breakpoint: the reference's 1 ps pulse edges cost about 20 points each, and each bridged probe and pump input about 8. The reference and the logic's reset now come from an XSPICE digital source, the digital probes are listed with `eprint` after the run instead of being bridged, the DAC code is gated by the strobe so that it changes on the strobe's edges, and the divider stand-in counts both edges of a half-rate clock so that Icarus wakes once an input period. The loop then took about 1.5 CPU seconds a microsecond.
