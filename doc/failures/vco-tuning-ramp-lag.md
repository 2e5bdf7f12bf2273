# A ramped control voltage shifted the tuning curve

The first `vco` bench ramped vctrl at 45 mV/ns to read each band's curve in one transient, but the varactor gates (RC of 2 to 6 ns) and the follower lag such a ramp, and a run held at vmid ran 22 MHz above the ramp's curve; a falling and a rising ramp averaged still left 10 MHz, because the follower falls more slowly than it rises. A ramp slow enough to be quasi-static costs several times the bench's 4 CPU minutes. The bench now holds each control point from the operating point (4 ns of start-up, then eight cycles), with every 0.1 V read only around vmid in the bands that can hold the lock point.
