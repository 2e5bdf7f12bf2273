"""Model bench: block fit, then the model loop's cases."""

import importlib
import json

import numpy as np

from model import fit as fitting
from model import loop_model, measure, oscillator

REFERENCE_PERIOD = loop_model.REFERENCE_PERIOD
TRIANGLE_PERIOD = 2 * measure.HALF_PERIOD_CYCLES * REFERENCE_PERIOD
NOMINAL_HZ = 3.5e9
WINDOW_CYCLES = 8
SHORT_WINDOW_CYCLES = 4
SETTLE = 1.5e-6
LOST_LOCK_PPM = 1e6
ENABLE_CYCLE = 1

# CTRL bits
ENABLE = 0x01
SPREAD = 0x02
OVERRIDE = 0x04
PRESET = 0x10

# run lengths
COLD_STOP = 46e-6
EDGE_STOP = 41e-6
SPREAD_OFF_CYCLE = 3750
SPREAD_ON_CYCLE = 4250
DRIFT_STOP = 36e-6
DRIFT_POINTS = (0.4, 0.8, 1.1, 1.35, 1.6, 2.1)
DRIFT_TEMPERATURES = {"slow": [(125.0, -40.0)], "fast": [(-40.0, 125.0)], "tt": [(-40.0, 125.0), (125.0, -40.0)]}


class Loop:
    """Model loop runs at one corner from one fit record."""

    def __init__(self, context, fit):
        self.context = context
        self.fit = fit
        self.cpu = {}

    def simulate(self, name, writes, stop, fit=None, bands=None, temperature=None, start_ic=None,
                 reference_start=REFERENCE_PERIOD, phase0=0.0, reset=1e-9, events=loop_model.EVENTS, divider_reset=None,
                 divider_start=None):
        """One model loop run; returns the probes, the event listings and the CPU seconds."""
        fit = fit or self.fit
        child = self.context.child(name)
        divider = loop_model.prepare(child.folder, divider_start)
        text = oscillator.subcircuit(fit, child.folder, bands=bands, nominal=NOMINAL_HZ, digital=True, phase0=phase0)
        body = loop_model.deck(fit, child.folder, writes, stop, text, start_ic=start_ic, temperature=temperature,
                               reference_start=reference_start, name=name, reset_end=reset, events=events,
                               divider_reset_end=divider_reset, divider=divider)
        print(f"model: {name}, {stop * 1e6:.1f} us")
        _, seconds = child.run(name, f"Model loop, {name}", body, minutes=20)
        self.context.cpu_seconds += seconds
        self.cpu[name] = seconds
        probes = loop_model.read_raw(child.folder / f"{name}.raw", loop_model.PROBES)
        events = {node: loop_model.read_events(child.folder / f"{name}_{node}.txt") for node in events}
        print(f"model: {name} took {seconds:.1f} CPU s")
        return probes, events, seconds


def enable_time(cycle, reference_start=REFERENCE_PERIOD):
    """Reference edge on which a bus write of that cycle lands (the bus reset ends on the second edge)."""
    return reference_start + (cycle + 1) * REFERENCE_PERIOD


def final_band(events):
    bits = [events[f"band{bit}_d"][1][-1] for bit in range(3)]
    return int(bits[0] + 2 * bits[1] + 4 * bits[2])


def frequency_samples(probes, start, stop, reference_start=REFERENCE_PERIOD, cycles=WINDOW_CYCLES):
    """Tank frequency averaged over a number of reference cycles, one sample a reference edge."""
    window = cycles * REFERENCE_PERIOD
    first = reference_start + np.ceil((start - reference_start) / REFERENCE_PERIOD) * REFERENCE_PERIOD
    starts = np.arange(first, stop - window, REFERENCE_PERIOD)
    cycles = NOMINAL_HZ * probes["time"] + probes["v(xosc.phase)"]
    return starts, window, measure.window_frequency(probes["time"], cycles, starts, window)


