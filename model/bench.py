"""Model bench: block fit, then the model loop's cases."""

import importlib
import json
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import fit as fitting
from model import loop_gain, loop_model, measure, oscillator

REFERENCE_PERIOD = loop_model.REFERENCE_PERIOD
TRIANGLE_PERIOD = 2 * measure.HALF_PERIOD_CYCLES * REFERENCE_PERIOD
NOMINAL_HZ = 3.5e9
WINDOW_CYCLES = 8
SHORT_WINDOW_CYCLES = 4
LOST_LOCK_PPM = 1e6
FIRST_CYCLE = 1
ENABLE_CYCLE = 2

# registers and CTRL bits
CTRL = 0x00
BAND = 0x04
SSC = 0x0C
SSC_WORD = measure.HALF_PERIOD_CYCLES << 20 | measure.DEPTH_STEP
ENABLE = 0x01
SPREAD = 0x02
OVERRIDE = 0x04
RECAL = 0x08
PRESET = 0x10

# The logic starts the triangle at its top once lock has held 4 us. Its start is looked for from
# half a microsecond before that, so a start that comes early is found too.
SPREAD_HOLD = 4e-6
START_SEARCH = 3e-6

# run lengths; the cold start leaves room for a lock at the 20 us limit, the 4 us hold and one whole triangle
COLD_STOP = 57e-6
EDGE_STOP = 48e-6
SPREAD_OFF_CYCLE = 3750
SPREAD_ON_CYCLE = 5000
DRIFT_STOP = 40e-6
RECAL_STEP = 20e-6
RECAL_SHIFT = 3.5e-9
RECAL_STOP = 58e-6
DRIFT_POINTS = (0.4, 0.8, 1.1, 1.35, 1.6, 2.1)
DRIFT_TEMPERATURES = {"slow": [(125.0, -40.0)], "fast": [(-40.0, 125.0)], "tt": [(-40.0, 125.0), (125.0, -40.0)]}

# Cases whose tracking and lock losses make the rows. The foot case joins them only where its
# triangle lies inside its band's lock window moved out by the drift; below that, on the
# varactor's foot, calibration and drift never take the loop, and its figures are printed apart.
ROW_CASES = ("cold", "edge", "drift", "recal")
FOOT = "foot"


class Loop:
    """Model loop runs at one corner from one fit record."""

    def __init__(self, context, fit):
        self.context = context
        self.fit = fit
        self.cpu = {}
        self.curves = {}
        self._lock = threading.Lock()

    def simulate(self, name, writes, stop, fit=None, bands=None, temperature=None, start_ic=None,
                 reference_start=REFERENCE_PERIOD, phase0=0.0, reset=1e-9, events=loop_model.EVENTS, divider_reset=None,
                 divider_start=None, shift=None):
        """One model loop run; returns the probes, the event listings and the CPU seconds."""
        fit = fit or self.fit
        child = self.context.child(name)
        divider = loop_model.prepare(child.folder, divider_start)
        text = oscillator.subcircuit(fit, child.folder, bands=bands, nominal=NOMINAL_HZ, digital=True, phase0=phase0)
        body = loop_model.deck(fit, child.folder, writes, stop, text, start_ic=start_ic, temperature=temperature,
                               reference_start=reference_start, name=name, reset_end=reset, events=events,
                               divider_reset_end=divider_reset, divider=divider, shift=shift)
        print(f"model: {name}, {stop * 1e6:.1f} us")
        _, seconds = child.run(name, f"Model loop, {name}", body, minutes=20)
        with self._lock:
            self.context.cpu_seconds += seconds
            self.cpu[name] = seconds
        probes = loop_model.read_raw(child.folder / f"{name}.raw", loop_model.PROBES)
        events = {node: loop_model.read_events(child.folder / f"{name}_{node}.txt") for node in events}
        print(f"model: {name} took {seconds:.1f} CPU s")
        return probes, events, seconds

    def curve(self, band, temperature, name):
        """Tuning curve of one band at one temperature, the corner's own from the fit, others measured once."""
        if temperature == self.fit["temp"]:
            return self.fit["vco"][str(band)]
        key = (int(band), float(temperature))
        with self._lock:
            if key in self.curves:
                return self.curves[key]
        curves, _, _ = fitting.tuning_curves(self.context.child(name), bands=[band], controls=DRIFT_POINTS,
                                             temperature=temperature, name=name)
        with self._lock:
            self.curves[key] = curves[str(band)]
        return curves[str(band)]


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
    # The count is taken explicitly, because a float arange can end on stop - window itself.
    count = int(np.floor((stop - window - first) / REFERENCE_PERIOD - 1e-6)) + 1
    starts = first + REFERENCE_PERIOD * np.arange(max(count, 0))
    cycles = NOMINAL_HZ * probes["time"] + probes["v(xosc.phase)"]
    return starts, window, measure.window_frequency(probes["time"], cycles, starts, window)


