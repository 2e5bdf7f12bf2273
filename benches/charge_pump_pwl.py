"""Writes the timed sources of benches/charge_pump.sp: strobe, fdiv, detector inputs and DAC pins.

Run `python3 benches/charge_pump_pwl.py` and paste its output over the sources of the bench. Every time
follows from the divider edges at M = 8, one every 8 input periods of 571.43 ps from 6.335 ns.
"""

PERIOD = 571.43e-12
CYCLE = 8 * PERIOD
FIRST = 6.335e-9
EDGE = 40e-12          # source edges
FDIV_EDGE = 20e-12
DAC_FIRST = 8          # first fdiv edge whose strobe carries a bench code
OFFSET = 20            # units of code 0
# The first 14 slots, which every vctrl level runs, hold both signs of a small, a middle and the largest
# code; only 1.25 V runs the rest.
CODES = [0, 0, 1, 0, -1, 0, 17, 0, -17, 0, 4, 0, -4, 0, 2, 0, -2, 0, 8, 0, -8, 0, 16, 0, -16, 0]
RUN_CODE = 17          # long run of one sign before Icp is measured again
RUN_LENGTH = 16
CODE_DELAY = 0.4e-9    # the logic's earliest pin change after fdiv
# detector pulses after the run: the edge index whose cycle holds the held up pulse, then down, then reset
LATE_UP = DAC_FIRST + len(CODES) + RUN_LENGTH + 1


def edge(j):
    """fdiv edge j, counted from 1."""
    return FIRST + (j - 1) * CYCLE


def cycles():
    return LATE_UP + 4


def code_of(j):
    """Code whose strobe ends at fdiv edge j."""
    n = j - DAC_FIRST
    if 0 <= n < len(CODES):
        return CODES[n]
    if len(CODES) <= n < len(CODES) + RUN_LENGTH:
        return RUN_CODE
    return 0


def pwl(points):
    """Continued pwl text from (time, level) pairs, levels as 0 or {vdd}."""
    words = []
    for t, level in points:
        words.append(f"{t * 1e9:.4f}n")
        words.append("{vdd}" if level else "0")
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) + 1 > 110:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + word
    lines.append(line + ")")
    return "\n".join(lines)


def pulses(starts, width, edge_time):
    points = [(0.0, 0)]
    for t in starts:
        points += [(t, 0), (t + edge_time, 1), (t + width, 1), (t + width + edge_time, 0)]
    return points


def levels(changes):
    """Pin steps: (time, level) changes from a level 0 start."""
    points, now = [(0.0, changes[0][1] if changes and changes[0][0] == 0 else 0)], None
    now = points[0][1]
    for t, level in changes:
        if t == 0 or level == now:
            continue
        points += [(t, now), (t + EDGE, level)]
        now = level
    return points


def main():
    n = cycles()
    # strobe from the divider's flop: starts rising 591.4 ps before each fdiv edge and falling 20 ps before it
    strobe = pulses([edge(j) - 591.4e-12 for j in range(2, n + 1)], 571.4e-12, EDGE)
    fdiv = pulses([edge(j) - 10e-12 for j in range(1, n + 1)], 1.14e-9, FDIV_EDGE)
    print("vstrobe strobe_source 0 " + pwl(strobe))
    print()
    print("vfdiv fdiv 0 " + pwl(fdiv))
    print()
    # detector: early pulses as before, then the same up, down and reset pulses after the long run
    ref = [11.906e-9, 20.849e-9, 28.421e-9, 30.192e-9]
    fd = [11.906e-9, 23.849e-9, 25.421e-9, 30.192e-9]
    late = edge(LATE_UP)
    ref += [late + 0.8e-9, late + CYCLE + 3.8e-9, late + 2 * CYCLE + 1.0e-9]
    fd += [late + 3.8e-9, late + CYCLE + 0.8e-9, late + 2 * CYCLE + 1.0e-9]
    print("vref ref_source 0 " + pwl(pulses(ref, 1.0e-9, 0.1e-9)))
    print("vfd fdiv_source 0 " + pwl(pulses(fd, 1.0e-9, 0.1e-9)))
    print()
    for bit in range(6):
        changes = [(0.0, (OFFSET >> bit) & 1)]
        for j in range(2, n + 1):
            u = code_of(j) + OFFSET
            changes.append((edge(j - 1) + CODE_DELAY, (u >> bit) & 1))
        print(f"vdac{bit} dac{bit}_source 0 " + pwl(levels(changes)))
    print()
    print(f"* {n} fdiv edges, codes from edge {DAC_FIRST}, run of {RUN_LENGTH} codes {RUN_CODE} after them,")
    print(f"* late held up pulse in the cycle after edge {LATE_UP}, down after {LATE_UP + 1}, reset after {LATE_UP + 2}")
    print(f"* codes end at {edge(DAC_FIRST + len(CODES)) * 1e9:.3f} ns, run ends at {edge(LATE_UP + 3) * 1e9:.3f} ns")


if __name__ == "__main__":
    main()