def triangle_tracking(probes, start, stop, offset=0):
    """Spread depth and tracking over [start, stop), the commanded triangle placed by least squares."""
    starts, window, frequency = frequency_samples(probes, start, stop)
    top_hz = measure.commanded_top_hz(offset)
    depth = measure.commanded_depth(offset=offset)
    top_time = measure.align_triangle(starts, window, frequency, top_hz, depth, TRIANGLE_PERIOD, REFERENCE_PERIOD)
    fitted_top, fitted_depth = measure.fit_triangle(starts, window, frequency, top_time, TRIANGLE_PERIOD)
    worst, at, _ = measure.tracking(starts, window, frequency, top_hz, depth, TRIANGLE_PERIOD, top_time)
    short = frequency_samples(probes, start, stop, cycles=SHORT_WINDOW_CYCLES)
    short_worst, _, _ = measure.tracking(*short, top_hz, depth, TRIANGLE_PERIOD, top_time)
    return {"depth_pct": fitted_depth * 100, "top_ppm": (fitted_top / top_hz - 1) * 1e6, "track_ppm": worst,
            "track_short_ppm": short_worst, "worst_at_us": at * 1e6, "top_time_us": top_time * 1e6}


def lock_figures(events, after):
    """Lock time, glitches before it and lock losses after it, from clk_en."""
    times, levels = events["clk_en_d"]
    locked, glitches = measure.lock_edge(times, levels, after)
    return locked, glitches, measure.falls_after(times, levels, locked)


def case_cold(loop):
    """Cold start with band search and spreading, then one whole triangle in lock."""
    writes = [(ENABLE_CYCLE, 0x00, ENABLE | SPREAD)]
    probes, events, _ = loop.simulate("cold", writes, COLD_STOP)
    enabled = enable_time(ENABLE_CYCLE)
    band = final_band(events)
    try:
        locked, glitches, losses = lock_figures(events, enabled)
    except measure.MeasureError as error:
        calibrating = events["cal_d"][1][-1]
        print(f"model: cold start never locked ({error}); band {band}, cal {'held high' if calibrating else 'low'} at the end")
        return {"cold_locked": 0, "cold_band": band, "cold_cal_held": int(calibrating)}
    start = locked + SETTLE
    if COLD_STOP - start < TRIANGLE_PERIOD:
        raise measure.MeasureError(f"lock at {locked * 1e6:.2f} us leaves less than a whole triangle before {COLD_STOP * 1e6:.0f} us")
    tracked = triangle_tracking(probes, start, COLD_STOP)
    print(f"model: cold start locked in band {band} after {(locked - enabled) * 1e6:.2f} us, "
          f"{glitches} clk_en glitches, depth {tracked['depth_pct']:.4f} %, tracking {tracked['track_ppm']:.1f} ppm "
          f"(worst at {tracked['worst_at_us']:.2f} us)")
    return {"cold_locked": 1, "lock_time_us": (locked - enabled) * 1e6, "clk_en_glitches": glitches, "cold_lost_lock": losses,
            "cold_band": band, "cold_depth_pct": tracked["depth_pct"], "cold_track_ppm": tracked["track_ppm"],
            "cold_track_4cycle_ppm": tracked["track_short_ppm"], "cold_top_ppm": tracked["top_ppm"]}


def band_range(fit, band):
    curve = fit["vco"][str(band)]
    return curve["ghz"][0] * 1e9, curve["ghz"][-1] * 1e9


def edge_band(fit):
    """Band whose low end lies closest under the triangle's bottom while the whole triangle fits."""
    top = measure.commanded_top_hz()
    bottom = top * (1 - measure.commanded_depth())
    fitting_bands = [band for band in range(fitting.BANDS) if band_range(fit, band)[0] < bottom and band_range(fit, band)[1] > top]
    if not fitting_bands:
        raise measure.MeasureError("no band holds the whole triangle")
    return max(fitting_bands, key=lambda band: band_range(fit, band)[0])