def filtered_figure(probes, start, stop, shape, top_hz, depth):
    """Tracking through the serial-link tests' low-pass, from one-cycle frequency samples; for information."""
    starts, window, frequency = frequency_samples(probes, start, stop, cycles=1)
    offsets = (np.arange(8) + 0.5) / 8 * window
    commanded = top_hz * (1 - depth * np.mean([shape(starts + offset) for offset in offsets], axis=0))
    worst, _ = measure.filtered_tracking(starts, window, frequency, commanded)
    return worst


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
    filtered = filtered_figure(probes, start, stop, lambda instants: measure.triangle(instants, top_time, TRIANGLE_PERIOD),
                               top_hz, depth)
    return {"depth_pct": fitted_depth * 100, "top_ppm": (fitted_top / top_hz - 1) * 1e6, "track_ppm": worst,
            "track_short_ppm": short_worst, "track_filtered_ppm": filtered, "worst_at_us": at * 1e6,
            "top_time_us": top_time * 1e6}


def triangle_start(probes, locked, stop):
    """Time at which the triangle leaves its top after lock, from its first falling part."""
    after = locked + SPREAD_HOLD - 0.5e-6
    starts, window, frequency = frequency_samples(probes, after, min(stop, after + START_SEARCH + 10e-6))
    return _restart_time(starts, window, frequency, measure.commanded_top_hz(), measure.commanded_depth(), after, START_SEARCH)


def lock_figures(events, after):
    """Lock time, glitches before it and lock losses after it, from clk_en."""
    times, levels = events["clk_en_d"]
    locked, glitches = measure.lock_edge(times, levels, after)
    return locked, glitches, measure.falls_after(times, levels, locked)


def locked_span(probes, locked, stop):
    """Least and greatest control voltage from lock to the end of the run."""
    keep = (probes["time"] >= locked) & (probes["time"] <= stop)
    if not np.any(keep):
        raise measure.MeasureError(f"no control voltage after lock at {locked * 1e6:.2f} us")
    vctrl = probes["v(vctrl)"][keep]
    return float(vctrl.min()), float(vctrl.max())


def span(case, band, probes, locked, stop, fit, temperature):
    """Control range a case visited in lock, with the curve and temperature it ran at, for the loop gain."""
    low, high = locked_span(probes, locked, stop)
    print(f"model: {case} visited {low:.3f} to {high:.3f} V in lock, band {band}")
    return {"case": case, "band": band, "low_v": low, "high_v": high, "fit": fit, "temp": temperature}


def case_cold(loop):
    """Cold start with band search, SSC written before the enable, then one whole triangle from its start."""
    writes = [(FIRST_CYCLE, SSC, SSC_WORD), (ENABLE_CYCLE, CTRL, ENABLE | SPREAD)]
    probes, events, _ = loop.simulate("cold", writes, COLD_STOP)
    enabled = enable_time(ENABLE_CYCLE)
    band = final_band(events)
    try:
        locked, glitches, losses = lock_figures(events, enabled)
    except measure.MeasureError as error:
        calibrating = events["cal_d"][1][-1]
        print(f"model: cold start never locked ({error}); band {band}, cal {'held high' if calibrating else 'low'} at the end")
        return {"cold_locked": 0, "cold_band": band, "cold_cal_held": int(calibrating), "cold_lost_lock": 1}, []
    start = triangle_start(probes, locked, COLD_STOP)
    if COLD_STOP - start < TRIANGLE_PERIOD:
        raise measure.MeasureError(f"a triangle from {start * 1e6:.2f} us is not whole before {COLD_STOP * 1e6:.0f} us")
    tracked = triangle_tracking(probes, start, COLD_STOP)
    print(f"model: cold start locked in band {band} after {(locked - enabled) * 1e6:.2f} us, "
          f"{glitches} clk_en glitches, triangle from {(start - locked) * 1e6:.2f} us after lock, depth "
          f"{tracked['depth_pct']:.4f} %, tracking {tracked['track_ppm']:.1f} ppm "
          f"(worst at {tracked['worst_at_us']:.2f} us), {tracked['track_filtered_ppm']:.1f} ppm through the low-pass")
    figures = {"cold_locked": 1, "lock_time_us": (locked - enabled) * 1e6, "clk_en_glitches": glitches, "cold_lost_lock": losses,
               "cold_spread_after_lock_us": (start - locked) * 1e6,
               "cold_band": band, "cold_depth_pct": tracked["depth_pct"], "cold_track_ppm": tracked["track_ppm"],
               "cold_track_4cycle_ppm": tracked["track_short_ppm"], "cold_track_filtered_ppm": tracked["track_filtered_ppm"],
               "cold_top_ppm": tracked["top_ppm"]}
    return figures, [span("cold", band, probes, locked, COLD_STOP, loop.fit, loop.fit["temp"])]


