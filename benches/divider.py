"""First divider edge count on the transistor VCO."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import edges, ngspice  # noqa: E402

STEP = 8e-9 / 27.86 / 50
BANDS = 8
LOW_V = 0.4
HIGH_V = 2.1
POINTS = ("low", "vmid", "high")
# Output cycles a case, sized to the bench's budget of 5 CPU minutes a corner on a loaded machine
CYCLES = 15
HARDEST_CYCLES = 32
SETTLE_CYCLES = 6
SPARE_CYCLES = 6
# The run pauses once the tank has run ten cycles, and from their period sets its end.
PAUSE = 4e-9
SLOWEST_GHZ = 2.5
FULL_SWING = 0.9
# Hardest case of the first sweep over every corner, band and point (least tank swing and least
# divider swing, at slow): it runs first, with the longer count, so that a failure shows early.
HARDEST = (7, "low")

# mmd clock input and out_buffer input on clk_div
# A hand run with the real mmd at M = 14 and the enabled out_buffer on clk_div gave converter
# output edges 3 ps earlier than this capacitor, at almost three times the cost.
LOAD_FF = 12

PROBES = ["v(tank_p)", "v(tank_n)", "v(div_p)", "v(div_n)", "v(clk_div)", "i(vdivider)", "i(vconverter)"]


# measurement

def crossings(time_s, value, level):
    """(rising, falling) crossing times of value through level."""
    rising = edges.rising_edges(time_s, value, level)
    falling = edges.rising_edges(time_s, -np.asarray(value, dtype=float), -level)
    return rising, falling


def cycle_peaks(time_s, value, rises):
    """Peak of value within each cycle between consecutive rising crossings."""
    index = np.searchsorted(time_s, rises)
    return np.array([np.max(value[a:b]) for a, b in zip(index[:-1], index[1:]) if b > a])


def window_start(time_s, tank, rises, settle_cycles=SETTLE_CYCLES, share=FULL_SWING):
    """First tank rise after start-up: every later cycle reaches share of the final swing, plus settle_cycles."""
    if len(rises) < 4 * settle_cycles:
        raise edges.MeasureError(f"only {len(rises)} tank cycles; the tank did not oscillate")
    peaks = cycle_peaks(time_s, tank, rises)
    final = np.median(peaks[-len(peaks) // 4:])
    if not final > 0:
        raise edges.MeasureError("the tank has no swing")
    low = np.nonzero(peaks < share * final)[0]
    first = 0 if low.size == 0 else low[-1] + 1
    first += settle_cycles
    if first >= len(rises) - 2:
        raise edges.MeasureError("the tank swing never settles")
    return rises[first]


def edge_errors(tank_rises, rises, falls, start, stop):
    """Edges added or dropped against the tank's own count in the window start to stop.

    A divide-by-2 output changes once a tank cycle, rising and falling in turn. Every output edge
    is placed in tank cycles from the window's first tank rise, with the output's duty cycle taken
    out, and rounded about the mean phase of all edges, so neither a duty cycle away from half nor
    a drift of the first edges moves an edge into a wrong slot.
    The counted span begins and ends at the tank phase farthest from both edge phases, so a
    healthy output has exactly one edge in each of its whole cycles. A step of slots between
    consecutive edges other than one counts its difference, and slots without an edge at
    either end of the span count as dropped edges.
    """
    tank_rises = np.asarray(tank_rises, dtype=float)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, array in (("tank", tank_rises), ("rising", rises), ("falling", falls)):
        if not np.all(np.isfinite(array)):
            raise edges.MeasureError(f"{name} edges: a value that is not finite")
    if not stop > start:
        raise edges.MeasureError("the window ends before it starts")
    tank = tank_rises[(tank_rises >= start) & (tank_rises <= stop)]
    if len(tank) < 3:
        raise edges.MeasureError(f"{len(tank)} tank cycles in the window")
    if np.any(np.diff(tank) <= 0):
        raise edges.MeasureError("tank edges out of order")
    position = np.arange(len(tank), dtype=float)
    rise_phase = np.interp(rises[(rises >= tank[0]) & (rises <= tank[-1])], tank, position)
    fall_phase = np.interp(falls[(falls >= tank[0]) & (falls <= tank[-1])], tank, position)

    # span between whole cycles, away from the edges
    offsets = [_mean_phase(phase) for phase in (rise_phase, fall_phase) if len(phase)]
    if not offsets:
        return len(tank) - 1
    if len(offsets) == 1:
        begin = (offsets[0] + 0.5) % 1
    else:
        low, high = sorted(offsets)
        begin = (low + high) / 2 if high - low > 0.5 else ((high + low + 1) / 2) % 1
    cycles = int(np.floor(len(tank) - 1 - begin))
    rise_phase = rise_phase[(rise_phase >= begin) & (rise_phase < begin + cycles)]
    fall_phase = fall_phase[(fall_phase >= begin) & (fall_phase < begin + cycles)]
    if len(rise_phase) + len(fall_phase) == 0:
        return cycles

    # slot of each edge in tank cycles
    # Rises move forward and falls back by half the typical excess of the high time over one
    # tank cycle, which puts a healthy output on a grid of whole cycles whatever its duty cycle.
    phase = np.concatenate([rise_phase, fall_phase])
    order = np.argsort(phase, kind="stable")
    rising = np.concatenate([np.ones(len(rise_phase), bool), np.zeros(len(fall_phase), bool)])[order]
    phase = phase[order]
    high_time = rising[:-1] & ~rising[1:]
    excess = np.median(np.diff(phase)[high_time]) - 1 if np.any(high_time) else 0.0
    phase = phase + np.where(rising, excess / 2, -excess / 2)
    slots = np.round(phase - _mean_phase(phase))
    errors = int(np.sum(np.abs(np.diff(slots) - 1)))
    errors += max(0, cycles - int(slots[-1] - slots[0] + 1))
    return errors


def _mean_phase(phase):
    """Circular mean of phases in tank cycles, within 0 to 1."""
    return np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phase)))) / (2 * np.pi) % 1


def circular_delay(tank_falls, output_rises, period):
    """Mean delay from the tank's falling crossing to each output rise, within one tank period."""
    tank_falls = np.asarray(tank_falls, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if len(tank_falls) < 2 or len(output_rises) < 1 or not period > 0:
        raise edges.MeasureError("no edges for the delay")
    before = np.searchsorted(tank_falls, output_rises) - 1
    keep = before >= 0
    if not np.any(keep):
        raise edges.MeasureError("no tank edge before an output edge")
    lag = output_rises[keep] - tank_falls[before[keep]]
    angle = np.angle(np.mean(np.exp(2j * np.pi * lag / period)))
    return (angle % (2 * np.pi)) / (2 * np.pi) * period


def measure(wave, vdd):
    """Figures of one case from its waveform columns."""
    time_s = wave["time"]
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    divided = wave["v(div_p)"] - wave["v(div_n)"]
    converted = wave["v(clk_div)"]
    tank_rises, tank_falls = crossings(time_s, tank, 0.0)
    start = window_start(time_s, tank, tank_rises)
    stop = tank_rises[-1]
    tank_in = tank_rises[(tank_rises >= start) & (tank_rises <= stop)]
    period = (tank_in[-1] - tank_in[0]) / (len(tank_in) - 1)
    div_rises, div_falls = crossings(time_s, divided, 0.0)
    out_rises, out_falls = crossings(time_s, converted, vdd / 2)
    inside = (time_s >= start) & (time_s <= stop)
    span = time_s[inside]

    figures = {
        "tank_ghz": 1e-9 / period,
        "output_cycles": (len(tank_in) - 1) / 2,
        "divider_errors": edge_errors(tank_rises, div_rises, div_falls, start, stop),
        "converter_errors": edge_errors(tank_rises, out_rises, out_falls, start, stop),
        "tank_peak_mv": 500 * (np.max(wave["v(tank_p)"][inside]) - np.min(wave["v(tank_p)"][inside])),
    }

    # divider swing: least and mean differential peak over the output's half cycles
    marks = np.sort(np.concatenate([div_rises, div_falls]))
    marks = marks[(marks >= start) & (marks <= stop)]
    if len(marks) >= 3:
        index = np.searchsorted(time_s, marks)
        peaks = np.array([np.max(np.abs(divided[a:b])) for a, b in zip(index[:-1], index[1:]) if b > a])
        figures["div_swing_min_mv"] = 1e3 * np.min(peaks)
        figures["div_swing_mv"] = 2e3 * np.mean(peaks)
        figures["div_delay_ps"] = 1e12 * circular_delay(tank_falls, div_rises[(div_rises >= start) & (div_rises <= stop)], period)
    else:
        figures["div_swing_min_mv"] = 0.0

    # converter output levels and duty cycle
    out_in = out_rises[(out_rises >= start) & (out_rises <= stop)]
    if len(out_in) >= 3:
        high = []
        for rise, following in zip(out_in[:-1], out_in[1:]):
            fall = out_falls[(out_falls > rise) & (out_falls < following)]
            if len(fall):
                high.append(fall[0] - rise)
        figures["out_duty_pct"] = 100 * np.sum(high) / (out_in[-1] - out_in[0])
        figures["out_high_min_v"] = float(np.min(cycle_peaks(span, converted[inside], out_in)))
        # converter delay, divider output crossing to converter output crossing, within one output period
        figures["conv_delay_ps"] = 1e12 * circular_delay(div_rises, out_in, 2 * period)
    figures["div_ma"] = -1e3 * np.trapezoid(wave["i(vdivider)"][inside], span) / (span[-1] - span[0])
    figures["conv_ma"] = -1e3 * np.trapezoid(wave["i(vconverter)"][inside], span) / (span[-1] - span[0])
    return figures


# decks

def case_deck(band, control, cycles, name, load_ff=LOAD_FF, real_load=False):
    levels = [f"{{vdd*{(band >> bit) & 1}}}" for bit in range(3)]
    if real_load:
        load = """* mmd at M = 14 and the enabled out_buffer on clk_div
vm0 m0 0 0
vm1 m1 0 {vdd}
vm2 m2 0 {vdd}
vm3 m3 0 {vdd}
vm4 m4 0 0
venable_out clk_en 0 {vdd}
xmmd clk_div m0 m1 m2 m3 m4 fdiv strobe dvdd 0 mmd
xbuffer clk_div clk_en clk_out dvdd 0 out_buffer
cclk_out clk_out 0 200f
cw_clk_out clk_out 0 {wire_output}
* detector and pump inputs, estimated, and their routes
cfdiv fdiv 0 8f
cstrobe strobe 0 8f
cw_fdiv fdiv 0 {wire_fdiv}
cw_strobe strobe 0 {wire_strobe}
.options rshunt=1e10"""
    else:
        load = f"cload clk_div 0 {load_ff}f"
    return f"""
.include circuits/wires.spice

* supplies, the divider and converter on their own sources for their currents
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
vdivider divider_avdd 0 {{avdd}}
vconverter converter_dvdd 0 {{vdd}}

* bias block, enabled, with the pump input mirror on its pump output
venable enable_source 0 {{vdd}}
renable enable_source enable 1k
xbias enable ibias_cp ibias_vco ibias_div vmid avdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_hv_nmos w=16u l=1u ng=16
cvmid vmid 0 0.2p

* control voltage through the filter's R3, band code through 1 kohm
vcontrol control_source 0 {control:.6f}
xr3 control_source vctrl 0 rppd w=1u l=7.73u
vb0 band0_source 0 {levels[0]}
vb1 band1_source 0 {levels[1]}
vb2 band2_source 0 {levels[2]}
rb0 band0_source band0 1k
rb1 band1_source band1 1k
rb2 band2_source band2 1k

* tank, oscillator, first divider and converter
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ibias_vco avdd dvdd 0 vco
xdiv tank_p tank_n div_p div_n ibias_div divider_avdd 0 div2_cml
xconv div_p div_n clk_div converter_dvdd 0 cml2cmos
{load}

* routes between the blocks
{ngspice.route_loads("tank_p", "tank_n", "div_p", "div_n", "clk_div", "vctrl", "band0", "band1", "band2", "enable", "ib_cp:ibias_cp", "ib_vco:ibias_vco", "ib_div:ibias_div", "vmid")}

* start-up kick, the operating point solved with the tank held 40 mV apart
.ic v(tank_p)={{avdd+0.02}} v(tank_n)={{avdd-0.02}}
.options method=trap

* run until the counted cycles are done
* ngspice ends the first pause here with the message "Too many iterations without convergence" and
* goes on; a hand run at tt put every edge within 0.01 ps of a run without the pause.
.control
stop when time > {PAUSE:.3e}
tran {STEP:.5e} {(SETTLE_CYCLES + 2 * cycles + SPARE_CYCLES) / (SLOWEST_GHZ * 1e9):.3e} 0 {STEP:.5e}
meas tran early when v(tank_p)=v(tank_n) rise=4
meas tran late when v(tank_p)=v(tank_n) rise=10
let period = (late - early) / 6
let finish = late + {SETTLE_CYCLES + 2 * cycles + SPARE_CYCLES - 10} * period
delete all
stop when time > $&finish
resume
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(PROBES)}
quit
.endc
"""


def vmid_level(context):
    """vmid of the bias block's operating point."""
    body = """
vavdd avdd 0 {avdd}
venable enable_source 0 {vdd}
renable enable_source enable 1k
xbias enable ibias_cp ibias_vco ibias_div vmid avdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_hv_nmos w=16u l=1u ng=16
xvco_input ibias_vco ibias_vco 0 0 npn13G2 Nx=1 selft=0 dtemp=1
xdiv_input ibias_div ibias_div 0 0 npn13G2 Nx=1 selft=0 dtemp=1
.control
op
let vmid_v = v(vmid)
echo "vmid_v = $&vmid_v"
quit
.endc
"""
    text, _ = context.run("vmid", "Bias block operating point", body, minutes=5)
    found = ngspice.values(text)
    if "vmid_v" not in found:
        raise ngspice.SimulationError("vmid: no vmid_v in the operating point log")
    return found["vmid_v"]


def cases(hardest=HARDEST):
    order = [(band, point) for band in range(BANDS) for point in POINTS]
    order.remove(hardest)
    return [hardest, *order]


def run_case(context, band, point, control, cycles, real_load=False):
    name = f"band{band}_{point}"
    context.run(name, f"Divider on the VCO, band {band} at {control:.3f} V", case_deck(band, control, cycles, name, real_load=real_load),
                minutes=5)
    wave = edges.read_waveform(context.folder / f"{name}.txt", PROBES)
    figures = measure(wave, context.vdd)
    if figures["output_cycles"] < cycles:
        raise edges.MeasureError(f"{name}: {figures['output_cycles']:.0f} output cycles counted against {cycles}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="hand runs: tt, slow or fast")
    parser.add_argument("--folder", help="hand runs: run folder")
    parser.add_argument("--extracted", help="hand runs: netlist of div2_cml in place of the schematic")
    parser.add_argument("--circuits", help="hand runs: folder of cell netlists in place of circuits/")
    parser.add_argument("--cases", help="hand runs: band:point list, such as 3:vmid,7:low")
    parser.add_argument("--cycles", type=int, help="hand runs: output cycles of every case")
    parser.add_argument("--real-load", action="store_true", help="hand runs: the mmd and out_buffer on clk_div")
    parser.add_argument("--all", action="store_true", help="go on past a case with edge errors")
    arguments = parser.parse_args()

    replace = {"div2_cml": arguments.extracted} if arguments.extracted else None
    folder = arguments.folder or ngspice.ROOT / "build" / "runs" / "divider" / arguments.corner
    context = ngspice.Context(arguments.corner, folder=folder, circuits=arguments.circuits, replace=replace)
    hand = [arguments.circuits, arguments.cases, arguments.cycles, arguments.real_load]
    if context.signed and any(hand):
        raise ngspice.SimulationError("--circuits, --cases, --cycles and --real-load are for hand runs only")
    began = time.time()
    vmid = vmid_level(context)
    controls = {"low": LOW_V, "vmid": vmid, "high": HIGH_V}
    print(f"divider: corner {context.corner}, vmid {vmid:.3f} V")
    print(f"vmid_v = {vmid:.4f}")

    plan = cases()
    if arguments.cases:
        plan = [(int(item.split(":")[0]), item.split(":")[1]) for item in arguments.cases.split(",")]
        if any(band not in range(BANDS) or point not in POINTS for band, point in plan):
            raise ngspice.SimulationError(f"--cases {arguments.cases}: bands 0 to 7, points {', '.join(POINTS)}")
    divider_errors = converter_errors = 0
    results = {}
    for number, (band, point) in enumerate(plan, start=1):
        print(f"divider: band {band} {point} ({number} of {len(plan)})", flush=True)
        cycles = arguments.cycles or (HARDEST_CYCLES if (band, point) == HARDEST else CYCLES)
        try:
            figures = run_case(context, band, point, controls[point], cycles, arguments.real_load)
        except edges.MeasureError as error:
            raise ngspice.SimulationError(f"band {band} {point}: {error}") from None
        figures["cpu_s"] = context.runs[-1][1]
        results[(band, point)] = figures
        divider_errors += figures["divider_errors"]
        converter_errors += figures["converter_errors"]
        for key, value in figures.items():
            print(f"band{band}_{point}_{key} = {value:.6g}")
        if figures["divider_errors"] or figures["converter_errors"]:
            print(f"divider: band {band} {point} at {controls[point]:.3f} V, {figures['divider_errors']} edge errors at the divider, "
                  f"{figures['converter_errors']} at the converter")
            # Further cases can't pass a row that has failed, so a signed run stops here.
            if not arguments.all and number < len(plan):
                print(f"divider: stopped after {number} of {len(plan)} cases; run by hand with --all for the rest")
                break

    least = min(results, key=lambda key: results[key]["tank_peak_mv"])
    print(f"divider: least tank swing in band {least[0]} {least[1]}, {results[least]['tank_peak_mv']:.0f} mV a side, "
          f"divider swing {results[least]['div_swing_min_mv']:.0f} mV")
    print(f"divider: {context.cpu_seconds:.0f} CPU seconds, {time.time() - began:.0f} s")
    print(f"cases = {len(results)}")
    print(f"cpu_seconds = {context.cpu_seconds:.1f}")
    print(f"least_tank_peak_mv = {results[least]['tank_peak_mv']:.1f}")
    print(f"divider_edge_errors = {divider_errors}")
    print(f"converter_edge_errors = {converter_errors}")
    print(f"edge_errors = {divider_errors + converter_errors}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