def preset_writes(band, spread=True):
    """Straps that start acquisition in the band, and spreading written on the first bus cycle.

    A strapped ssc_en with preset never let the logic declare lock (clk_en stayed low for 3 us
    with the phase error inside the window), so spreading goes on over the bus.
    """
    writes = [(0, 0x00, ENABLE | OVERRIDE | PRESET), (0, 0x04, band)]
    if spread:
        writes.append((ENABLE_CYCLE, 0x00, ENABLE | OVERRIDE | PRESET | SPREAD))
    return writes


def spread_switch_tracking(probes, start, stop, off_time, on_time, offset=0):
    """Tracking across spread off and on: triangle, held top from the next top after off_time, triangle again from on_time."""
    starts, window, frequency = frequency_samples(probes, start, stop)
    top_hz = measure.commanded_top_hz(offset)
    depth = measure.commanded_depth(offset=offset)
    first = starts < off_time
    top_time = measure.align_triangle(starts[first], window, frequency[first], top_hz, depth, TRIANGLE_PERIOD, REFERENCE_PERIOD)
    held_from = top_time + np.ceil((off_time - top_time) / TRIANGLE_PERIOD) * TRIANGLE_PERIOD
    later = starts >= on_time
    restart = _restart_time(starts[later], window, frequency[later], top_hz, depth, on_time)

    def shape(instants):
        falling = np.where(instants < held_from, measure.triangle(instants, top_time, TRIANGLE_PERIOD), 0.0)
        return np.where(instants >= restart, measure.triangle(instants, restart, TRIANGLE_PERIOD), falling)

    offsets = (np.arange(8) + 0.5) / 8 * window
    commanded = top_hz * (1 - depth * np.mean([shape(starts + offset) for offset in offsets], axis=0))
    error = (frequency - commanded) / commanded * 1e6
    worst = int(np.argmax(np.abs(error)))
    return {"track_ppm": float(abs(error[worst])), "worst_at_us": starts[worst] * 1e6,
            "held_from_us": held_from * 1e6, "restart_us": restart * 1e6}


def _restart_time(starts, window, frequency, top_hz, depth, on_time):
    """Start of the restarted triangle, from its first falling part."""
    candidates = np.arange(on_time, on_time + 2e-6, REFERENCE_PERIOD)
    errors = []
    for candidate in candidates:
        shape = np.where(starts >= candidate, measure.windowed_triangle(starts, window, candidate, TRIANGLE_PERIOD), 0.0)
        errors.append(np.mean((frequency - top_hz * (1 - depth * shape))**2))
    return float(candidates[int(np.argmin(errors))])


def case_edge(loop):
    """Triangle's bottom near a band's low end, spreading switched off and on again at the end."""
    band = edge_band(loop.fit)
    writes = preset_writes(band) + [(SPREAD_OFF_CYCLE, 0x00, ENABLE | OVERRIDE | PRESET),
                                    (SPREAD_ON_CYCLE, 0x00, ENABLE | OVERRIDE | PRESET | SPREAD)]
    probes, events, _ = loop.simulate("edge", writes, EDGE_STOP, start_ic=None)
    locked, glitches, losses = lock_figures(events, 0.0)
    off_time = enable_time(SPREAD_OFF_CYCLE)
    on_time = enable_time(SPREAD_ON_CYCLE)
    tracked = spread_switch_tracking(probes, locked + SETTLE, EDGE_STOP, off_time, on_time)
    bottom = measure.commanded_top_hz() * (1 - measure.commanded_depth())
    curve = loop.fit["vco"][str(band)]
    bottom_v = float(np.interp(bottom / 1e9, curve["ghz"], curve["vctrl_v"]))
    print(f"model: band edge in band {band} (triangle bottom at {bottom_v:.3f} V), locked at {locked * 1e6:.2f} us, "
          f"spread held from {tracked['held_from_us']:.2f} us and restarted at {tracked['restart_us']:.2f} us, "
          f"tracking {tracked['track_ppm']:.1f} ppm (worst at {tracked['worst_at_us']:.2f} us)")
    return {"edge_band": band, "edge_bottom_vctrl_v": bottom_v, "edge_track_ppm": tracked["track_ppm"],
            "edge_lost_lock": losses, "edge_lock_us": locked * 1e6, "edge_held_from_us": tracked["held_from_us"],
            "edge_restart_us": tracked["restart_us"]}