def recalibration(events, step):
    """Lock before the step and the band it held; fails unless the step lost lock and started a recalibration."""
    times, levels = events["clk_en_d"]
    first, _ = measure.lock_edge(times[times < step], levels[times < step], enable_time(ENABLE_CYCLE))
    if measure.falls_after(times, levels, step) == 0:
        raise measure.MeasureError(f"the step of the reference at {step * 1e6:.1f} us did not lose lock")
    if not np.any(loop_model.rising(*events["cal_d"]) > step):
        raise measure.MeasureError("the lost lock did not start a recalibration")
    band = sum(int(loop_model.level_at(*events[f"band{bit}_d"], step)[0]) << bit for bit in range(3))
    return first, band


def case_recal(loop):
    """Cold start with spreading and recalibration on loss; a step of the reference's phase in mid-triangle loses lock."""
    writes = [(FIRST_CYCLE, SSC, SSC_WORD), (ENABLE_CYCLE, CTRL, ENABLE | SPREAD | RECAL)]
    probes, events, _ = loop.simulate("recal", writes, RECAL_STOP, shift=(RECAL_STEP, RECAL_SHIFT))
    first, before = recalibration(events, RECAL_STEP)
    try:
        relocked, glitches, losses = lock_figures(events, RECAL_STEP)
    except measure.MeasureError as error:
        print(f"model: recal never locked again ({error})")
        return {"recal_track_ppm": LOST_LOCK_PPM, "recal_lost_lock": 1}, []
    band = final_band(events)
    start = triangle_start(probes, relocked, RECAL_STOP)
    tracked = triangle_tracking(probes, start, RECAL_STOP)
    print(f"model: recal locked at {first * 1e6:.2f} us in band {before}, lost lock on the step at {RECAL_STEP * 1e6:.1f} us, "
          f"recalibrated to band {band} and locked again {(relocked - RECAL_STEP) * 1e6:.2f} us after it with {glitches} clk_en "
          f"glitches, triangle from {(start - relocked) * 1e6:.2f} us after lock, tracking {tracked['track_ppm']:.1f} ppm "
          f"(worst at {tracked['worst_at_us']:.2f} us), {tracked['track_filtered_ppm']:.1f} ppm through the low-pass")
    figures = {"recal_band_before": before, "recal_band": band, "recal_relock_us": (relocked - RECAL_STEP) * 1e6,
               "recal_glitches": glitches, "recal_spread_after_lock_us": (start - relocked) * 1e6,
               "recal_track_ppm": tracked["track_ppm"], "recal_track_filtered_ppm": tracked["track_filtered_ppm"],
               "recal_lost_lock": losses}
    return figures, [span("recal", band, probes, relocked, RECAL_STOP, loop.fit, loop.fit["temp"])]


def band_range(fit, band):
    curve = fit["vco"][str(band)]
    return curve["ghz"][0] * 1e9, curve["ghz"][-1] * 1e9


def foot_band(fit):
    """Band whose low end lies closest under the triangle's bottom while the whole triangle fits."""
    top = measure.commanded_top_hz()
    bottom = top * (1 - measure.commanded_depth())
    fitting_bands = [band for band in range(fitting.BANDS) if band_range(fit, band)[0] < bottom and band_range(fit, band)[1] > top]
    if not fitting_bands:
        raise measure.MeasureError("no band holds the whole triangle")
    return max(fitting_bands, key=lambda band: band_range(fit, band)[0])


