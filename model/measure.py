"""Figures from model loop runs."""

import numpy as np

REFERENCE_HZ = 125e6
HALF_PERIOD_CYCLES = 2000
DEPTH_STEP = 587
FRACTION = 2**24
TOP_MODULUS = 14
FILTER_HZ = 200e3


class MeasureError(Exception):
    """A run or sequence that can't give the figure asked for."""


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise MeasureError(f"{name}: a value that is not finite")


def window_frequency(time, cycles, starts, window):
    """Mean frequency of a cycle count over [start, start + window) for each start."""
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    starts = np.asarray(starts, dtype=float)
    _finite("cycle count", time, cycles, starts)
    if time.size < 2 or time.shape != cycles.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("a cycle count needs rising times and one count a time")
    if window <= 0:
        raise MeasureError("a window must be longer than zero")
    if starts.size == 0 or starts.min() < time[0] or starts.max() + window > time[-1]:
        raise MeasureError("a window lies outside the run")
    return (np.interp(starts + window, time, cycles) - np.interp(starts, time, cycles)) / window


def triangle(time, top_time, period):
    """Unit triangle, 0 at each top (top_time + k period) and 1 at each bottom."""
    position = np.mod((np.asarray(time, dtype=float) - top_time) / period, 1.0)
    return np.where(position < 0.5, 2 * position, 2 * (1 - position))


def commanded_depth(step=DEPTH_STEP, half_period=HALF_PERIOD_CYCLES, offset=0):
    """Relative depth of the commanded triangle from the SSC and NFRAC registers."""
    top = TOP_MODULUS - offset / FRACTION
    return half_period * step / FRACTION / top


def commanded_top_hz(offset=0, reference_hz=REFERENCE_HZ):
    """Tank frequency at the triangle's top, N = 2 M."""
    return 2 * reference_hz * (TOP_MODULUS - offset / FRACTION)


def windowed_triangle(starts, window, top_time, period, samples=8):
    """The unit triangle averaged over each window, as the measured frequency is."""
    offsets = (np.arange(samples) + 0.5) / samples * window
    return np.mean([triangle(np.asarray(starts) + offset, top_time, period) for offset in offsets], axis=0)


def align_triangle(starts, window, frequency, top_hz, depth, period, resolution):
    """Top time of the commanded triangle that fits the measured frequency best (least squares).

    The commanded shape and size are fixed; only the triangle's phase is taken from the run,
    because the logic starts it a few synchroniser cycles after the write.
    """
    starts = np.asarray(starts, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    _finite("frequency", starts, frequency)
    if starts.size < 16 or starts.size != frequency.size:
        raise MeasureError("too few frequency samples to place the triangle")
    if starts[-1] - starts[0] < 0.6 * period:
        raise MeasureError(f"{(starts[-1] - starts[0]) * 1e6:.1f} us of samples, too little of a {period * 1e6:.0f} us triangle")
    best = None
    for coarse in (True, False):
        if coarse:
            candidates = np.arange(0, period, period / 256)
        else:
            candidates = np.arange(best - period / 128, best + period / 128, resolution)
        errors = [np.mean((frequency - top_hz * (1 - depth * windowed_triangle(starts, window, top, period)))**2)
                  for top in candidates]
        best = float(candidates[int(np.argmin(errors))])
    return best % period


def fit_triangle(starts, window, frequency, top_time, period):
    """(top frequency, relative depth) of the triangle through the samples, phase given."""
    shape = windowed_triangle(starts, window, top_time, period)
    if np.ptp(shape) < 0.9:
        raise MeasureError("the samples do not span a triangle from top to bottom")
    design = np.column_stack([np.ones_like(shape), -shape])
    (top, drop), *_ = np.linalg.lstsq(design, np.asarray(frequency, dtype=float), rcond=None)
    return float(top), float(drop / top)


def tracking(starts, window, frequency, top_hz, depth, period, top_time):
    """Largest deviation of the measured frequency from the commanded triangle, in ppm, and where."""
    commanded = top_hz * (1 - depth * windowed_triangle(starts, window, top_time, period))
    error = (np.asarray(frequency, dtype=float) - commanded) / commanded * 1e6
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), float(np.asarray(starts)[worst]), error


def lowpass(samples, sample_hz, corner_hz=FILTER_HZ, level=None):
    """Fourth-order Butterworth low-pass (bilinear, corner prewarped), started settled at level (the first sample if none)."""
    samples = np.asarray(samples, dtype=float)
    _finite("filter input", samples)
    if samples.size == 0 or not 0 < corner_hz < sample_hz / 2:
        raise MeasureError(f"a low-pass at {corner_hz:.3g} Hz needs samples faster than {2 * corner_hz:.3g} Hz")
    warped = np.tan(np.pi * corner_hz / sample_hz)
    start = samples[0] if level is None else float(level)
    output = samples
    for quality in (1 / (2 * np.cos(np.pi / 8)), 1 / (2 * np.cos(3 * np.pi / 8))):
        norm = 1 / (1 + warped / quality + warped**2)
        b0 = warped**2 * norm
        b1, b2 = 2 * b0, b0
        a1 = 2 * (warped**2 - 1) * norm
        a2 = (1 - warped / quality + warped**2) * norm
        # transposed direct form II, states settled at the starting level
        state2 = (b2 - a2) * start
        state1 = (b1 - a1) * start + state2
        filtered = np.empty_like(output)
        for index, value in enumerate(output):
            result = b0 * value + state1
            state1 = b1 * value - a1 * result + state2
            state2 = b2 * value - a2 * result
            filtered[index] = result
        output = filtered
    return output


def filtered_tracking(starts, window, frequency, commanded, sample_hz=REFERENCE_HZ, corner_hz=FILTER_HZ):
    """Largest deviation from the commanded frequency after the low-pass, in ppm, and where.

    The error is filtered rather than the frequency, so the commanded triangle's own corners are
    not counted as deviation. The filter starts settled at the error's mean over its first
    1 / corner_hz, because starting on one sample would carry that sample's fast ripple in as a
    slow error.
    """
    commanded = np.asarray(commanded, dtype=float)
    error = (np.asarray(frequency, dtype=float) - commanded) / commanded * 1e6
    lead = max(1, int(round(sample_hz / corner_hz)))
    if error.size < 2 * lead:
        raise MeasureError(f"{error.size} samples, too few for a low-pass at {corner_hz:.3g} Hz")
    filtered = lowpass(error, sample_hz, corner_hz, float(np.mean(error[:lead])))
    worst = int(np.argmax(np.abs(filtered)))
    return float(abs(filtered[worst])), float(np.asarray(starts)[worst] + window / 2)


def lock_edge(times, levels, after):
    """Time of the clk_en rise after which it stays high, and the pulses before it.

    Returns (lock time, glitches before lock). A clk_en that is low at the end, or never rises
    after `after`, has no lock.
    """
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels)
    if times.size == 0 or times.size != levels.size:
        raise MeasureError("no clk_en events")
    if levels[-1] != 1:
        raise MeasureError("clk_en is low at the end of the run")
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == 1)]
    if levels[0] == 1:
        rises = np.concatenate([[times[0]], rises])
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasureError("clk_en never rises after the enable")
    return float(rises[-1]), int(rises.size - 1)


def falls_after(times, levels, instant):
    """Number of clk_en falls after an instant (a lost lock each)."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels)
    falls = times[1:][(levels[:-1] == 1) & (levels[1:] == 0)]
    return int(np.count_nonzero(falls > instant))
