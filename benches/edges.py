"""Edge times and lock phase of a loop transient."""

import math
from pathlib import Path

import numpy as np

# The DAC pins carry the pump's unit count, code + DAC_OFFSET, unsigned, dac5 the top bit.
DAC_OFFSET = 20
DAC_BITS = 6

# The pins change this long after the fdiv pin's edge, the earliest arrival of the routed logic at
# the fast corner (python3 benches/flow.py, 2026-12-21 20:15 UTC, 0.471 to 0.548 ns at fast and
# 1.061 to 1.231 ns at slow).
DAC_PIN_TIME = 0.47e-9


class MeasureError(Exception):
    """A waveform or sequence that can't give the figure asked for."""


def read_waveform(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    columns = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(columns)} columns")
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, columns.index(name.lower())] for name in ["time", *names]}


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise MeasureError(f"{name}: a value that is not finite")


def rising_edges(time, value, level):
    """Times where value rises through level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasureError(f"{time.size} times for {value.size} values")
    _finite("waveform", time, value)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def pair_edges(reference, divided, period):
    """(reference, divided) pairs, each divided edge with the reference edge nearest it.

    A divider edge more than half a period from every reference edge, or two divider edges on
    one reference edge, or a reference edge skipped between two divider edges, is a slip.
    """
    if len(reference) == 0 or len(divided) == 0:
        raise MeasureError("no edges to pair")
    _finite("edges", reference, divided)
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    nearest = np.array([np.argmin(np.abs(reference - edge)) for edge in divided])
    far = np.abs(reference[nearest] - divided) >= period / 2
    if np.any(far):
        raise MeasureError(f"divider edge {np.nonzero(far)[0][0]} lies over half a period from every reference edge")
    steps = np.diff(nearest)
    if np.any(steps != 1):
        raise MeasureError(f"the loop slipped a cycle at divider edge {np.nonzero(steps != 1)[0][0] + 1}")
    return np.column_stack([reference[nearest], divided])


def levels_at(time, value, instants, threshold):
    """Logic level (0 or 1) of a waveform at each instant."""
    return (np.interp(instants, time, value) > threshold).astype(int)


def moduli(bits, weights=(1, 2, 4, 8, 16)):
    """Modulus from sampled bit columns, least significant first."""
    return sum(weight * np.asarray(column) for weight, column in zip(weights, bits))


def _checked_moduli(modulus):
    modulus = np.asarray(modulus, dtype=float)
    if modulus.size == 0:
        raise MeasureError("no modulus sequence")
    _finite("moduli", modulus)
    if np.any((modulus < 8) | (modulus > 31)):
        raise MeasureError(f"modulus outside 8 to 31: {sorted(set(modulus[(modulus < 8) | (modulus > 31)]))}")
    return modulus


def mash_phase(modulus, mean_modulus, input_period):
    """Phase of each divider edge that the modulus sequence commands, from zero before the first interval."""
    return np.cumsum(_checked_moduli(modulus) - mean_modulus) * input_period


def commanded_phase(modulus, mean_modulus, input_period):
    """Phase of each divider edge that the modulus sequence commands, zero mean over the sequence.

    The sigma-delta error sum(M - mean) equals a difference of bounded residues, so it has no mean
    of its own; the constant of the sum is taken from the whole sequence.
    """
    phase = mash_phase(modulus, mean_modulus, input_period)
    return phase - phase.mean()


def check_mean_modulus(modulus, mean_modulus):
    """Mean of the moduli, which a MASH 1-1 holds within 2 over the cycle count of its set value."""
    modulus = _checked_moduli(modulus)
    mean = float(modulus.mean())
    if abs(mean - mean_modulus) > 2.0 / modulus.size:
        raise MeasureError(f"{modulus.size} moduli average {mean:.4f}, not {mean_modulus}")
    return mean


def phase_residual(reference, divided, modulus, mean_modulus, period):
    """Divider edge less reference edge less commanded phase, for each divider edge, in seconds.

    modulus[k] is the division that ended at divided[k]. A positive value means the divider is late.
    """
    if len(modulus) != len(divided):
        raise MeasureError(f"{len(modulus)} moduli for {len(divided)} divider edges")
    commanded = commanded_phase(modulus, mean_modulus, period / mean_modulus)
    pairs = pair_edges(reference, divided, period)
    return pairs[:, 1] - pairs[:, 0] - commanded


def window_figures(residual, last=32):
    """Mean, rms and drift of the residual over its last cycles, in its own unit.

    The drift is the mean of the second half of the window less that of the first half.
    """
    residual = np.asarray(residual, dtype=float)
    _finite("residual", residual)
    if last < 2 or last % 2:
        raise MeasureError(f"a window of {last} cycles can't be halved")
    if residual.size < last:
        raise MeasureError(f"{residual.size} cycles, fewer than the {last} measured")
    window = residual[-last:]
    half = last // 2
    return float(window.mean()), float(window.std()), float(window[half:].mean() - window[:half].mean())


def flatness(residual, last=32, group=8):
    """Largest difference between the means of the groups of cycles in the window, in its own unit."""
    residual = np.asarray(residual, dtype=float)
    _finite("residual", residual)
    if group < 1 or last % group or last < 2 * group:
        raise MeasureError(f"a window of {last} cycles can't be cut into groups of {group}")
    if residual.size < last:
        raise MeasureError(f"{residual.size} cycles, fewer than the {last} measured")
    means = residual[-last:].reshape(-1, group).mean(axis=1)
    return float(means.max() - means.min())


def lock_phase_error(reference, divided, modulus, mean_modulus, period, last=32):
    """Mean and rms of the phase residual over the last cycles, in seconds."""
    residual = phase_residual(reference, divided, modulus, mean_modulus, period)
    mean, rms, _ = window_figures(residual, last)
    return mean, rms


def mean_power(time, currents, supplies, start, end):
    """Mean power drawn from the supplies between two instants.

    ngspice gives a voltage source's current into its positive node, so a supply that delivers
    power shows a negative current. A mean that comes out negative means a swapped sign.
    """
    time = np.asarray(time, dtype=float)
    if len(currents) != len(supplies):
        raise MeasureError(f"{len(currents)} currents for {len(supplies)} supplies")
    _finite("supply currents", time, *currents)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2 or end <= start:
        raise MeasureError("fewer than two points in the power window")
    power = -sum(volts * np.asarray(current, dtype=float)[inside] for volts, current in zip(supplies, currents))
    span = time[inside][-1] - time[inside][0]
    mean = float(np.trapezoid(power, time[inside]) / span)
    if mean <= 0:
        raise MeasureError(f"the supplies take in {-mean * 1e3:.3f} mW, so a current sign is swapped")
    return mean


def correction_errors(residual, vctrl_start, vctrl_end, gain_sign=1.0):
    """Reasons why a short run started off lock corrected with the wrong sign; empty if it did not.

    residual holds the phase error less the commanded phase at each divider edge from the first,
    positive when the divider is late. The correction is right when the last residual lies nearer
    zero than the first, on the same side or across by less than the start, and vctrl moved in the
    direction that speeds the oscillator up for a late divider (gain_sign is the sign of the
    oscillator's gain). A constant in the residual, such as the MASH's offset, shifts both ends
    alike, so the test uses the change.
    """
    residual = np.asarray(residual, dtype=float)
    _finite("residual", residual, [vctrl_start, vctrl_end, gain_sign])
    if residual.size < 2:
        raise MeasureError("fewer than two divider edges in the run")
    if gain_sign == 0:
        raise MeasureError("an oscillator gain of no sign")
    start = residual[0]
    if start == 0:
        raise MeasureError("a run started with no phase error")
    change = residual[-1] - start
    reasons = []
    if change * np.sign(start) >= 0:
        reasons.append(f"the phase error went from {start * 1e12:.1f} ps to {residual[-1] * 1e12:.1f} ps")
    elif abs(change) >= 2 * abs(start):
        reasons.append(f"the phase error overshot from {start * 1e12:.1f} ps to {residual[-1] * 1e12:.1f} ps")
    if (vctrl_end - vctrl_start) * np.sign(start) * np.sign(gain_sign) <= 0:
        reasons.append(f"vctrl moved {(vctrl_end - vctrl_start) * 1e3:+.2f} mV for a divider {'late' if start > 0 else 'early'}")
    return reasons


def dac_word(code):
    """Unit count on the DAC pins for a signed code."""
    word = int(code) + DAC_OFFSET
    if int(code) != code or not 0 <= word < 1 << DAC_BITS:
        raise MeasureError(f"DAC code {code} does not fit the pins")
    return word


def dac_codes(bits):
    """Signed DAC codes from sampled pin columns, least significant first, dac5 last."""
    if len(bits) != DAC_BITS:
        raise MeasureError(f"{len(bits)} DAC pin columns, expected {DAC_BITS}")
    if len({len(np.atleast_1d(column)) for column in bits}) != 1:
        raise MeasureError("DAC pin columns of unequal length")
    return moduli(bits, weights=[1 << bit for bit in range(DAC_BITS)]) - DAC_OFFSET


def cycle_charges(time, charge, reference, divided, lead=2.5e-9):
    """Net charge of each cycle, between instants a little before the earlier of each cycle's two edges.

    The filter's stored charge only moves while the pump conducts, so each difference holds one
    cycle's detector pulses and the DAC strobe that ends at its divider edge, whatever the filter's
    own time constants do in between.
    """
    _finite("charge", time, charge, reference, divided)
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size != divided.size or reference.size < 2:
        raise MeasureError(f"{reference.size} reference and {divided.size} divider edges to pair")
    instants = np.minimum(reference, divided) - lead
    time = np.asarray(time, dtype=float)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("a cycle boundary lies outside the waveform")
    return np.diff(np.interp(instants, time, np.asarray(charge, dtype=float)))


def charge_left(charges, residual, codes, input_period, least=6):
    """Charge each cycle leaves beside its phase residual, as an offset and a slope per code step.

    A least-squares fit of charge = icp * residual + offset + slope * code gives the pump current
    from the cycles themselves; offset and slope come back as shares of that current's LSB charge
    (icp times a sixteenth of the input period).
    """
    charges = np.asarray(charges, dtype=float)
    residual = np.asarray(residual, dtype=float)
    codes = np.asarray(codes, dtype=float)
    _finite("charge fit", charges, residual, codes)
    if not charges.size == residual.size == codes.size:
        raise MeasureError(f"{charges.size} charges, {residual.size} residuals and {codes.size} codes")
    if charges.size < least:
        raise MeasureError(f"{charges.size} cycles, fewer than the {least} a fit needs")
    columns = np.column_stack([residual, np.ones_like(residual), codes])
    if np.linalg.matrix_rank(columns) < 3:
        raise MeasureError("the residuals and codes do not vary enough to separate the terms")
    (icp, offset, slope), *_ = np.linalg.lstsq(columns, charges, rcond=None)
    if icp <= 0:
        raise MeasureError(f"the cycles give a pump current of {icp * 1e6:.1f} uA, not a positive one")
    lsb = icp * input_period / 16
    return {"offset_lsb": float(offset / lsb), "slope_lsb": float(slope / lsb), "icp_a": float(icp)}


def code_offset(phase, codes, input_period, gain, spread_lsb=2.5):
    """Constant to take from the cumulative modulus phase so that it matches the DAC codes.

    Each DAC code is the first difference of the truncated second-stage residue, scaled by 16 and the
    trim gain, so it gives the MASH's commanded phase to within one LSB (input period / 16 / gain) on
    each edge. A spread over spread_lsb LSB means that codes and moduli are out of step.
    """
    phase = np.asarray(phase, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if phase.shape != codes.shape or phase.size == 0:
        raise MeasureError(f"{phase.size} phases for {codes.size} codes")
    _finite("codes", phase, codes)
    lsb = input_period / 16 / gain
    difference = phase - codes * lsb
    if np.ptp(difference) > spread_lsb * lsb:
        raise MeasureError(f"DAC codes and moduli disagree by {np.ptp(difference) / lsb:.1f} LSB")
    return float(difference.mean())


def modulator_phase(modulus, codes, mean_modulus, input_period, gain, latest_start=8):
    """Commanded phase at each divider edge from the moduli, anchored by the DAC codes, and the
    edge from which the moduli command it (None when the run starts with the MASH already going).

    modulus[k] ends at edge k + 1 and codes[k] is latched for the interval that ends at edge k, so
    there is one more code than moduli. A MASH that starts from zero residues commands no phase
    before its first interval, so its start is the first edge from which the moduli's running
    phase stays within one LSB of the codes with no constant, and moduli before that start, held
    while the modulator waits, command nothing. A run that starts with the MASH already going takes
    its constant from the codes.
    """
    modulus = _checked_moduli(modulus)
    codes = np.asarray(codes, dtype=float)
    if codes.size != modulus.size + 1:
        raise MeasureError(f"{codes.size} codes for {modulus.size} moduli")
    _finite("codes", codes)
    lsb = input_period / 16 / gain
    steps = (modulus - mean_modulus) * input_period
    for start in range(min(latest_start, modulus.size)):
        phase = np.concatenate([np.zeros(start + 1), np.cumsum(steps[start:])])
        if np.all(codes[:start + 1] == 0) and np.all(np.abs(phase - codes * lsb) < 1.02 * lsb):
            return phase, start
    phase = np.concatenate([[0.0], np.cumsum(steps)])
    return phase - code_offset(phase, codes, input_period, gain, spread_lsb=2.0), None


def commanded_from_codes(modulus, codes, mean_modulus, input_period, gain, latest_start=8):
    """Commanded phase at each divider edge, from the moduli, anchored by the DAC codes."""
    return modulator_phase(modulus, codes, mean_modulus, input_period, gain, latest_start)[0]