def preset_writes(band, spread=True):
    """Straps that start acquisition in the band with SSC set, and spreading switched on over the bus.

    The logic refuses SSC writes while it is enabled, and a preset start is enabled from reset, so
    SSC is a strap too. A strapped ssc_en with preset never let the logic declare lock (clk_en
    stayed low for 3 us with the phase error inside the window), so spreading goes on over the bus.
    """
    writes = [(0, CTRL, ENABLE | OVERRIDE | PRESET), (0, BAND, band), (0, SSC, SSC_WORD)]
    if spread:
        writes.append((FIRST_CYCLE, CTRL, ENABLE | OVERRIDE | PRESET | SPREAD))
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
    restart = _restart_time(starts[later], window, frequency[later], top_hz, depth, on_time, SPREAD_HOLD + 1e-6)

    def shape(instants):
        falling = np.where(instants < held_from, measure.triangle(instants, top_time, TRIANGLE_PERIOD), 0.0)
        return np.where(instants >= restart, measure.triangle(instants, restart, TRIANGLE_PERIOD), falling)

    offsets = (np.arange(8) + 0.5) / 8 * window
    commanded = top_hz * (1 - depth * np.mean([shape(starts + offset) for offset in offsets], axis=0))
    error = (frequency - commanded) / commanded * 1e6
    worst = int(np.argmax(np.abs(error)))
    filtered = filtered_figure(probes, start, stop, shape, top_hz, depth)
    return {"track_ppm": float(abs(error[worst])), "worst_at_us": starts[worst] * 1e6, "track_filtered_ppm": filtered,
            "held_from_us": held_from * 1e6, "restart_us": restart * 1e6}


def _restart_time(starts, window, frequency, top_hz, depth, on_time, search=START_SEARCH):
    """Start of the restarted triangle, from its first falling part."""
    candidates = np.arange(on_time, on_time + search, REFERENCE_PERIOD)
    errors = []
    for candidate in candidates:
        shape = np.where(starts >= candidate, measure.windowed_triangle(starts, window, candidate, TRIANGLE_PERIOD), 0.0)
        errors.append(np.mean((frequency - top_hz * (1 - depth * shape))**2))
    return float(candidates[int(np.argmin(errors))])


def switched_run(loop, name, band, fit=None):
    """Preset run in one band, spreading switched off at 30 us (it stops at the next top) and on again at 40 us."""
    writes = preset_writes(band) + [(SPREAD_OFF_CYCLE, CTRL, ENABLE | OVERRIDE | PRESET),
                                    (SPREAD_ON_CYCLE, CTRL, ENABLE | OVERRIDE | PRESET | SPREAD)]
    probes, events, _ = loop.simulate(name, writes, EDGE_STOP, fit=fit, bands=None if fit is None else [band])
    locked, _, losses = lock_figures(events, 0.0)
    start = triangle_start(probes, locked, EDGE_STOP)
    tracked = spread_switch_tracking(probes, start, EDGE_STOP, enable_time(SPREAD_OFF_CYCLE), enable_time(SPREAD_ON_CYCLE))
    tracked["start_us"] = start * 1e6
    print(f"model: {name} in band {band}, locked at {locked * 1e6:.2f} us, triangle from {start * 1e6:.2f} us, "
          f"spread held from {tracked['held_from_us']:.2f} us "
          f"and restarted at {tracked['restart_us']:.2f} us, tracking {tracked['track_ppm']:.1f} ppm (worst at "
          f"{tracked['worst_at_us']:.2f} us), {tracked['track_filtered_ppm']:.1f} ppm through the low-pass")
    return probes, locked, losses, tracked


def case_foot(loop):
    """Triangle's bottom near a band's low end, on the varactor's foot; printed apart from the rows."""
    band = foot_band(loop.fit)
    bottom = measure.commanded_top_hz() * (1 - measure.commanded_depth())
    curve = loop.fit["vco"][str(band)]
    bottom_v = float(np.interp(bottom / 1e9, curve["ghz"], curve["vctrl_v"]))
    print(f"model: foot case in band {band}, triangle bottom at {bottom_v:.3f} V")
    probes, locked, losses, tracked = switched_run(loop, FOOT, band)
    figures = {"foot_band": band, "foot_bottom_vctrl_v": bottom_v, "foot_track_ppm": tracked["track_ppm"],
               "foot_track_filtered_ppm": tracked["track_filtered_ppm"], "foot_lost_lock": losses,
               "foot_lock_us": locked * 1e6, "foot_held_from_us": tracked["held_from_us"],
               "foot_restart_us": tracked["restart_us"]}
    return figures, [span(FOOT, band, probes, locked, EDGE_STOP, loop.fit, loop.fit["temp"])]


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


