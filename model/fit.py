"""Block measurements behind the loop model."""

import json
import os
import re

import numpy as np

from benches.edges import DAC_BITS, dac_word
from benches.ngspice import route_loads

REFERENCE_PERIOD = 8e-9
DIVISION = 27.86
INPUT_PERIOD = 2 * REFERENCE_PERIOD / DIVISION
STEP = REFERENCE_PERIOD / DIVISION / 50
# The detector and pump runs measure charge and delay, not a tank frequency, so they take
# twice the loop's step, which halves their cost.
PULSE_STEP = 2 * STEP
BANDS = 8
CONTROL_POINTS = (0.4, 0.7, 0.95, 1.15, 1.35, 1.55, 1.8, 2.1)
OSCILLATOR_STOP = 3.2e-9
OSCILLATOR_SETTLE = 1.0e-9
OSCILLATOR_CYCLES = 6
LOAD_BAND = 4

# detector run, one reference cycle a row, divider edge minus reference edge in ns
# The late rows from 0.9 ns on also place the lock window.
DETECTOR_ROWS = (0.0, 0.5, 1.0, -0.5, -1.0, 0.0, 0.9, 1.2, 1.5, 1.8)
WINDOW_ROWS = range(6, 10)
REFERENCE_START = 4e-9
REFERENCE_EDGE = 100e-12
EDGE = 30e-12

# pump run, one 4 ns slot a row: (up width, down width, DAC code), widths in ns
PUMP_SLOT = 4e-9
PUMP_START = 2e-9
# Pulses start a quarter into their slot, so the widest pulse with the detector's slow-corner reset
# still leaves the switches over 1 ns to settle before the next slot.
PUMP_PULSE_AT = PUMP_SLOT / 4
# The pulses from 0.5 ns on give the currents. The short ones give the time over which a pulse's
# lead charge builds: a pulse of width w carries Icp w plus a lead charge beyond the reset's own,
# which rises as 1 - exp(-w / lead time) and stays once the pulse ends.
# Each DAC code has a code 0 slot on either side, whose mean is its baseline, because the balance loop
# still drifts after the held pulses and moves the DAC's fixed source with it.
PUMP_ROWS = ((0, 0, None), (1.0, 0, None), (0.5, 0, None), (0, 1.0, None), (0, 0.5, None), (0, 0, None),
             (0.05, 0, None), (0.15, 0, None), (0, 0.05, None), (0, 0.15, None),
             (0, 0, 0), (0, 0, 16), (0, 0, 0), (0, 0, -16), (0, 0, 0))
FULL_WIDTH = 0.5
LEAD_TIMES = np.geomspace(1e-12, 1e-9, 601)


class FitError(Exception):
    """A block run whose result can't give a fit value."""


def oscillator_deck(points, temperature=None):
    """Tank, first divider and converter at each (band, control) point, with the loop's time step.

    The control node's load is taken by a small-signal run at each control point of LOAD_BAND only,
    because the band bank sits on the tank and not on the control node.
    """
    runs = []
    for index, (band, control) in enumerate(points):
        bits = [(band >> bit) & 1 for bit in range(3)]
        runs.append(f"""alterparam control = {control}
alterparam bit0 = {bits[0]}
alterparam bit1 = {bits[1]}
alterparam bit2 = {bits[2]}
reset
tran {STEP} {OSCILLATOR_STOP} 0 {STEP}
meas tran first when v(tank_p)=v(tank_n) rise=1 td={OSCILLATOR_SETTLE}
meas tran last when v(tank_p)=v(tank_n) rise={OSCILLATOR_CYCLES + 1} td={OSCILLATOR_SETTLE}
let point{index}_ghz = {OSCILLATOR_CYCLES}/(last - first)/1e9
let point{index}_vmid = v(vmid)[length(v(vmid)) - 1]
print point{index}_ghz point{index}_vmid
destroy all
""")
        if band == LOAD_BAND:
            runs.append(f"""ac lin 1 1meg 1meg
let point{index}_pf = abs(imag(i(vcontrol)))/(2*pi*1e6)*1e12
print point{index}_pf
destroy all
""")
        runs.append(f'echo "fit: oscillator point {index + 1} of {len(points)}, band {band} at {control} V"\n')
    override = f".temp {temperature}\n" if temperature is not None else ""
    return f"""{override}.include circuits/wires.spice
.param control=1.25 bit0=0 bit1=0 bit2=0

* supplies, control and band code
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
venable enable 0 {{vdd}}
vcontrol vctrl 0 {{control}} ac 1
vb0 band0 0 {{vdd*bit0}}
vb1 band1 0 {{vdd*bit1}}
vb2 band2 0 {{vdd*bit2}}

* bias block, tank, first divider and converter
xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ib_vco avdd dvdd 0 vco
xdiv2 tank_p tank_n div_p div_n ib_div avdd 0 div2_cml
xconv div_p div_n clk_div dvdd 0 cml2cmos
* pump's bias load
xcpload ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=1u

* routes between the blocks, the control line's counted in the measured control load
{route_loads("tank_p", "tank_n", "div_p", "div_n", "clk_div", "vctrl", "ib_cp", "ib_vco", "ib_div", "vmid")}

* start-up kick, 40 mV across the tank
.ic v(tank_p)={{avdd+0.02}} v(tank_n)={{avdd-0.02}}
.options method=trap
.control
{"".join(runs)}quit
.endc
"""