def nearest_band(fit):
    """Band whose frequency at vmid lies nearest the spread's mean, the band search's aim."""
    target = measure.commanded_top_hz() * (1 - measure.commanded_depth() / 2) / 1e9
    at_vmid = {int(band): float(np.interp(fit["vmid_v"], curve["vctrl_v"], curve["ghz"])) for band, curve in fit["vco"].items()}
    return min(at_vmid, key=lambda band: abs(at_vmid[band] - target))


def calibration_band(context, fit, near, temperature, name):
    """Band the search picks at a temperature: the one nearest the spread's mean at vmid.

    Temperature scales every band alike, so only the corner's calibrated band is run at vmid and
    the other bands' frequencies at vmid are scaled by its ratio.
    """
    target = measure.commanded_top_hz() * (1 - measure.commanded_depth() / 2) / 1e9
    vmid = fit["vmid_v"]
    (moved, _, _), = fitting.oscillator_points(context, [(near, round(vmid, 3))], name, temperature)
    here = {band: float(np.interp(vmid, curve["vctrl_v"], curve["ghz"])) for band, curve in
            ((int(key), value) for key, value in fit["vco"].items())}
    there = {band: ghz * moved / here[near] for band, ghz in here.items()}
    chosen = min(there, key=lambda band: abs(there[band] - target))
    print(f"model: at {temperature:.0f} C band {near} runs at {moved:.4f} GHz at vmid, so the search would pick band {chosen}")
    return chosen


def case_drift(loop, calibrated, hot_or_cold, tag):
    """Band kept from calibration at one temperature, spreading run at the other."""
    curves, _, vmid = fitting.tuning_curves(loop.context, bands=[calibrated], controls=DRIFT_POINTS, temperature=hot_or_cold,
                                            name=f"oscillator-{tag}")
    fit = dict(loop.fit) | {"vco": dict(loop.fit["vco"]) | curves, "temp": hot_or_cold, "vmid_v": vmid}
    probes, events, _ = loop.simulate(f"drift-{tag}", preset_writes(calibrated), DRIFT_STOP, fit=fit, bands=[calibrated],
                                      temperature=hot_or_cold)
    try:
        locked, _, losses = lock_figures(events, 0.0)
    except measure.MeasureError as error:
        print(f"model: drift {tag} never locked ({error})")
        return {f"drift_{tag}_track_ppm": LOST_LOCK_PPM, f"drift_{tag}_lost_lock": 1}
    if DRIFT_STOP - locked - SETTLE < TRIANGLE_PERIOD:
        raise measure.MeasureError(f"drift {tag}: lock at {locked * 1e6:.2f} us leaves less than a whole triangle")
    tracked = triangle_tracking(probes, locked + SETTLE, DRIFT_STOP)
    curve = curves[str(calibrated)]
    mean_hz = measure.commanded_top_hz() * (1 - measure.commanded_depth() / 2)
    lock_v = float(np.interp(mean_hz / 1e9, curve["ghz"], curve["vctrl_v"]))
    print(f"model: drift {tag}, band {calibrated} at {hot_or_cold:.0f} C, mean point {lock_v:.3f} V, "
          f"tracking {tracked['track_ppm']:.1f} ppm, {losses} lock losses")
    return {f"drift_{tag}_track_ppm": tracked["track_ppm"], f"drift_{tag}_lost_lock": losses, f"drift_{tag}_vctrl_v": lock_v,
            f"drift_{tag}_depth_pct": tracked["depth_pct"]}


def _optional(name, context, fit):
    """Figures from a sibling module owned elsewhere, if it exists; its failure is the bench's failure."""
    try:
        module = importlib.import_module(f"model.{name}")
    except ModuleNotFoundError as error:
        if error.name == f"model.{name}":
            print(f"model: no model.{name}, its rows are not measured")
            return {}
        raise
    found = module.run(context, fit)
    if not isinstance(found, dict):
        raise measure.MeasureError(f"model.{name}.run returned {type(found).__name__}, not a dict")
    return found


