"""Open-loop gain, bandwidth and margin."""

import re

import numpy as np

from benches.ngspice import values
from model import oscillator

REFERENCE_HZ = 125e6
DELAY_S = 0.5 / REFERENCE_HZ
DIVISIONS = (28.0, 27.86)
WINDOW = 0.019
WINDOW_POINTS = 7
SPAN_POINTS = 25
BANDS = 8
START_HZ = 1e4
STOP_HZ = 1e9
POINTS_PER_DECADE = 100
GRID_STEP = 0.05
HOLD_OHM = 1e8
BOLTZMANN = 1.380649e-23
FILTER_MINUTES = 10
POINT_MINUTES = 6
HELD_NODES = ("hold", "in", "vctrl", "xvco.shifted")


class LoopError(Exception):
    """A fit record or filter run that the loop gain cannot use."""


def loop_gain(frequency, icp_a, impedance, kvco_hz_per_v, division, delay_s=DELAY_S):
    """(Icp / 2 pi) Z(s) (2 pi Kvco) / (s N), times the detector's delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector = icp_a / (2 * np.pi)
    oscillator = 2 * np.pi * kvco_hz_per_v
    return detector * np.asarray(impedance) * oscillator / (s * division) * np.exp(-s * delay_s)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin from the first fall through 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(gain)
    if len(frequency) < 2 or not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequency) <= 0):
        raise LoopError("loop gain needs a rising frequency grid and finite values")
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls through 0 dB on the grid")
    i = below[0]
    log_f = np.log(frequency[i:i + 2])
    log_m = np.log(magnitude[i:i + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    unity_hz = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    phase = np.unwrap(np.angle(gain))
    at_unity = phase[i] + fraction * (phase[i + 1] - phase[i])
    margin = np.degrees(at_unity) + 180.0
    margin = (margin + 180.0) % 360.0 - 180.0
    return unity_hz, float(margin)


def tuning_curve(fit, band):
    """Control voltages and tank frequencies in Hz of one band, rising in voltage."""
    try:
        curve = fit["vco"][str(band)]
        control = np.asarray(curve["vctrl_v"], dtype=float)
        hertz = np.asarray(curve["ghz"], dtype=float) * 1e9
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"fit has no usable tuning curve for band {band}: {error}") from None
    if len(control) < 3 or len(control) != len(hertz) or not np.all(np.isfinite(control)) or not np.all(np.isfinite(hertz)):
        raise LoopError(f"tuning curve of band {band} is short or garbled")
    order = np.argsort(control)
    control, hertz = control[order], hertz[order]
    if np.any(np.diff(control) <= 0):
        raise LoopError(f"tuning curve of band {band} repeats a control voltage")
    return control, hertz


def lock_window(control, hertz, vmid, window=WINDOW):
    """Control range over which the band's vmid frequency moves by the window either way."""
    slope = np.diff(hertz)
    if np.any(slope <= 0):
        raise LoopError("tuning curve does not rise with control voltage")
    centre = float(np.interp(vmid, control, hertz))
    low, high = centre * (1 - window), centre * (1 + window)
    if low < hertz[0] or high > hertz[-1]:
        raise LoopError(f"lock window {low / 1e9:.4f} to {high / 1e9:.4f} GHz leaves the tuning curve")
    return float(np.interp(low, hertz, control)), float(np.interp(high, hertz, control)), centre


def kvco_at(control, hertz, points):
    """Tuning slope in Hz/V at each point, by the segment that holds it."""
    slopes = np.diff(hertz) / np.diff(control)
    index = np.clip(np.searchsorted(control, points, side="right") - 1, 0, len(slopes) - 1)
    return slopes[index]


def window_points(fit, band, points=WINDOW_POINTS):
    """Control voltages across one band's lock window, with the band's Kvco at each."""
    control, hertz = tuning_curve(fit, band)
    low, high, centre = lock_window(control, hertz, float(fit["vmid_v"]))
    voltages, kvco = _points(control, hertz, low, high, points)
    return voltages, kvco, centre


