"""Known answers for the loop's edge measurement."""

from pathlib import Path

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
    ("time v(fdiv)\n0 0\n1e-12 nan\n2e-12 0.2\n", "not finite"),
    ("time v(fdiv)\n0 0\n1e-12 inf\n", "not finite"),
    ("time v(fdiv)\n0 0\n", "fewer than two rows"),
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


def test_nan_rows_file_fails():
    print("edges: the stored case with NaN rows fails")
    path = Path(__file__).parent / "cases" / "loop_nan_rows.txt"
    with pytest.raises(edges.MeasureError, match="not finite"):
        edges.read_waveform(path, ["v(xts.xpfd.clkd)"])


def test_short_rows_file_fails():
    print("edges: the stored case with a short row fails")
    path = Path(__file__).parent / "cases" / "loop_short_row.txt"
    with pytest.raises(edges.MeasureError, match="values for"):
        edges.read_waveform(path, ["v(xts.xpfd.clkd)"])


def test_nan_edges_fail():
    print("edges: NaN in a waveform or an edge list fails")
    time = np.linspace(0, 1e-9, 11)
    value = np.linspace(0, 1.2, 11)
    value[4] = np.nan
    with pytest.raises(edges.MeasureError, match="not finite"):
        edges.rising_edges(time, value, 0.6)
    with pytest.raises(edges.MeasureError):
        edges.rising_edges(time[:-1], value, 0.6)
    reference, divided, modulus = edge_train(0.0)
    divided[7] = np.nan
    with pytest.raises(edges.MeasureError, match="not finite"):
        edges.lock_phase_error(reference, divided, modulus, MEAN_MODULUS, PERIOD)


@pytest.mark.parametrize("cut", [1, -1])
def test_inconsistent_counts_fail(cut):
    print(f"edges: moduli and divider edges of unequal count ({cut:+d})")
    reference, divided, modulus = edge_train(0.0)
    modulus = modulus[:-1] if cut < 0 else np.append(modulus, 14)
    with pytest.raises(edges.MeasureError, match="moduli for"):
        edges.lock_phase_error(reference, divided, modulus, MEAN_MODULUS, PERIOD)


def test_window_last_not_first():
    print("edges: the window is the last cycles, and drift is second half less first")
    residual = np.concatenate([np.full(40, 90.0), np.full(16, 10.0), np.full(16, 4.0)])
    mean, rms, drift = edges.window_figures(residual, 32)
    assert mean == pytest.approx(7.0)
    assert drift == pytest.approx(-6.0)
    assert rms == pytest.approx(3.0)
    mean, _, drift = edges.window_figures(residual[::-1], 32)
    assert mean == pytest.approx(90.0)
    assert drift == pytest.approx(0.0)
    with pytest.raises(edges.MeasureError):
        edges.window_figures(residual[:20], 32)
    with pytest.raises(edges.MeasureError):
        edges.window_figures(residual, 31)


def test_flatness_of_groups():
    print("edges: flatness is the spread of the four group means, last cycles only")
    # V-shaped window: halves agree, groups do not
    window = np.concatenate([np.full(8, 115.0), np.full(8, 67.0), np.full(8, 67.0), np.full(8, 115.0)])
    residual = np.concatenate([np.full(20, 400.0), window])
    _, _, drift = edges.window_figures(residual, 32)
    assert drift == 0.0
    assert edges.flatness(residual, 32) == 48.0
    assert edges.flatness(residual[::-1][:32], 32) == 48.0
    assert edges.flatness(np.concatenate([window, np.full(32, 3.0)]), 32) == 0.0
    ramp = np.arange(32.0)
    assert edges.flatness(ramp, 32) == 24.0
    assert edges.flatness(-ramp, 32) == 24.0
    with pytest.raises(edges.MeasureError):
        edges.flatness(ramp[:31], 32)
    with pytest.raises(edges.MeasureError):
        edges.flatness(ramp, 30)
    with pytest.raises(edges.MeasureError):
        edges.flatness(np.append(ramp, np.nan), 32)


def test_mean_power():
    print("edges: power from supply currents, sign and window")
    time = np.linspace(0, 10e-9, 101)
    avdd = np.where(time < 5e-9, -20e-3, -8e-3)
    dvdd = np.full_like(time, -2e-3)
    power = edges.mean_power(time, [avdd, dvdd], [2.5, 1.2], 5e-9, 10e-9)
    assert power == pytest.approx(2.5 * 8e-3 + 1.2 * 2e-3, rel=1e-9)
    power = edges.mean_power(time, [avdd, dvdd], [2.5, 1.2], 0, 4.9e-9)
    assert power == pytest.approx(2.5 * 20e-3 + 1.2 * 2e-3, rel=1e-9)
    with pytest.raises(edges.MeasureError, match="swapped"):
        edges.mean_power(time, [-avdd, -dvdd], [2.5, 1.2], 5e-9, 10e-9)
    with pytest.raises(edges.MeasureError):
        edges.mean_power(time, [avdd], [2.5, 1.2], 5e-9, 10e-9)