def _printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)
    if not found:
        raise FitError(f"the run printed no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise FitError(f"{name} is not a number")
    return value


def oscillator_points(context, points, name="oscillator", temperature=None):
    """Frequency (GHz), vmid (V) and control load (pF) at each (band, control) point."""
    text, _ = context.run(name, "VCO tuning points", oscillator_deck(points, temperature), minutes=30)
    rows = []
    for index in range(len(points)):
        ghz = _printed(text, f"point{index}_ghz")
        if not 2.5 < ghz < 4.5:
            raise FitError(f"point {points[index]} runs at {ghz} GHz")
        load = _printed(text, f"point{index}_pf") if points[index][0] == LOAD_BAND else None
        rows.append((ghz, _printed(text, f"point{index}_vmid"), load))
    return rows


def tuning_curves(context, bands=range(BANDS), controls=CONTROL_POINTS, temperature=None, name="oscillator"):
    """{band: {"vctrl_v", "ghz"}}, the control load {"vctrl_v", "pf"} (if LOAD_BAND is among bands) and vmid."""
    points = [(band, control) for band in bands for control in controls]
    rows = oscillator_points(context, points, name, temperature)
    curves = {}
    load = {"vctrl_v": [], "pf": []}
    for (band, control), (ghz, _, capacitance) in zip(points, rows):
        curve = curves.setdefault(str(band), {"vctrl_v": [], "ghz": []})
        curve["vctrl_v"].append(control)
        curve["ghz"].append(ghz)
        if capacitance is not None:
            load["vctrl_v"].append(control)
            load["pf"].append(capacitance)
    return curves, load, float(np.mean([row[1] for row in rows]))


def _pwl(pulses, stop, inverted=False):
    """PWL text of (start, width) pulses with EDGE edges, or of their complement.

    The width counts from the middle of the rising edge to the middle of the falling one, so a
    pulse carries the charge of its width.
    """
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    words = [f"0 {low}"]
    for begin, width in sorted(pulses):
        words.append(f"{begin:.6e} {low} {begin + EDGE:.6e} {high} {begin + width:.6e} {high} "
                     f"{begin + EDGE + width:.6e} {low}")
    words.append(f"{stop:.6e} {low}")
    return f"pwl({' '.join(words)})"


def pin_rest(name):
    """Level of a pump input between pulses: 1 for the DAC pins set in the code 0 word."""
    if name.startswith("dac"):
        return (dac_word(0) >> int(name[3:])) & 1
    return 0


def pump_pulses(reset_s, rows=PUMP_ROWS):
    """(start, width) pulses of each pump input for the pump run, each where the input leaves its rest.

    The DAC pins rest at the code 0 word, as in the loop, so a pin set in that word gets its low
    intervals here.
    """
    pins = [f"dac{bit}" for bit in range(DAC_BITS)]
    pulses = {name: [] for name in ("up", "dn", "strobe", *pins)}
    for k, (up, down, code) in enumerate(rows):
        begin = PUMP_START + k * PUMP_SLOT + PUMP_PULSE_AT
        if up:
            pulses["up"].append((begin, up * 1e-9 + reset_s))
            pulses["dn"].append((begin + up * 1e-9, reset_s))
        elif down:
            pulses["dn"].append((begin, down * 1e-9 + reset_s))
            pulses["up"].append((begin + down * 1e-9, reset_s))
        elif code is None and k > 0:
            pulses["up"].append((begin, reset_s))
            pulses["dn"].append((begin, reset_s))
        if code is not None:
            pulses["strobe"].append((begin, INPUT_PERIOD))
            word = dac_word(code)
            for bit, name in enumerate(pins):
                if (word >> bit) & 1 != pin_rest(name):
                    pulses[name].append((begin - PUMP_PULSE_AT, PUMP_SLOT / 2 + INPUT_PERIOD))
    return pulses


def pump_deck(reset_s, rows=PUMP_ROWS):
    """Pump and bias block with a held control voltage; each pulse carries the detector's reset time."""
    stop = PUMP_START + len(rows) * PUMP_SLOT
    pulses = pump_pulses(reset_s, rows)
    sources = [f"v{name} {name}_source 0 {_pwl(found, stop, inverted=bool(pin_rest(name)))}\nr{name} {name}_source {name} 1k"
               for name, found in pulses.items() if name != "strobe"]
    # The strobe comes through a copy of the divider's strobe buffer, because the DAC's strobe tree loads
    # the pin with 45 um of gate, and through 1 kohm its slow edges took 9% off the DAC's gain.
    sources.append(f"vstrobe strobe_source 0 {_pwl(pulses['strobe'], stop)}\n"
                   "xsb1p strobe_qb strobe_source dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
                   "xsb1n strobe_qb strobe_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
                   "xsb2p strobe strobe_qb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4\n"
                   "xsb2n strobe strobe_qb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2")
    sources += [f"v{name}b {name}b_source 0 {_pwl(pulses[name], stop, inverted=True)}\nr{name}b {name}b_source {name}b 1k"
                for name in ("up", "dn")]
    newline = "\n"
    return f"""
.include circuits/wires.spice
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
venable enable 0 {{vdd}}

* detector outputs and code, 30 ps edges through 1 kohm, and the strobe through the divider's buffer
{newline.join(sources)}
vcal cal 0 0

* control voltage held at vmid by a follower
econtrol vctrl 0 vmid 0 1

xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
xcp up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vctrl ib_cp vmid avdd dvdd 0 charge_pump
* VCO and divider bias loads
xvcoload ib_vco ib_vco 0 0 npn13G2 Nx=1 selft=0
xdivload ib_div ib_div 0 0 npn13G2 Nx=1 selft=0

* routes between the blocks
{route_loads("up", "upb", "dn", "dnb", "strobe", "dac0", "dac1", "dac2", "dac3", "dac4", "dac5", "ib_cp", "ib_vco", "ib_div", "vmid")}

* The operating point of the bias block with the pump behind it gives NaN without a shunt on
* every node; 100 Gohm leaks under 1 nA in all.
.nodeset v(ib_cp)=0.76 v(xcp.dummy)={{avdd/2}}
.options method=trap rshunt=1e10
.control
save i(econtrol) v(vmid)
tran {PULSE_STEP} {stop:.6e} 0 {PULSE_STEP}
set wr_singlescale
set wr_vecnames
wrdata pump.txt i(econtrol) v(vmid)
quit
.endc
"""


def detector_deck(rows=DETECTOR_ROWS):
    """Reference through the pad and divider edges into the detector, loaded as by the pump."""
    stop = REFERENCE_START + len(rows) * REFERENCE_PERIOD
    divider = [(REFERENCE_START + k * REFERENCE_PERIOD + late * 1e-9 - EDGE / 2, REFERENCE_PERIOD / 2)
               for k, late in enumerate(rows)]
    reference = (f"pulse(0 {{vdd}} {REFERENCE_START - REFERENCE_EDGE / 2:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} "
                 f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.6e} {REFERENCE_PERIOD})")
    return f"""
.include circuits/wires.spice
vdvdd dvdd 0 {{vdd}}

* reference, 50 ohm source with 100 ps edges, into the pad
vref ref_source 0 {reference}
rref ref_source ref_in 50
cpad ref_in 0 300f

* divider output stage, 30 ps edges through 1 kohm
vfdiv fdiv_source 0 {_pwl(divider, stop)}
rfdiv fdiv_source fdiv 1k

xpfd ref_in fdiv up upb dn dnb outside dvdd 0 pfd logic_route={{wire_reference}}
* pump input gates and the logic's input, estimated
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
coutside outside 0 5f

* routes between the blocks
{route_loads("ref_in", "fdiv", "up", "upb", "dn", "dnb", "outside")}

.options method=trap
.control
save v(ref_source) v(fdiv_source) v(up) v(dn) v(outside)
tran {PULSE_STEP} {stop:.6e} 0 {PULSE_STEP}
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(ref_source) v(fdiv_source) v(up) v(dn) v(outside)
quit
.endc
"""