def curve_voltage(curve, hertz):
    """Control voltage at which a curve, as the model evaluates it, gives hertz."""
    control = np.linspace(curve["vctrl_v"][0], curve["vctrl_v"][-1], 4001)
    tank = oscillator.hermite(curve["vctrl_v"], np.asarray(curve["ghz"]) * 1e9, control)
    if np.any(np.diff(tank) <= 0) or not tank[0] <= hertz <= tank[-1]:
        raise measure.MeasureError(f"the curve does not reach {hertz / 1e9:.4f} GHz monotonically")
    return float(np.interp(hertz, tank, control))


def case_drift(loop, calibrated, calibrate_at, run_at, tag):
    """Band kept from calibration at one temperature, spreading run at the other.

    The drift is the run's mean control voltage less the voltage at which the band gives the
    spread's mean frequency at the calibration temperature.
    """
    name = f"drift-{tag}"
    curves, _, vmid = fitting.tuning_curves(loop.context, bands=[calibrated], controls=DRIFT_POINTS, temperature=run_at,
                                            name=f"oscillator-{tag}")
    with loop._lock:
        loop.curves.setdefault((int(calibrated), float(run_at)), curves[str(calibrated)])
    fit = dict(loop.fit) | {"vco": dict(loop.fit["vco"]) | curves, "temp": run_at, "vmid_v": vmid}
    probes, events, _ = loop.simulate(name, preset_writes(calibrated), DRIFT_STOP, fit=fit, bands=[calibrated],
                                      temperature=run_at)
    try:
        locked, _, losses = lock_figures(events, 0.0)
    except measure.MeasureError as error:
        print(f"model: drift {tag} never locked ({error})")
        return {f"drift_{tag}_track_ppm": LOST_LOCK_PPM, f"drift_{tag}_lost_lock": 1}, []
    start = triangle_start(probes, locked, DRIFT_STOP)
    if DRIFT_STOP - start < TRIANGLE_PERIOD:
        raise measure.MeasureError(f"drift {tag}: a triangle from {start * 1e6:.2f} us is not whole")
    tracked = triangle_tracking(probes, start, DRIFT_STOP)
    mean_hz = measure.commanded_top_hz() * (1 - measure.commanded_depth() / 2)
    lock_v = float(np.interp(mean_hz / 1e9, curves[str(calibrated)]["ghz"], curves[str(calibrated)]["vctrl_v"]))
    calibration_v = curve_voltage(loop.curve(calibrated, calibrate_at, f"oscillator-band{calibrated}-{tag}"), mean_hz)
    keep = probes["time"] >= start
    run_v = float(np.mean(probes["v(vctrl)"][keep]))
    print(f"model: drift {tag}, band {calibrated} at {run_at:.0f} C, mean point {lock_v:.3f} V, run's mean {run_v:.3f} V "
          f"against {calibration_v:.3f} V at calibration, tracking {tracked['track_ppm']:.1f} ppm, "
          f"{tracked['track_filtered_ppm']:.1f} ppm through the low-pass, {losses} lock losses")
    figures = {f"drift_{tag}_track_ppm": tracked["track_ppm"], f"drift_{tag}_track_filtered_ppm": tracked["track_filtered_ppm"],
               f"drift_{tag}_lost_lock": losses, f"drift_{tag}_vctrl_v": lock_v, f"drift_{tag}_run_vctrl_v": run_v,
               f"drift_{tag}_moved_mv": (run_v - calibration_v) * 1e3, f"drift_{tag}_depth_pct": tracked["depth_pct"]}
    return figures, [span(name, calibrated, probes, locked, DRIFT_STOP, fit, run_at)]


