"""Known answers for the model loop's figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop_model, measure  # noqa: E402

PERIOD = 32e-6
STEP = 8e-9
WINDOW = 32e-9


def triangle_run(top_hz, depth, top_time, bump_ppm=0.0, bump_at=None, span=40e-6, start=2e-6):
    """Samples of a commanded triangle, with an optional Gaussian bump of frequency error."""
    starts = np.arange(start, start + span, STEP)
    shape = measure.windowed_triangle(starts, WINDOW, top_time, PERIOD)
    frequency = top_hz * (1 - depth * shape)
    if bump_at is not None:
        frequency *= 1 + bump_ppm * 1e-6 * np.exp(-((starts - bump_at) / 0.2e-6)**2)
    return starts, frequency


def test_window_frequency_of_a_known_ramp():
    print("measure: frequency ramp from 3.5 GHz at 1 MHz/us")
    time = np.linspace(0, 2e-6, 20001)
    slope = 1e6 / 1e-6
    cycles = 3.5e9 * time + 0.5 * slope * time**2
    starts = np.array([0.1e-6, 1.0e-6, 1.5e-6])
    found = measure.window_frequency(time, cycles, starts, 32e-9)
    expected = 3.5e9 + slope * (starts + 16e-9)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found[2] - found[0] == pytest.approx(1.4e6, rel=1e-3)


def test_window_frequency_refuses_windows_outside_the_run():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_frequency(time, 3.5e9 * time, np.array([0.99e-6]), 32e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_frequency(time, np.full(101, np.nan), np.array([0.1e-6]), 32e-9)


def test_triangle_shape():
    assert measure.triangle([0.0, 8e-6, 16e-6, 24e-6, 32e-6], 0.0, PERIOD) == pytest.approx([0, 0.5, 1, 0.5, 0])
    assert measure.triangle([5e-6], 5e-6, PERIOD) == pytest.approx([0])


def test_commanded_depth_and_top():
    assert measure.commanded_depth() * 100 == pytest.approx(0.49983, abs=1e-4)
    assert measure.commanded_top_hz() == pytest.approx(3.5e9)


@pytest.mark.parametrize("bump_ppm", [80.0, -80.0])
def test_tracking_of_a_known_deviation(bump_ppm):
    print(f"measure: triangle with a {bump_ppm:+.0f} ppm bump at 20 us")
    top, depth, top_time = 3.5e9, measure.commanded_depth(), 7.3e-6
    starts, frequency = triangle_run(top, depth, top_time, bump_ppm, 20e-6)
    aligned = measure.align_triangle(starts, WINDOW, frequency, top, depth, PERIOD, STEP)
    assert aligned == pytest.approx(top_time, abs=2 * STEP)
    worst, at, error = measure.tracking(starts, WINDOW, frequency, top, depth, PERIOD, aligned)
    assert worst == pytest.approx(abs(bump_ppm), rel=0.05)
    assert at == pytest.approx(20e-6, abs=0.1e-6)
    assert np.sign(error[np.argmax(np.abs(error))]) == np.sign(bump_ppm)


def test_tracking_picks_the_larger_of_two_bumps_in_either_order():
    top, depth = 3.5e9, measure.commanded_depth()
    for first, second in ((40.0, -90.0), (-90.0, 40.0)):
        starts, frequency = triangle_run(top, depth, 3e-6)
        frequency *= (1 + first * 1e-6 * np.exp(-((starts - 10e-6) / 0.2e-6)**2)
                      + second * 1e-6 * np.exp(-((starts - 30e-6) / 0.2e-6)**2))
        worst, _, _ = measure.tracking(starts, WINDOW, frequency, top, depth, PERIOD, 3e-6)
        assert worst == pytest.approx(90.0, rel=0.05)


def test_fit_triangle_finds_a_shallow_depth():
    print("measure: triangle of 0.45 % depth")
    starts, frequency = triangle_run(3.49e9, 0.0045, 11e-6)
    top, depth = measure.fit_triangle(starts, WINDOW, frequency, 11e-6, PERIOD)
    assert depth * 100 == pytest.approx(0.45, rel=1e-3)
    assert top == pytest.approx(3.49e9, rel=1e-7)


def test_triangle_needs_enough_samples():
    starts, frequency = triangle_run(3.5e9, 0.005, 0.0, span=10e-6)
    with pytest.raises(measure.MeasureError):
        measure.align_triangle(starts, WINDOW, frequency, 3.5e9, 0.005, PERIOD, STEP)
    with pytest.raises(measure.MeasureError):
        measure.fit_triangle(starts[:100], WINDOW, frequency[:100], 0.0, PERIOD)


def test_lock_time_from_a_known_clk_en_edge():
    print("measure: clk_en rising at 9.5 us after one glitch")
    times = np.array([0.0, 3e-6, 3.1e-6, 9.5e-6])
    levels = np.array([0, 1, 0, 1])
    locked, glitches = measure.lock_edge(times, levels, 1e-6)
    assert locked == pytest.approx(9.5e-6)
    assert glitches == 1
    assert measure.falls_after(times, levels, locked) == 0
    locked, glitches = measure.lock_edge(np.array([0.0, 12e-6]), np.array([0, 1]), 1e-6)
    assert (locked, glitches) == (pytest.approx(12e-6), 0)


def test_lock_time_fails_without_a_lock():
    with pytest.raises(measure.MeasureError):
        measure.lock_edge(np.array([0.0, 3e-6, 4e-6]), np.array([0, 1, 0]), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_edge(np.array([]), np.array([]), 0.0)


def test_lost_lock_counts_falls_after_lock():
    times = np.array([0.0, 5e-6, 20e-6, 21e-6])
    levels = np.array([0, 1, 0, 1])
    assert measure.falls_after(times, levels, 5e-6) == 1


def test_register_word_layout():
    assert loop_model.register_word(1, 0x00, 0x3) == "000001_00_00000003"
    assert loop_model.register_word(3750, 0x0C, 0x7D00024B) == "000EA6_0C_7D00024B"
    with pytest.raises(loop_model.ModelError):
        loop_model.register_word(1 << 24, 0, 0)


def test_event_listing_read_and_refused(tmp_path):
    listing = tmp_path / "fdiv.txt"
    listing.write_text("\n**** Results Data ****\n\nTime or Step\nfdiv_d\n\n\n0.000000000e+00    0s\n8.1e-09    1s\n1.2e-08    0s\n")
    times, levels = loop_model.read_events(listing)
    assert list(levels) == [0, 1, 0]
    assert loop_model.rising(times, levels) == pytest.approx([8.1e-9], rel=1e-6, abs=0)
    listing.write_text("0.0 0s\n1e-9 Uu\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_events(listing)
    with pytest.raises(loop_model.ModelError):
        loop_model.read_events(tmp_path / "missing.txt")


def test_lowpass_corner_and_slope():
    print("measure: fourth-order low-pass at 200 kHz, sampled at 125 MHz")
    rate = 125e6
    time = np.arange(0, 200e-6, 1 / rate)
    for tone, gain in ((10e3, 1.0), (200e3, 2**-0.5), (2e6, 1e-4)):
        passed = measure.lowpass(np.sin(2 * np.pi * tone * time), rate)
        tail = passed[time > 100e-6]
        assert np.max(np.abs(tail)) == pytest.approx(gain, rel=0.03)
    assert measure.lowpass(np.full(100, 42.0), rate) == pytest.approx(np.full(100, 42.0), rel=0, abs=1e-9)


def test_lowpass_refuses_a_corner_past_half_the_rate():
    with pytest.raises(measure.MeasureError):
        measure.lowpass(np.zeros(10), 125e6, 70e6)
    with pytest.raises(measure.MeasureError):
        measure.lowpass(np.array([0.0, np.nan]), 125e6)


def test_filtered_tracking_of_a_held_step():
    print("measure: 50 ppm step of frequency error, filtered")
    starts = np.arange(0, 40e-6, 8e-9)
    commanded = np.full(starts.size, 3.5e9)
    frequency = commanded * (1 + 50e-6 * (starts >= 10e-6))
    worst, at = measure.filtered_tracking(starts, 8e-9, frequency, commanded)
    # a fourth-order Butterworth overshoots a step by about 10.8%
    assert worst == pytest.approx(55.4, abs=0.3)
    assert 10e-6 < at < 20e-6