def read_table(path, names):
    """Columns of a wrdata file, repeated time points dropped."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise FitError(f"{path}: {error}") from None
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time" or any(name.lower() not in header for name in names):
        raise FitError(f"{path}: columns {header} lack one of {names}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path}: not a table of numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: garbled table")
    if np.any(np.diff(table[:, 0]) < 0):
        raise FitError(f"{path}: time runs backwards")
    table = table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]
    return {name: table[:, header.index(name.lower())] for name in ["time", *names]}


def crossings(time, value, level, rising=True):
    """Times where value passes level in one direction, interpolated linearly."""
    value = np.asarray(value, dtype=float)
    if not rising:
        value, level = -value, -level
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_charges(time, current, starts, length):
    """Charge of current over each window [start, start + length)."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.interp(np.asarray(starts) + length, time, integral) - np.interp(starts, time, integral)


def detector_fit(wave, vdd, rows=DETECTOR_ROWS):
    """Detector delays, reset time and lock window from the detector run's waveform."""
    time = wave["time"]
    half = vdd / 2
    edges_at = REFERENCE_START + np.arange(len(rows)) * REFERENCE_PERIOD
    late = np.array(rows) * 1e-9
    reference = crossings(time, wave["v(ref_source)"], half)
    divider = crossings(time, wave["v(fdiv_source)"], half)
    up_rise = crossings(time, wave["v(up)"], half)
    up_fall = crossings(time, wave["v(up)"], half, rising=False)
    down_rise = crossings(time, wave["v(dn)"], half)
    down_fall = crossings(time, wave["v(dn)"], half, rising=False)

    def first_after(events, instant, what):
        later = events[(events > instant) & (events < instant + REFERENCE_PERIOD / 2)]
        if len(later) == 0:
            raise FitError(f"no {what} within half a period of {instant * 1e9:.3f} ns")
        return float(later[0])

    def nearest(events, instant, what):
        if len(events) == 0 or np.min(np.abs(events - instant)) > REFERENCE_PERIOD / 4:
            raise FitError(f"no {what} near {instant * 1e9:.3f} ns")
        return float(events[np.argmin(np.abs(events - instant))])

    leading = [k for k, error in enumerate(rows) if 0.4 <= error <= 1.0]
    lagging = [k for k, error in enumerate(rows) if -1.0 <= error <= -0.4]
    aligned = [k for k, error in enumerate(rows) if k > 0 and error == 0]
    if not leading or not lagging or not aligned:
        raise FitError("the detector rows need leading, lagging and aligned cycles")
    reference_delay = np.mean([first_after(up_rise, nearest(reference, edges_at[k], "reference edge"), "up edge")
                               - nearest(reference, edges_at[k], "reference edge") for k in leading])
    divider_delay = np.mean([first_after(down_rise, nearest(divider, edges_at[k] + late[k], "divider edge"), "dn edge")
                             - nearest(divider, edges_at[k] + late[k], "divider edge") for k in lagging])
    # reset time, from the later of the two outputs to the end of both
    resets = []
    for k in aligned:
        rise = first_after(up_rise, edges_at[k] - REFERENCE_PERIOD / 8, "up edge")
        up_width = first_after(up_fall, rise, "up reset") - rise
        rise = first_after(down_rise, edges_at[k] - REFERENCE_PERIOD / 8, "dn edge")
        resets.append(min(up_width, first_after(down_fall, rise, "dn reset") - rise))

    # window, from the flag after each late cycle
    flagged = [bool(np.interp(edges_at[k] + 0.9 * REFERENCE_PERIOD, time, wave["v(outside)"]) > half)
               for k in WINDOW_ROWS]
    window_lates = late[list(WINDOW_ROWS)]
    if all(flagged) or not any(flagged):
        raise FitError(f"the lock window lies outside {window_lates[0] * 1e9:.1f} to {window_lates[-1] * 1e9:.1f} ns")
    first = flagged.index(True)
    if not all(flagged[first:]):
        raise FitError("the outside flag does not rise with the phase error")
    window = (window_lates[first - 1] + window_lates[first]) / 2
    return {
        "pfd_delay_ps": float(reference_delay) * 1e12,
        "pfd_fdiv_delay_ps": float(divider_delay) * 1e12,
        "pfd_reset_ps": float(np.mean(resets)) * 1e12,
        "pfd_window_ps": float(window) * 1e12,
    }