def span_points(fit, band, low, high, points=SPAN_POINTS):
    """Control voltages from low to high, a range a model case visited, with Kvco at each.

    Kvco is the slope of the curve the model loop runs on (oscillator.hermite), not of the
    straight segments between the fitted points, because the case's loop ran on that curve.
    """
    control, hertz = tuning_curve(fit, band)
    if not control[0] - 1e-6 <= low <= high <= control[-1] + 1e-6:
        raise LoopError(f"band {band}: {low:.3f} to {high:.3f} V is not inside its tuning curve")
    if np.any(np.diff(hertz) <= 0):
        raise LoopError(f"tuning curve of band {band} does not rise with control voltage")
    voltages = np.linspace(low, high, points)
    step = 1e-3
    kvco = (oscillator.hermite(control, hertz, voltages + step) - oscillator.hermite(control, hertz, voltages - step)) / (2 * step)
    return voltages, kvco


def _points(control, hertz, low, high, points):
    """Evenly spread points and their slopes; a knee of the curve inside is listed twice, once with the slope on each side."""
    voltages = np.linspace(low, high, points)
    kvco = kvco_at(control, hertz, voltages)
    knees = control[(control > low) & (control < high)]
    slopes = np.diff(hertz) / np.diff(control)
    for knee in knees:
        index = int(np.nonzero(control == knee)[0][0])
        voltages = np.concatenate([voltages, [knee, knee]])
        kvco = np.concatenate([kvco, slopes[index - 1:index + 1]])
    return voltages, kvco