def test_dac_codes_and_offset():
    print("edges: signed codes from the unit count and the constant they give the modulus phase")
    # unit counts 25, 20, 17, 37 and 3: codes 5, 0, -3, 17 and -17
    columns = [[1, 0, 1, 1, 1], [0, 0, 0, 0, 1], [0, 1, 0, 1, 0], [1, 0, 0, 0, 0], [1, 1, 1, 0, 0], [0, 0, 0, 1, 0]]
    assert list(edges.dac_codes(columns)) == [5, 0, -3, 17, -17]
    assert [edges.dac_word(code) for code in (5, 0, -3, 17, -17)] == [25, 20, 17, 37, 3]
    assert edges.DAC_OFFSET == 20
    with pytest.raises(edges.MeasureError):
        edges.dac_codes(columns[:5])
    with pytest.raises(edges.MeasureError):
        edges.dac_codes(columns[:5] + [[0, 0]])
    for outside in (-21, 44, 0.5):
        with pytest.raises(edges.MeasureError):
            edges.dac_word(outside)
    lsb = INPUT_PERIOD / 16
    codes = np.array([3, -2, 5, 0, -7])
    phase = codes * lsb + 40e-12
    assert edges.code_offset(phase, codes, INPUT_PERIOD, 1.0) == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert edges.code_offset(phase, codes, INPUT_PERIOD * 2, 2.0) == pytest.approx(40e-12, rel=1e-6, abs=0)
    phase[2] += 4 * lsb
    with pytest.raises(edges.MeasureError, match="disagree"):
        edges.code_offset(phase, codes, INPUT_PERIOD, 1.0)
    with pytest.raises(edges.MeasureError):
        edges.code_offset(phase[:-1], codes, INPUT_PERIOD, 1.0)


def test_cycle_charges_hold_each_cycles_pulses():
    print("edges: net charge of each cycle, boundaries before the earlier edge")
    time = np.linspace(0, 40e-9, 40001)
    reference = np.array([8e-9, 16e-9, 24e-9, 32e-9])
    divided = reference + np.array([0.3e-9, -0.2e-9, 0.1e-9, 0.0])
    kicks = [(8.1e-9, 30e-15), (15.7e-9, -12e-15), (24.2e-9, 5e-15)]
    charge = sum(np.where(time >= at, size, 0.0) for at, size in kicks)
    found = edges.cycle_charges(time, charge, reference, divided)
    assert list(np.round(found * 1e15, 6)) == [30.0, -12.0, 5.0]
    backwards = edges.cycle_charges(time, -charge, reference, divided)
    assert list(np.round(backwards * 1e15, 6)) == [-30.0, 12.0, -5.0]
    with pytest.raises(edges.MeasureError):
        edges.cycle_charges(time, charge, reference, divided[:-1])
    with pytest.raises(edges.MeasureError):
        edges.cycle_charges(time, charge, reference + 20e-9, divided + 20e-9)
    with pytest.raises(edges.MeasureError):
        edges.cycle_charges(time, np.full_like(time, np.nan), reference, divided)


def test_charge_left_separates_residual_and_code():
    print("edges: offset and slope of the charge left, in LSB of the fitted pump current")
    input_period = 8e-9 / 13.93
    icp = 230e-6
    lsb = icp * input_period / 16
    residual = np.array([300, 210, 140, 90, 55, 30, -300, -190, -120, -70, -40, -20]) * 1e-12
    codes = np.array([-14, 2, 3, 5, -7, 11, -3, 8, -12, 0, 6, -5])
    charges = icp * residual + 0.4 * lsb + 0.02 * lsb * codes
    left = edges.charge_left(charges, residual, codes, input_period)
    assert left["icp_a"] * 1e6 == pytest.approx(230.0, abs=1e-6)
    assert left["offset_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert left["slope_lsb"] == pytest.approx(0.02, abs=1e-9)
    flipped = edges.charge_left(icp * residual - 0.4 * lsb - 0.02 * lsb * codes, residual, codes, input_period)
    assert flipped["offset_lsb"] == pytest.approx(-0.4, abs=1e-9)
    assert flipped["slope_lsb"] == pytest.approx(-0.02, abs=1e-9)
    with pytest.raises(edges.MeasureError):
        edges.charge_left(-charges, residual, codes, input_period)
    with pytest.raises(edges.MeasureError):
        edges.charge_left(charges[:5], residual[:5], codes[:5], input_period)
    with pytest.raises(edges.MeasureError):
        edges.charge_left(charges, residual, np.zeros_like(codes), input_period)
    with pytest.raises(edges.MeasureError):
        edges.charge_left(charges, residual[:-1], codes, input_period)