def pump_fit(wave, rows=PUMP_ROWS):
    """Pump currents, reset charge, lead charges and DAC gain from the pump run's waveform.

    Charge into the held control node counts positive, so an up pulse gives positive charge and a
    positive DAC code, a sink, negative charge.
    """
    time = wave["time"]
    starts = PUMP_START + np.arange(len(rows)) * PUMP_SLOT
    charge = cycle_charges(time, wave["i(econtrol)"], starts, PUMP_SLOT)
    idle = charge[0]

    def line(column):
        chosen = [k for k, row in enumerate(rows) if row[column] >= FULL_WIDTH and row[2] is None]
        if len(chosen) < 2:
            raise FitError(f"the pump run needs two pulse widths of {FULL_WIDTH} ns or more on each side")
        widths = np.array([rows[k][column] for k in chosen]) * 1e-9
        slope, intercept = np.polyfit(widths, charge[chosen] - idle, 1)
        return float(slope), float(intercept)

    (icp_up, up_intercept), (down_slope, down_intercept) = line(0), line(1)
    icp_down = -down_slope
    if icp_up <= 0 or icp_down <= 0:
        raise FitError(f"pump currents of the wrong sign: up {icp_up * 1e6:.1f} uA, down {icp_down * 1e6:.1f} uA")
    both = [k for k, row in enumerate(rows) if k > 0 and tuple(row) == (0, 0, None)]
    if not both:
        raise FitError("the pump run has no reset-only slot")
    reset_charge = float(np.mean(charge[both]) - idle)

    def lead(column, current, intercept):
        """Lead charge of a full pulse and the time it builds over, from the short pulses."""
        full = intercept - reset_charge
        short = [k for k, row in enumerate(rows) if 0 < row[column] < FULL_WIDTH and row[2] is None]
        if not short:
            raise FitError(f"the pump run needs a pulse shorter than {FULL_WIDTH} ns on each side")
        widths = np.array([rows[k][column] for k in short]) * 1e-9
        found = charge[short] - idle - current * widths - reset_charge
        shapes = 1 - np.exp(-widths[None, :] / LEAD_TIMES[:, None])
        errors = np.sum((full * shapes - found[None, :]) ** 2, axis=1)
        return full, float(LEAD_TIMES[int(np.argmin(errors))])

    up_lead, up_lead_time = lead(0, icp_up, up_intercept)
    down_lead, down_lead_time = lead(1, -icp_down, down_intercept)
    lsb = (icp_up + icp_down) / 2 / 16 * INPUT_PERIOD
    coded = [(k, row[2]) for k, row in enumerate(rows) if row[2] is not None]
    codes = np.array([code for _, code in coded], dtype=float)
    lsbs = np.array([-(charge[k] - idle) / lsb for k, _ in coded])
    if len(set(codes)) < 3:
        raise FitError("the pump run needs three DAC codes")
    # each code against the code 0 slots beside it
    local = {}
    for k, code in coded:
        if code == 0:
            continue
        beside = [j for j in (k - 1, k + 1) if 0 <= j < len(rows) and rows[j][2] == 0]
        if len(beside) != 2:
            raise FitError(f"DAC code {code} needs a code 0 slot on either side")
        local[k] = -(charge[k] - np.mean(charge[beside])) / lsb
    chosen = np.array([code for k, code in coded if k in local], dtype=float)
    values = np.array([local[k] for k, code in coded if k in local])
    gain = float(np.sum(chosen * values) / np.sum(chosen ** 2))
    intercept = float(np.mean(lsbs[codes == 0])) if np.any(codes == 0) else 0.0
    signed = {}
    for name, side in (("dac_gain_positive", chosen > 0), ("dac_gain_negative", chosen < 0)):
        if np.count_nonzero(side) < 1:
            raise FitError(f"the pump run needs a code for {name}")
        signed[name] = float(np.sum(chosen[side] * values[side]) / np.sum(chosen[side] ** 2))
    return {
        "icp_up_ua": icp_up * 1e6,
        "icp_down_ua": icp_down * 1e6,
        "reset_charge_fc": reset_charge * 1e15,
        "up_lead_fc": up_lead * 1e15,
        "up_lead_ps": up_lead_time * 1e12,
        "down_lead_fc": down_lead * 1e15,
        "down_lead_ps": down_lead_time * 1e12,
        "dac_gain": float(gain),
        "dac_offset_lsb": intercept,
        "dac_codes": {str(int(code)): float(value) for code, value in zip(codes, lsbs)},
        **signed,
        "vmid_pump_v": float(wave["v(vmid)"][-1]),
    }