def pump_current(fit):
    """Mean of the up and down currents in A."""
    try:
        up, down = float(fit["icp_up_ua"]), float(fit["icp_down_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"fit has no pump currents: {error}") from None
    if not (up > 0 and down > 0):
        raise LoopError(f"pump currents {up} and {down} uA are not positive")
    return (up + down) / 2 * 1e-6


def filter_deck(voltages, noise=False, nodeset=None, bias_file=None, temperature=None):
    """Loop filter into the VCO's control input, one AC run for each control voltage.

    With noise set, each point also gets the open-circuit noise density at vctrl, the pump output
    seen as the test current source. A nodeset {node: V} starts every operating point there, and a
    bias file name makes the first point write its node voltages to that file. A temperature
    replaces the corner's.
    """
    runs = []
    for index, control in enumerate(voltages):
        runs.append(f"alter vhold dc = {control:.6f}\nop\necho \"point{index}_vctrl_v = $&v(vctrl)\"")
        if bias_file and index == 0:
            runs.append(f"wrnodev {bias_file}")
        runs.append(f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}\nwrdata impedance_{index}.txt v(vctrl)")
        if noise:
            runs.append(f"noise v(vctrl) iin dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}\nsetplot noise{2 * index + 1}\n"
                        f"wrdata vctrl_noise_{index}.txt onoise_spectrum")
        runs.append(f"echo \"filter: point {index + 1} of {len(voltages)}\"")
    body = "\n".join(runs)
    presets = "\n".join(f".nodeset v({node})={level:.6g}" for node, level in sorted((nodeset or {}).items()))
    override = f".temp {temperature}" if temperature is not None else ""
    return f"""{override}
* supplies, band 0
* The band bank sits on the tank side of its coupling capacitors, so the band does not change the load on vctrl.
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
venable enable 0 {{vdd}}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0

* VCO with its coil and bias block, the varactor load on vctrl
xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ib_vco avdd dvdd 0 vco
xdiv2 tank_p tank_n div_p div_n ib_div avdd 0 div2_cml
xcpload ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=1u
cdp div_p 0 20f
cdn div_n 0 20f

* filter driven by a unit test current in place of the pump
xlf in vctrl 0 loop_filter
iin 0 in dc 0 ac 1

* control level held through 100 Mohm, 500 times the filter's impedance at 10 kHz
* A higher resistance lets the varactors' leakage pull vctrl away by tens of mV at 125 C.
vhold hold 0 dc 1.25
rhold hold in {HOLD_OHM:.0e}

* bias nodes preset from one point's operating point
{presets}

.options method=trap
.control
set wr_singlescale
* The transient fallback for the operating point is off. With the VCO in the deck it would
* integrate 10 us of a 3.5 GHz oscillation for tens of CPU minutes, so a point that does
* not converge fails at once instead.
optran 1 1 1 0 1u 0
{body}
quit
.endc
"""


def read_nodeset(path):
    """{node: V} of the block-level nodes in a wrnodev file, the held control path left out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"cannot read the bias file {path}: {error}") from None
    levels = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([\w.]+)\) = ([-+]?[\d.]+(?:e[-+]?\d+)?)", line.strip(), re.I)
        if not found:
            raise LoopError(f"{path}: unparsed line {line!r}")
        node, level = found.group(1).lower(), float(found.group(2))
        # Device-internal nodes are not nodeset targets, and the control path moves with each point.
        if node.count(".") > 1 or node in HELD_NODES or node.startswith("xlf."):
            continue
        levels[node] = level
    if not any(node.startswith("xvco.") for node in levels) or "tank_p" not in levels:
        raise LoopError(f"{path} holds no VCO node voltages")
    return levels


def bias_nodeset(context, control, name="filter-bias", temperature=None):
    """Node voltages at one control voltage, for presetting the other points' operating points."""
    (context.folder / "bias.ic").unlink(missing_ok=True)
    text, seconds = context.run(name, "loop filter bias point", filter_deck([control], bias_file="bias.ic", temperature=temperature),
                                minutes=POINT_MINUTES)
    check_levels(text, [control])
    print(f"loop gain: bias point at {control:.3f} V took {seconds:.1f} s of CPU")
    return read_nodeset(context.folder / "bias.ic")


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of one complex vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise LoopError(f"{path} is not a frequency, real, imaginary table")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def filter_impedance(context, voltages, name="filter", temperature=None):
    """Transimpedance from pump output to vctrl at each control voltage."""
    nodeset = bias_nodeset(context, float(voltages[len(voltages) // 2]), f"{name}-bias", temperature)
    text, seconds = context.run(name, "loop filter transimpedance", filter_deck(voltages, nodeset=nodeset, temperature=temperature),
                                minutes=FILTER_MINUTES)
    print(f"loop gain: filter runs took {seconds:.1f} s of CPU")
    check_levels(text, voltages)
    found = [read_impedance(context.folder / f"impedance_{index}.txt") for index in range(len(voltages))]
    frequency = found[0][0]
    if any(len(f) != len(frequency) or np.any(f != frequency) for f, _ in found):
        raise LoopError("filter runs returned different frequency grids")
    return frequency, np.array([impedance for _, impedance in found])


def check_levels(text, voltages, tolerance=0.01):
    """Each AC run's vctrl operating point must sit where it was asked."""
    found = values(text)
    for index, control in enumerate(voltages):
        level = found.get(f"point{index}_vctrl_v")
        if level is None or abs(level - control) > tolerance:
            raise LoopError(f"filter point {index} sits at {level} V, not {control:.3f} V")


def control_grid(low, high, step=GRID_STEP):
    """Control voltages on a fixed grid that covers low to high."""
    first = np.floor(low / step) * step
    last = np.ceil(high / step) * step
    return np.round(np.arange(first, last + step / 2, step), 6)


def impedance_at(grid, impedances, voltage):
    """Impedance at one control voltage, linear between grid points."""
    if voltage < grid[0] - 1e-9 or voltage > grid[-1] + 1e-9:
        raise LoopError(f"control voltage {voltage:.3f} V is off the filter grid")
    if len(grid) == 1:
        return impedances[0]
    index = int(np.clip(np.searchsorted(grid, voltage) - 1, 0, len(grid) - 2))
    weight = (voltage - grid[index]) / (grid[index + 1] - grid[index])
    return (1 - weight) * impedances[index] + weight * impedances[index + 1]


def band_margins(frequency, impedances, kvcos, icp_a, divisions=DIVISIONS):
    """Crossover and margin at every window point and division."""
    results = []
    for impedance, kvco in zip(impedances, kvcos):
        for division in divisions:
            unity, margin = crossover(frequency, loop_gain(frequency, icp_a, impedance, kvco, division))
            results.append((unity, margin))
    return results


def run(context, fit, spans=(), apart=()):
    """Least and greatest bandwidth and least margin over every band's lock window and every span given.

    A span is a range of control voltage that a model case visited: {"case", "band", "low_v",
    "high_v", "fit", "temp"}, where fit holds the tuning curve the case ran on and temp the
    temperature it ran at. The spans in apart are measured and printed on their own, outside the
    rows' figures.
    """
    icp = pump_current(fit)
    own = context.child("loop-gain")
    corner = float(fit["temp"])
    windows = {band: window_points(fit, band) for band in range(BANDS)}
    outside = {span["case"] for span in apart}
    ranges = {}
    for span in [*spans, *apart]:
        voltages, kvcos = span_points(span["fit"], span["band"], span["low_v"], span["high_v"])
        ranges[span["case"]] = (span, voltages, kvcos)

    # filter runs, one grid at each temperature
    needed = {corner: [v for voltages, _, _ in windows.values() for v in voltages]}
    for span, voltages, _ in ranges.values():
        needed.setdefault(float(span["temp"]), []).extend(voltages)
    filters = {}
    for temperature, voltages in needed.items():
        grid = control_grid(min(voltages), max(voltages))
        tag = "" if temperature == corner else f"-{temperature:+.0f}c".replace("+", "p").replace("-", "m")
        print(f"loop gain: filter runs at {temperature:.0f} C, {len(grid)} control voltages, {grid[0]:.2f} to {grid[-1]:.2f} V")
        frequency, impedances = filter_impedance(own, grid, f"filter{tag}", None if temperature == corner else temperature)
        filters[temperature] = (grid, frequency, impedances)
    context.cpu_seconds += own.cpu_seconds

    def margins(voltages, kvcos, temperature):
        grid, frequency, impedances = filters[temperature]
        impedance = [impedance_at(grid, impedances, v) for v in voltages]
        results = band_margins(frequency, impedance, kvcos, icp)
        return {"bw_mhz": [unity / 1e6 for unity, _ in results], "pm_deg": [margin for _, margin in results],
                "kvco_mhz_per_v": kvcos / 1e6}

    per_band = {}
    for band, (voltages, kvcos, _) in windows.items():
        per_band[band] = margins(voltages, kvcos, corner)
        print(f"loop gain: band {band}, {voltages.min():.3f} to {voltages.max():.3f} V, Kvco {kvcos.min() / 1e6:.1f} "
              f"to {kvcos.max() / 1e6:.1f} MHz/V, {min(per_band[band]['bw_mhz']):.3f} to "
              f"{max(per_band[band]['bw_mhz']):.3f} MHz, {min(per_band[band]['pm_deg']):.1f} deg")
    per_case = {}
    for case, (span, voltages, kvcos) in ranges.items():
        per_case[case] = margins(voltages, kvcos, float(span["temp"]))
        print(f"loop gain: case {case}{' (outside the rows)' if case in outside else ''}, band {span['band']} at "
              f"{float(span['temp']):.0f} C, {span['low_v']:.3f} to {span['high_v']:.3f} V, Kvco {kvcos.min() / 1e6:.1f} "
              f"to {kvcos.max() / 1e6:.1f} MHz/V, {min(per_case[case]['bw_mhz']):.3f} to "
              f"{max(per_case[case]['bw_mhz']):.3f} MHz, {min(per_case[case]['pm_deg']):.1f} deg")
    in_rows = {case: rows for case, rows in per_case.items() if case not in outside}
    figures = summarise(per_band, in_rows)
    for case, rows in per_case.items():
        if case not in in_rows:
            key = case.replace("-", "_")
            figures[f"{key}_bw_min_mhz"] = float(min(rows["bw_mhz"]))
            figures[f"{key}_bw_max_mhz"] = float(max(rows["bw_mhz"]))
            figures[f"{key}_pm_min_deg"] = float(min(rows["pm_deg"]))
    figures["icp_ua"] = icp * 1e6
    figures["detector_delay_ns"] = DELAY_S * 1e9
    figures["loop_gain_cpu_s"] = own.cpu_seconds
    return figures


def summarise(per_band, per_case=None):
    """Worst figures over every band's window and every case's span, then each band's and case's own."""
    per_case = per_case or {}
    if not per_band:
        raise LoopError("no band to summarise")
    every = [*per_band.values(), *per_case.values()]
    figures = {"bw_min_mhz": min(min(b["bw_mhz"]) for b in every),
               "bw_max_mhz": max(max(b["bw_mhz"]) for b in every),
               "pm_min_deg": min(min(b["pm_deg"]) for b in every)}
    for band, rows in per_band.items():
        figures[f"band{band}_bw_min_mhz"] = float(min(rows["bw_mhz"]))
        figures[f"band{band}_bw_max_mhz"] = float(max(rows["bw_mhz"]))
        figures[f"band{band}_pm_min_deg"] = float(min(rows["pm_deg"]))
        figures[f"band{band}_kvco_min_mhz_per_v"] = float(min(rows["kvco_mhz_per_v"]))
        figures[f"band{band}_kvco_max_mhz_per_v"] = float(max(rows["kvco_mhz_per_v"]))
    for case, rows in per_case.items():
        key = case.replace("-", "_")
        figures[f"{key}_bw_min_mhz"] = float(min(rows["bw_mhz"]))
        figures[f"{key}_bw_max_mhz"] = float(max(rows["bw_mhz"]))
        figures[f"{key}_pm_min_deg"] = float(min(rows["pm_deg"]))
    return figures


def filter_at(context, control, temperature_c, name="filter-lock"):
    """Transimpedance and vctrl noise density (V^2/Hz) at one control voltage, the hold resistor's own noise removed."""
    nodeset = bias_nodeset(context, control)
    text, _ = context.run(name, "loop filter at the lock point", filter_deck([control], noise=True, nodeset=nodeset),
                          minutes=POINT_MINUTES)
    check_levels(text, [control])
    frequency, impedance = read_impedance(context.folder / "impedance_0.txt")
    try:
        table = np.loadtxt(context.folder / "vctrl_noise_0.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read the vctrl noise: {error}") from None
    if table.shape != (len(frequency), 2) or not np.allclose(table[:, 0], frequency) or not np.all(np.isfinite(table)):
        raise LoopError("vctrl noise table does not match the impedance grid")
    hold = 4 * BOLTZMANN * (temperature_c + 273.15) / HOLD_OHM * np.abs(impedance) ** 2
    return frequency, impedance, np.clip(table[:, 1] ** 2 - hold, 0, None)


def lock_point(fit, target_hz):
    """Band whose vmid frequency lies nearest the target, and the control voltage that gives it."""
    vmid = float(fit["vmid_v"])
    centres = {}
    for band in range(BANDS):
        control, hertz = tuning_curve(fit, band)
        centres[band] = float(np.interp(vmid, control, hertz))
    band = min(centres, key=lambda key: abs(centres[key] - target_hz))
    control, hertz = tuning_curve(fit, band)
    if not hertz[0] <= target_hz <= hertz[-1] or np.any(np.diff(hertz) <= 0):
        raise LoopError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz monotonically")
    voltage = float(np.interp(target_hz, hertz, control))
    return band, voltage, float(kvco_at(control, hertz, [voltage])[0])