def edge_placement(curve, vmid, drift_v, window=loop_gain.WINDOW):
    """Where the triangle sits at the lock window's end moved out by the drift, at each end.

    The window holds the whole triangle, so at the low end its bottom sits on the window's end
    and at the high end its top. Returns {end: (scale, low_v, high_v, least Kvco in Hz/V)},
    scale being the factor on the band's frequencies that puts the triangle there.
    """
    control, hertz = loop_gain.tuning_curve({"vco": {"0": curve}}, 0)
    low, high, _ = loop_gain.lock_window(control, hertz, vmid, window)
    top = measure.commanded_top_hz()
    bottom = top * (1 - measure.commanded_depth())
    dense = np.linspace(control[0], control[-1], 4001)
    tank = oscillator.hermite(control, hertz, dense)
    if np.any(np.diff(tank) <= 0):
        raise measure.MeasureError("the band's curve does not rise over the control range")
    placements = {}
    for end, anchor, anchor_hz in (("low", low - drift_v, bottom), ("high", high + drift_v, top)):
        if not control[0] <= anchor <= control[-1]:
            raise measure.MeasureError(f"the window's {end} end moved by the drift, {anchor:.3f} V, leaves the control range")
        scale = anchor_hz / float(np.interp(anchor, dense, tank))
        ends = [float(np.interp(hz, scale * tank, dense)) for hz in (bottom, top)]
        inside = (dense >= ends[0]) & (dense <= ends[1])
        slope = np.gradient(scale * tank, dense)[inside]
        placements[end] = (scale, ends[0], ends[1], float(slope.min()))
    return placements


def case_edge(loop, band, drift_v):
    """The band calibration picks, its frequencies scaled so that the triangle sits at the end of the lock
    window moved out by the largest drift, at the end where Kvco is least."""
    curve = loop.fit["vco"][str(band)]
    placements = edge_placement(curve, float(loop.fit["vmid_v"]), drift_v)
    for end, (scale, low, high, kvco) in placements.items():
        print(f"model: edge at the window's {end} end plus {drift_v * 1e3:.0f} mV of drift: band {band} scaled by "
              f"{scale:.4f}, triangle {low:.3f} to {high:.3f} V, least Kvco {kvco / 1e6:.1f} MHz/V")
    end = min(placements, key=lambda key: placements[key][3])
    scale, low, high, kvco = placements[end]
    scaled = {"vctrl_v": list(curve["vctrl_v"]), "ghz": [ghz * scale for ghz in curve["ghz"]]}
    fit = dict(loop.fit) | {"vco": dict(loop.fit["vco"]) | {str(band): scaled}}
    probes, locked, losses, tracked = switched_run(loop, "edge", band, fit)
    figures = {"edge_band": band, "edge_end_high": int(end == "high"), "edge_scale": scale, "edge_drift_mv": drift_v * 1e3,
               "edge_low_vctrl_v": low, "edge_high_vctrl_v": high, "edge_kvco_min_mhz_per_v": kvco / 1e6,
               "edge_track_ppm": tracked["track_ppm"], "edge_track_filtered_ppm": tracked["track_filtered_ppm"],
               "edge_lost_lock": losses, "edge_lock_us": locked * 1e6, "edge_held_from_us": tracked["held_from_us"],
               "edge_restart_us": tracked["restart_us"]}
    return figures, [span("edge", band, probes, locked, EDGE_STOP, fit, loop.fit["temp"])]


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


def drift_plan(context, fit, cold_band):
    """(band, calibration temperature, run temperature, tag) of each drift case at the corner."""
    pairs = DRIFT_TEMPERATURES.get(context.corner)
    if pairs is None:
        raise measure.MeasureError(f"no drift temperatures for corner {context.corner}")
    expected = nearest_band(fit)
    plan = []
    for calibrate_at, run_at in pairs:
        tag = f"{calibrate_at:+.0f}c_to_{run_at:+.0f}c".replace("+", "p").replace("-", "m")
        if calibrate_at == fit["temp"]:
            calibrated = expected if cold_band is None else cold_band
        else:
            calibrated = calibration_band(context, fit, expected, calibrate_at, f"calibration-{tag}")
        plan.append((calibrated, calibrate_at, run_at, tag))
    return expected, plan


def foot_reachable(fit, band, bottom_v, drift_v):
    """Whether the foot case's triangle bottom lies inside its band's lock window moved out by the drift."""
    control, hertz = loop_gain.tuning_curve(fit, band)
    low, _, _ = loop_gain.lock_window(control, hertz, float(fit["vmid_v"]))
    return bottom_v >= low - drift_v