def measure(context, bands=range(BANDS)):
    """Fit record at the context's corner from block runs; also written as fit.json in the run folder.

    Only the bands given get a tuning curve. LOAD_BAND is always among them, because the control
    load is taken there.
    """
    bands = sorted({int(band) for band in bands} | {LOAD_BAND})
    print(f"fit: corner {context.corner}, VCO tuning in bands {', '.join(map(str, bands))} at {len(CONTROL_POINTS)} control points")
    curves, load, vmid = tuning_curves(context, bands)
    for band, curve in curves.items():
        print(f"fit: band {band} runs {curve['ghz'][0]:.4f} to {curve['ghz'][-1]:.4f} GHz")
    print("fit: detector run")
    context.run("detector", "Detector loaded as by the pump", detector_deck(), minutes=6)
    wave = read_table(context.folder / "detector.txt", ["v(ref_source)", "v(fdiv_source)", "v(up)", "v(dn)", "v(outside)"])
    detector = detector_fit(wave, context.vdd)
    print("fit: pump run")
    context.run("pump", "Pump with the bias block on a held control voltage", pump_deck(detector["pfd_reset_ps"] * 1e-12), minutes=10)
    wave = read_table(context.folder / "pump.txt", ["i(econtrol)", "v(vmid)"])
    detector |= pump_fit(wave)
    temperature = float(os.environ.get("SIGNOFF_TEMP") or corner_temperature(context.header))
    record = oscillator_record(context, vmid, curves, load) | {"temp": temperature} | detector
    (context.folder / "fit.json").write_text(json.dumps(record, indent=1))
    print(f"fit: vmid {vmid:.4f} V, up {record['icp_up_ua']:.1f} uA, down {record['icp_down_ua']:.1f} uA, "
          f"DAC gain {record['dac_gain']:.3f}, detector delay {record['pfd_delay_ps']:.0f} ps")
    print(f"fit: lead charge up {record['up_lead_fc']:+.2f} fC over {record['up_lead_ps']:.0f} ps, "
          f"down {record['down_lead_fc']:+.2f} fC over {record['down_lead_ps']:.0f} ps")
    return record


