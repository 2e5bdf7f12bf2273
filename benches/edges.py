"""Edge times and lock phase of a loop transient."""

import math
from pathlib import Path

import numpy as np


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
        if len(row) != len(columns) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(columns)} columns")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, columns.index(name.lower())] for name in ["time", *names]}


def rising_edges(time, value, level):
    """Times where value rises through level, interpolated linearly."""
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


def commanded_phase(modulus, mean_modulus, input_period):
    """Phase of each divider edge that the modulus sequence commands, zero mean over the sequence.

    The sigma-delta error sum(M - mean) equals a difference of bounded residues, so it has no mean
    of its own; the constant of the sum is taken from the whole sequence.
    """
    modulus = np.asarray(modulus, dtype=float)
    if modulus.size == 0:
        raise MeasureError("no modulus sequence")
    if np.any((modulus < 8) | (modulus > 31)):
        raise MeasureError(f"modulus outside 8 to 31: {sorted(set(modulus[(modulus < 8) | (modulus > 31)]))}")
    phase = np.cumsum(modulus - mean_modulus) * input_period
    return phase - phase.mean()


def lock_phase_error(reference, divided, modulus, mean_modulus, period, last=32):
    """Mean and rms of (divider edge - reference edge - commanded phase) over the last cycles, in seconds.

    modulus[k] is the division that ended at divided[k]. A positive mean means the divider is late.
    """
    if len(modulus) != len(divided):
        raise MeasureError(f"{len(modulus)} moduli for {len(divided)} divider edges")
    commanded = commanded_phase(modulus, mean_modulus, period / mean_modulus)
    pairs = pair_edges(reference, divided, period)
    if len(divided) < last:
        raise MeasureError(f"{len(divided)} divider edges, fewer than the {last} measured")
    residual = (pairs[:, 1] - pairs[:, 0] - commanded)[-last:]
    return float(residual.mean()), float(residual.std())