def row_figures(figures, cases=ROW_CASES):
    """Tracking and lock losses over the cases of the rows."""
    cases = tuple(cases)
    tracks = {name: value for name, value in figures.items() if name.endswith("_track_ppm") and name.startswith(cases)}
    filtered = [value for name, value in figures.items() if name.endswith("_track_filtered_ppm") and name.startswith(cases)]
    losses = sum(value for name, value in figures.items() if name.endswith("_lost_lock") and name.startswith(cases))
    if not tracks:
        raise measure.MeasureError("no case gave a tracking figure")
    worst = max(tracks, key=tracks.get)
    print(f"model: worst tracking {tracks[worst]:.1f} ppm ({worst}), {losses} lock losses over the rows' cases")
    return {"track_error_ppm": tracks[worst] if losses == 0 else LOST_LOCK_PPM, "lost_lock_count": losses,
            "track_filtered_ppm": max(filtered) if filtered else LOST_LOCK_PPM}


def lead_figures(fit):
    """Fitted lead charge of each side and the larger of the two, in fC."""
    try:
        figures = {f"pump_{side}_lead_fc": float(fit[f"{side}_lead_fc"]) for side in ("up", "down")}
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"fit has no pump lead charge: {error}") from None
    if not all(np.isfinite(value) for value in figures.values()):
        raise measure.MeasureError(f"pump lead charges {figures} are not finite")
    figures["pump_lead_max_fc"] = max(abs(value) for value in figures.values())
    return figures


def run(context, parallel=1):
    """Fit at the context's corner, every model case, and the loop-gain and noise rows.

    Every case runs on the pool, so no more than parallel simulations run at once.
    """
    fit = fitting.measure(context)
    loop = Loop(context, fit)
    figures = lead_figures(fit)
    spans = []
    apart = []
    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        cold = pool.submit(case_cold, loop)
        foot = pool.submit(case_foot, loop)
        recal = pool.submit(case_recal, loop)
        found, visited = cold.result()
        figures |= found
        spans += visited

        expected, plan = pool.submit(drift_plan, context, fit, figures["cold_band"] if figures["cold_locked"] else None).result()
        figures["search_expected_band"] = expected
        drifts = [pool.submit(case_drift, loop, *case) for case in plan]
        for drift in drifts:
            found, visited = drift.result()
            figures |= found
            spans += visited
        moved = [abs(value) for name, value in figures.items() if name.startswith("drift_") and name.endswith("_moved_mv")]
        if not moved:
            raise measure.MeasureError("no drift case gave its drift, so the edge case has no place")
        band = figures["cold_band"] if figures["cold_locked"] else expected
        found, visited = pool.submit(case_edge, loop, band, max(moved) / 1e3).result()
        figures |= found
        spans += visited

        found, visited = recal.result()
        figures |= found
        spans += visited

        found, visited = foot.result()
        figures |= found
        reachable = foot_reachable(fit, found["foot_band"], found["foot_bottom_vctrl_v"], max(moved) / 1e3)
        figures["foot_in_rows"] = int(reachable)
        print(f"model: the foot case's bottom at {found['foot_bottom_vctrl_v']:.3f} V lies "
              f"{'inside' if reachable else 'below'} band {found['foot_band']}'s lock window moved out by the drift, "
              f"so it {'joins' if reachable else 'stays apart from'} the rows")
        if reachable:
            spans += visited
        else:
            apart += visited

    figures |= row_figures(figures, ROW_CASES + ((FOOT,) if reachable else ()))
    depths = [value for name, value in figures.items() if name.endswith("_depth_pct") and name.startswith(("cold", "drift"))]
    if depths:
        figures["spread_depth_pct"] = figures.get("cold_depth_pct", depths[0])

    figures |= loop_gain.run(context, fit, spans, apart)
    if context.corner == "slow":
        figures |= _optional("noise_budget", context, fit)
    for name, seconds in loop.cpu.items():
        figures[f"cpu_{name.replace('-', '_')}_s"] = seconds
    print(f"model: foot case {figures['foot_track_ppm']:.1f} ppm ({figures['foot_track_filtered_ppm']:.1f} through the "
          f"low-pass), {figures['foot_bw_min_mhz']:.3f} to {figures['foot_bw_max_mhz']:.3f} MHz, "
          f"{'in' if reachable else 'apart from'} the rows")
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