def oscillator_record(context, vmid, curves, load):
    """Fit record of the oscillator: corner, vmid, tuning curves and control load."""
    return {
        "corner": context.corner,
        "avdd": context.avdd,
        "vdd": context.vdd,
        "vmid_v": vmid,
        "vco": curves,
        "varactor_pf": float(np.interp(vmid, load["vctrl_v"], load["pf"])),
        "varactor_curve": load,
        "time_step_s": STEP,
        "input_period_s": INPUT_PERIOD,
    }


def oscillator_fit(context, choose, bands=()):
    """Fit record of the oscillator alone, for loop runs that hold one band; returns it and the band.

    The curves of LOAD_BAND and of the bands given come first, LOAD_BAND's for the control load
    and vmid. A run of every band at vmid then gives choose({band: GHz}) the loop's band, whose
    curve is measured where it is not among them. The other bands' curves, the detector and the
    pump are not measured.
    """
    first = sorted({LOAD_BAND, *(int(band) for band in bands)})
    print(f"fit: corner {context.corner}, VCO bands {', '.join(map(str, first))} at {len(CONTROL_POINTS)} control points")
    curves, load, vmid = tuning_curves(context, first, name="oscillator-start")
    print(f"fit: every band at vmid {vmid:.4f} V")
    rows = oscillator_points(context, [(band, vmid) for band in range(BANDS)], name="oscillator-vmid")
    band = choose({band: row[0] for band, row in enumerate(rows)})
    if band not in range(BANDS):
        raise FitError(f"band {band} chosen, not one of the {BANDS} bands")
    if str(band) not in curves:
        print(f"fit: VCO band {band} at {len(CONTROL_POINTS)} control points")
        more, _, _ = tuning_curves(context, [band], name=f"oscillator-band{band}")
        curves |= more
    record = oscillator_record(context, vmid, curves, load)
    (context.folder / "fit.json").write_text(json.dumps(record, indent=1))
    curve = curves[str(band)]
    print(f"fit: vmid {vmid:.4f} V, band {band} runs {curve['ghz'][0]:.4f} to {curve['ghz'][-1]:.4f} GHz")
    return record, band


def corner_temperature(header):
    """Temperature set by the last .temp line of a model header."""
    found = re.findall(r"(?im)^\.temp\s+([-+]?[\d.]+)", header.read_text())
    if not found:
        raise FitError(f"{header} sets no temperature")
    return float(found[-1])