def run(context):
    """Fit at the context's corner, every model case, and the loop-gain and noise rows."""
    fit = fitting.measure(context)
    loop = Loop(context, fit)
    figures = {}
    figures |= case_cold(loop)
    figures |= case_edge(loop)

    pairs = DRIFT_TEMPERATURES.get(context.corner)
    if pairs is None:
        raise measure.MeasureError(f"no drift temperatures for corner {context.corner}")
    expected = nearest_band(fit)
    figures["search_expected_band"] = expected
    for calibrate_at, run_at in pairs:
        tag = f"{calibrate_at:+.0f}c_to_{run_at:+.0f}c".replace("+", "p").replace("-", "m")
        if calibrate_at == fit["temp"]:
            calibrated = figures["cold_band"] if figures["cold_locked"] else expected
        else:
            calibrated = calibration_band(context, fit, expected, calibrate_at, f"calibration-{tag}")
        figures |= case_drift(loop, calibrated, run_at, tag)

    tracks = [value for name, value in figures.items() if name.endswith("_track_ppm")]
    losses = sum(value for name, value in figures.items() if name.endswith("_lost_lock"))
    figures["track_error_ppm"] = max(tracks) if losses == 0 else LOST_LOCK_PPM
    figures["lost_lock_count"] = losses
    depths = [value for name, value in figures.items() if name.endswith("_depth_pct") and name.startswith(("cold", "drift"))]
    if depths:
        figures["spread_depth_pct"] = figures.get("cold_depth_pct", depths[0])

    figures |= _optional("loop_gain", context, fit)
    if context.corner == "slow":
        figures |= _optional("noise_budget", context, fit)
    for name, seconds in loop.cpu.items():
        figures[f"cpu_{name.replace('-', '_')}_s"] = seconds
    (context.folder / "model_figures.json").write_text(json.dumps(figures, indent=1))
    return figures


# step response against the transistor settling run

# The transistor divider runs from power-up and makes one edge before the logic's reset ends, so
# the stand-in leaves its reset early with its count at zero and gives that edge at 1.15 ns. Its
# reset needs a clock edge inside it to set the count, hence 0.6 ns, and the logic's reset ends
# at 1.3 ns instead of the transistor run's 1.05 ns to keep the edge inside it.
STEP_RESET = 1.3e-9
STEP_DIVIDER_RESET = 0.6e-9
STEP_DIVIDER_START = 0
STEP_EVENTS = ["ref_d", "fdiv_d", "clk_d", "m0", "m1", "m2", "m3", "m4", "dac0_d", "dac1_d", "dac2_d", "dac3_d", "dac4_d",
               "dac5_d", "clk_en_d", "cal_d", "band0_d", "band1_d", "band2_d"]


def event_wave(events, names, vdd, shift=None):
    """Step waveforms at logic levels on one time base, from event listings, for edge-based measurements."""
    shift = shift or {}
    instants = np.unique(np.concatenate([events[node][0] + shift.get(node, 0.0) for node in names.values()]))
    edge = 1e-15
    time = np.unique(np.concatenate([instants, instants + edge]))
    wave = {"time": time}
    for key, node in names.items():
        times, levels = events[node]
        times = times + shift.get(node, 0.0)
        index = np.searchsorted(times, time - edge / 2, side="right") - 1
        wave[key] = vdd * np.where(index >= 0, levels[np.clip(index, 0, None)], levels[0])
    return wave


def lock_voltage(fit, band, hertz):
    """Control voltage at which the fitted band runs at hertz."""
    curve = fit["vco"][str(band)]
    control = np.linspace(curve["vctrl_v"][0], curve["vctrl_v"][-1], 2001)
    tank = oscillator.hermite(curve["vctrl_v"], np.asarray(curve["ghz"]) * 1e9, control)
    if not tank[0] <= hertz <= tank[-1]:
        raise measure.MeasureError(f"band {band} does not reach {hertz / 1e9:.4f} GHz")
    return float(np.interp(hertz, tank, control))
