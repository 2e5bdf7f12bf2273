"""Known answers for the loop's edge measurement."""

import numpy as np
import pytest

from benches import edges

PERIOD = 8e-9
MEAN_MODULUS = 13.93
INPUT_PERIOD = PERIOD / MEAN_MODULUS


def mash_sequence(fraction, cycles):
    """Moduli and second-stage residues of a plain MASH 1-1 started from zero."""
    first = second = 0.0
    carry_before = 0
    moduli, residues = [], [0.0]
    for _ in range(cycles):
        first += fraction
        carry_one = int(first >= 1)
        first -= carry_one
        second += first
        carry_two = int(second >= 1)
        second -= carry_two
        moduli.append(13 + carry_one + carry_two - carry_before)
        residues.append(second)
        carry_before = carry_two
    return np.array(moduli), np.array(residues)


def edge_train(offset, cycles=160, scale=1.0):
    """Reference and divider edges of a locked loop whose divider lags by offset."""
    modulus, residue = mash_sequence(MEAN_MODULUS - 13, cycles)
    reference = 20e-9 + PERIOD * np.arange(cycles)
    divided = reference + offset + scale * INPUT_PERIOD * (residue[:-1] - residue[1:])
    return reference, divided, modulus


def square_wave(edges_at, high, step=5e-12, end=None):
    """A 0/1.2 V waveform, rising at each edge and high for the given time, with 40 ps ramps."""
    end = end or edges_at[-1] + 10e-9
    time = np.arange(0, end, step)
    value = np.zeros_like(time)
    for edge in edges_at:
        value = np.maximum(value, np.clip((time - edge + 20e-12) / 40e-12, 0, 1) * np.clip((edge + high + 20e-12 - time) / 40e-12, 0, 1))
    return time, 1.2 * value


def test_mash_identity():
    print("edges: MASH phase is a bounded residue difference")
    modulus, residue = mash_sequence(0.93, 400)
    assert set(modulus) <= {12, 13, 14, 15}
    assert np.allclose(np.cumsum(modulus - MEAN_MODULUS), residue[:-1] - residue[1:], atol=1e-9)


@pytest.mark.parametrize("offset", [50e-12, -50e-12, 300e-12])
def test_known_offset(offset):
    print(f"edges: divider lags by {offset * 1e12:.0f} ps")
    reference, divided, modulus = edge_train(offset)
    mean, rms = edges.lock_phase_error(reference, divided, modulus, MEAN_MODULUS, PERIOD)
    assert mean == pytest.approx(offset, abs=4e-12)
    assert rms < 1e-13


def test_wrong_scale_shows():
    print("edges: a divider phase of twice the command leaves a residue")
    reference, divided, modulus = edge_train(50e-12, scale=2.0)
    _, rms = edges.lock_phase_error(reference, divided, modulus, MEAN_MODULUS, PERIOD)
    assert rms > 100e-12


def test_shifted_modulus_shows():
    print("edges: moduli one cycle out of step leave a residue")
    reference, divided, modulus = edge_train(0.0)
    _, rms = edges.lock_phase_error(reference, divided, np.roll(modulus, 1), MEAN_MODULUS, PERIOD)
    assert rms > 100e-12


def test_edges_from_waveform():
    print("edges: rising edges of a sampled waveform, not falling ones")
    reference, divided, modulus = edge_train(-120e-12, cycles=40)
    time, ref_wave = square_wave(reference, 4e-9)
    _, div_wave = square_wave(divided, 1.1e-9, end=time[-1] + 5e-12)
    found_ref = edges.rising_edges(time, ref_wave, 0.6)
    found_div = edges.rising_edges(time, div_wave, 0.6)
    assert np.allclose(found_ref, reference, atol=1e-13)
    assert np.allclose(found_div, divided, atol=1e-13)
    mean, _ = edges.lock_phase_error(found_ref, found_div, modulus, MEAN_MODULUS, PERIOD, last=32)
    assert mean == pytest.approx(-120e-12, abs=15e-12)


def test_moduli_from_bits():
    print("edges: modulus bits, least significant first")
    bits = [[1, 0], [0, 0], [1, 1], [1, 1], [0, 0]]
    assert list(edges.moduli(bits)) == [13, 12]


def test_too_few_edges_fails():
    print("edges: fewer edges than measured is an error")
    reference, divided, modulus = edge_train(0.0, cycles=20)
    with pytest.raises(edges.MeasureError):
        edges.lock_phase_error(reference, divided, modulus, MEAN_MODULUS, PERIOD)


def test_unpaired_edge_fails():
    print("edges: a divider edge far from every reference edge is an error")
    reference, divided, modulus = edge_train(0.0)
    divided[50] += PERIOD / 2
    with pytest.raises(edges.MeasureError):
        edges.lock_phase_error(reference, divided, modulus, MEAN_MODULUS, PERIOD)


def test_missing_file_fails(tmp_path):
    print("edges: a missing waveform file is an error")
    with pytest.raises(edges.MeasureError, match="no waveform"):
        edges.read_waveform(tmp_path / "none.txt", ["v(ref)"])


@pytest.mark.parametrize("text, message", [
    ("", "names no time"),
    ("time v(ref)\n0 0\n1e-12 0.1\n", "no column"),
    ("time v(fdiv)\n0 0\n1e-12 zz\n", "not a row of numbers"),
    ("time v(fdiv)\n0 0\n1e-12\n", "values for"),
    ("time v(fdiv)\n0 0\n0 0.1\n", "does not increase"),
])
def test_garbled_file_fails(tmp_path, text, message):
    print(f"edges: garbled file ({message})")
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(edges.MeasureError, match=message):
        edges.read_waveform(path, ["v(fdiv)"])


def test_waveform_read(tmp_path):
    print("edges: a well-formed file reads back")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(fdiv)\n 0 0\n 1e-12 1.2\n")
    columns = edges.read_waveform(path, ["v(fdiv)"])
    assert list(columns["v(fdiv)"]) == [0, 1.2]
