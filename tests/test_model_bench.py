"""Known answers for the model bench's case measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, loop_model, measure  # noqa: E402

TOP = measure.commanded_top_hz()
DEPTH = measure.commanded_depth()
PERIOD = bench.TRIANGLE_PERIOD


def probes_from(frequency, stop, step=1e-9):
    """Tank phase probes of a run whose frequency follows frequency(t)."""
    time = np.arange(0, stop, step)
    rate = frequency(time)
    cycles = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * step)])
    return {"time": time, "v(xosc.phase)": cycles - bench.NOMINAL_HZ * time}


def bump(time, at, ppm, width=0.2e-6):
    return 1 + ppm * 1e-6 * np.exp(-((time - at) / width)**2)


def test_triangle_tracking_of_a_known_bump():
    print("bench: triangle from 2.4 us with a -70 ppm bump at 30 us")
    top_time = 2.4e-6
    probes = probes_from(lambda t: TOP * (1 - DEPTH * measure.triangle(t, top_time, PERIOD)) * bump(t, 30e-6, -70), 46e-6)
    found = bench.triangle_tracking(probes, 10e-6, 46e-6)
    assert found["track_ppm"] == pytest.approx(70, rel=0.1)
    assert found["worst_at_us"] == pytest.approx(30, abs=0.2)
    assert found["depth_pct"] == pytest.approx(DEPTH * 100, rel=1e-3)
    assert found["top_time_us"] == pytest.approx(top_time * 1e6, abs=0.02)


def test_triangle_tracking_of_a_shallow_spread():
    probes = probes_from(lambda t: TOP * (1 - 0.9 * DEPTH * measure.triangle(t, 0.0, PERIOD)), 46e-6)
    found = bench.triangle_tracking(probes, 10e-6, 46e-6)
    assert found["depth_pct"] == pytest.approx(0.9 * DEPTH * 100, rel=5e-3)
    assert found["track_ppm"] > 200


def spread_switched(t, top_time, held_from, restart):
    shape = np.where(t < held_from, measure.triangle(t, top_time, PERIOD), 0.0)
    shape = np.where(t >= restart, measure.triangle(t, restart, PERIOD), shape)
    return TOP * (1 - DEPTH * shape)


def test_spread_off_and_on_tracked_across_both_switches():
    print("bench: spreading held at the top from 32.4 us, restarted at 35 us, bump after the restart")
    top_time, off_time, on_time = 0.4e-6, 30e-6, 35e-6
    held_from = top_time + PERIOD
    clean = probes_from(lambda t: spread_switched(t, top_time, held_from, on_time), 44e-6)
    found = bench.spread_switch_tracking(clean, 3e-6, 44e-6, off_time, on_time)
    assert found["track_ppm"] < 5
    assert found["held_from_us"] == pytest.approx(held_from * 1e6, abs=0.02)
    assert found["restart_us"] == pytest.approx(on_time * 1e6, abs=0.02)
    bumped = probes_from(lambda t: spread_switched(t, top_time, held_from, on_time) * bump(t, 38e-6, 60), 44e-6)
    found = bench.spread_switch_tracking(bumped, 3e-6, 44e-6, off_time, on_time)
    assert found["track_ppm"] == pytest.approx(60, rel=0.1)


def test_spread_that_never_stops_is_caught():
    never_held = probes_from(lambda t: TOP * (1 - DEPTH * measure.triangle(t, 0.4e-6, PERIOD)), 44e-6)
    found = bench.spread_switch_tracking(never_held, 3e-6, 44e-6, 30e-6, 35e-6)
    assert found["track_ppm"] > 500


def fit_with_bands(low_ghz):
    return {"vco": {str(band): {"vctrl_v": [0.4, 2.1], "ghz": [low, low + 0.2]} for band, low in enumerate(low_ghz)}}


def test_foot_band_is_the_highest_low_end_that_holds_the_triangle():
    lows = [3.70, 3.60, 3.51, 3.45, 3.37, 3.30, 3.24, 3.18]
    assert bench.foot_band(fit_with_bands(lows)) == 3
    lows[3], lows[4] = 3.37, 3.45
    assert bench.foot_band(fit_with_bands(lows)) == 4
    with pytest.raises(measure.MeasureError):
        bench.foot_band(fit_with_bands([3.9] * 8))


def two_slope_curve(knee=1.25, low_slope=100e6, high_slope=200e6, at_knee=3.5e9):
    control = np.round(np.arange(0.4, 2.101, 0.05), 3)
    hertz = at_knee + np.where(control < knee, low_slope * (control - knee), high_slope * (control - knee))
    return {"vctrl_v": control.tolist(), "ghz": (hertz / 1e9).tolist()}


def test_edge_sits_at_the_window_end_moved_out_by_the_drift():
    print("bench: straight band, 145 MHz/V, 3.5 GHz at vmid 1.25 V, 50 mV of drift")
    curve = two_slope_curve(low_slope=145e6, high_slope=145e6)
    placed = bench.edge_placement(curve, 1.25, 0.05)
    half = 0.019 * 3.5e9 / 145e6
    scale, low, high, kvco = placed["low"]
    assert low == pytest.approx(1.25 - half - 0.05, abs=2e-3)
    assert scale * (3.5e9 + 145e6 * (low - 1.25)) == pytest.approx(TOP * (1 - DEPTH), rel=1e-5)
    assert (high - low) * 145e6 * scale == pytest.approx(TOP * DEPTH, rel=0.01)
    assert kvco == pytest.approx(145e6 * scale, rel=1e-3)
    scale, low, high, _ = placed["high"]
    assert high == pytest.approx(1.25 + half + 0.05, abs=2e-3)
    assert scale * (3.5e9 + 145e6 * (high - 1.25)) == pytest.approx(TOP, rel=1e-5)


def test_edge_takes_the_end_with_the_least_kvco():
    for low_slope, high_slope, flatter in ((120e6, 200e6, "low"), (200e6, 120e6, "high")):
        placed = bench.edge_placement(two_slope_curve(low_slope=low_slope, high_slope=high_slope), 1.25, 0.02)
        assert min(placed, key=lambda end: placed[end][3]) == flatter


def test_edge_off_the_control_range_fails():
    with pytest.raises(measure.MeasureError):
        bench.edge_placement(two_slope_curve(), 1.25, 0.6)


def test_rows_leave_the_foot_case_out():
    figures = {"cold_track_ppm": 70.0, "edge_track_ppm": 92.0, "drift_p125c_to_m40c_track_ppm": 80.0,
               "foot_track_ppm": 118.0, "cold_track_filtered_ppm": 20.0, "edge_track_filtered_ppm": 31.0,
               "foot_track_filtered_ppm": 60.0, "cold_lost_lock": 0, "edge_lost_lock": 0, "foot_lost_lock": 2}
    found = bench.row_figures(figures)
    assert found["track_error_ppm"] == 92.0
    assert found["track_filtered_ppm"] == 31.0
    assert found["lost_lock_count"] == 0
    figures["drift_p125c_to_m40c_lost_lock"] = 1
    assert bench.row_figures(figures)["track_error_ppm"] == bench.LOST_LOCK_PPM
    with pytest.raises(measure.MeasureError):
        bench.row_figures({"foot_track_ppm": 118.0})


def test_foot_joins_the_rows_only_inside_the_window_and_drift():
    print("bench: straight band, window 0.79 to 1.71 V, 50 mV of drift")
    fit = {"vmid_v": 1.25, "vco": {"1": two_slope_curve(low_slope=145e6, high_slope=145e6)}}
    low = 1.25 - 0.019 * 3.5e9 / 145e6
    assert bench.foot_reachable(fit, 1, low - 0.04, 0.05)
    assert not bench.foot_reachable(fit, 1, low - 0.06, 0.05)
    figures = {"cold_track_ppm": 70.0, "foot_track_ppm": 118.0, "cold_lost_lock": 0, "foot_lost_lock": 0}
    assert bench.row_figures(figures)["track_error_ppm"] == 70.0
    assert bench.row_figures(figures, bench.ROW_CASES + (bench.FOOT,))["track_error_ppm"] == 118.0


def test_locked_span_starts_at_lock():
    time = np.arange(0, 10e-6, 1e-9)
    vctrl = np.where(time < 3e-6, 1.25, 0.85 + 0.02 * np.sin(2 * np.pi * time / 2e-6))
    low, high = bench.locked_span({"time": time, "v(vctrl)": vctrl}, 3e-6, 10e-6)
    assert low == pytest.approx(0.83, abs=1e-4)
    assert high == pytest.approx(0.87, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        bench.locked_span({"time": time, "v(vctrl)": vctrl}, 11e-6, 12e-6)


def test_filtered_figure_sees_a_slow_error_and_not_a_fast_one():
    print("bench: 60 ppm error at 20 kHz, then 60 ppm at 5 MHz, through the 200 kHz low-pass")
    top_time = 2.4e-6
    clean = lambda t: TOP * (1 - DEPTH * measure.triangle(t, top_time, PERIOD))  # noqa: E731
    shape = lambda t: measure.triangle(t, top_time, PERIOD)  # noqa: E731
    slow = probes_from(lambda t: clean(t) * (1 + 60e-6 * np.sin(2 * np.pi * 20e3 * t)), 46e-6)
    assert bench.filtered_figure(slow, 5e-6, 46e-6, shape, TOP, DEPTH) == pytest.approx(60, abs=3)
    fast = probes_from(lambda t: clean(t) * (1 + 60e-6 * np.sin(2 * np.pi * 5e6 * t)), 46e-6)
    assert bench.filtered_figure(fast, 5e-6, 46e-6, shape, TOP, DEPTH) < 1


def test_lock_voltage_of_a_fitted_band():
    record = {"vco": {"4": {"vctrl_v": [0.4, 1.25, 2.1], "ghz": [3.40, 3.48, 3.56]}}}
    assert bench.lock_voltage(record, 4, 3.4825e9) == pytest.approx(1.2766, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        bench.lock_voltage(record, 4, 3.7e9)


def test_reference_events_are_in_time_order_with_the_reset():
    print("bench: reference from 0.5 ns, reset until 12 ns")
    lines = loop_model.reference_events(0.5e-9, 30e-9, 12e-9).splitlines()
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert lines[0] == "0 0s 1s 1s"
    assert "1.200000000000e-08 1s 0s 0s" in lines
    rising = [float(line.split()[0]) for line in lines if line.split()[1] == "1s"]
    assert rising[:2] == pytest.approx([0.5e-9, 8.5e-9], rel=1e-6, abs=0)
    with pytest.raises(loop_model.ModelError):
        loop_model.reference_events(0.5e-9, 30e-9, 0.0)


def test_reference_phase_step_delays_the_later_edges():
    print("bench: reference from 8 ns, 3.5 ns later from 30 ns on")
    lines = loop_model.reference_events(8e-9, 60e-9, 1e-9, shift=(30e-9, 3.5e-9)).splitlines()
    rising = [float(line.split()[0]) for line in lines if line.split()[1] == "1s"]
    assert rising[:5] == pytest.approx([8e-9, 16e-9, 24e-9, 35.5e-9, 43.5e-9], rel=0, abs=1e-15)
    for shift in ((4e-9, 1e-9), (30e-9, 4e-9), (30e-9, 0.0)):
        with pytest.raises(loop_model.ModelError):
            loop_model.reference_events(8e-9, 60e-9, 1e-9, shift=shift)


def test_raw_file_read_and_refused(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(vctrl)\tvoltage\nBinary:\n")
    body = np.array([[0.0, 1.2], [1e-9, 1.21], [2e-9, 1.22]], dtype="<f8").tobytes()
    raw = tmp_path / "run.raw"
    raw.write_bytes(header.encode() + body)
    found = loop_model.read_raw(raw, ["v(vctrl)"])
    assert found["v(vctrl)"] == pytest.approx([1.2, 1.21, 1.22])
    raw.write_bytes(header.encode() + body[:20])
    with pytest.raises(loop_model.ModelError):
        loop_model.read_raw(raw, ["v(vctrl)"])
    raw.write_bytes(header.encode() + body)
    with pytest.raises(loop_model.ModelError):
        loop_model.read_raw(raw, ["v(in)"])


def run_with_cases(monkeypatch, tmp_path, cold, edge, drifts, lost=(0, 0, 0, 0), recal=70.0, foot=118.0, foot_inside=False):
    """The bench's run at tt with every case replaced by the figures given."""
    monkeypatch.setattr(bench.fitting, "measure", lambda context: {"temp": 27.0, "up_lead_fc": 1.2, "down_lead_fc": -0.3})
    monkeypatch.setattr(bench, "case_cold", lambda loop: ({
        "cold_locked": 1, "cold_band": 4, "lock_time_us": 8.01, "cold_depth_pct": 0.501, "cold_track_ppm": cold,
        "cold_track_4cycle_ppm": 150.0, "cold_track_filtered_ppm": 20.0, "cold_lost_lock": lost[0]}, []))
    monkeypatch.setattr(bench, "case_edge", lambda loop, band, drift_v: (
        {"edge_track_ppm": edge, "edge_track_filtered_ppm": 21.0, "edge_lost_lock": lost[1]}, []))
    monkeypatch.setattr(bench, "case_recal", lambda loop: (
        {"recal_track_ppm": recal, "recal_track_filtered_ppm": 19.0, "recal_lost_lock": 0}, []))
    monkeypatch.setattr(bench, "case_foot", lambda loop: (
        {"foot_band": 1, "foot_bottom_vctrl_v": 0.45, "foot_track_ppm": foot, "foot_track_filtered_ppm": 45.0,
         "foot_lost_lock": 0}, []))
    monkeypatch.setattr(bench, "foot_reachable", lambda fit, band, bottom_v, drift_v: foot_inside)
    monkeypatch.setattr(bench, "nearest_band", lambda fit: 4)
    monkeypatch.setattr(bench, "calibration_band", lambda context, fit, near, temperature, name: 4)
    tracks = iter(zip(drifts, lost[2:]))

    def case_drift(loop, calibrated, calibrate_at, run_at, tag):
        track, losses = next(tracks)
        return {f"drift_{tag}_track_ppm": track, f"drift_{tag}_track_filtered_ppm": 18.0, f"drift_{tag}_lost_lock": losses,
                f"drift_{tag}_depth_pct": 0.49, f"drift_{tag}_moved_mv": 40.0}, []

    monkeypatch.setattr(bench, "case_drift", case_drift)
    monkeypatch.setattr(bench.loop_gain, "run", lambda context, fit, spans, apart: {
        "bw_min_mhz": 1.3, "bw_max_mhz": 2.0, "pm_min_deg": 63.0, "foot_bw_min_mhz": 0.65, "foot_bw_max_mhz": 1.05})
    monkeypatch.setattr(bench, "_optional", lambda name, context, fit: {})
    context = type("Context", (), {"corner": "tt", "folder": tmp_path})()
    return bench.run(context)


@pytest.mark.parametrize("cold, edge, drifts, worst", [
    (85.4, 117.7, (92.0, 101.3), 117.7),
    (117.7, 85.4, (92.0, 101.3), 117.7),
    (85.4, 92.0, (101.3, 117.7), 117.7),
    (85.4, 92.0, (117.7, 101.3), 117.7),
])
def test_tracking_row_is_the_worst_case(monkeypatch, tmp_path, cold, edge, drifts, worst):
    print(f"model bench: tracking row from cold {cold}, edge {edge} and drift {drifts} ppm is {worst} ppm")
    figures = run_with_cases(monkeypatch, tmp_path, cold, edge, drifts)
    assert figures["track_error_ppm"] == worst
    assert figures["lost_lock_count"] == 0
    assert figures["spread_depth_pct"] == 0.501
    assert figures["lock_time_us"] == 8.01


def test_tracking_row_of_a_lost_lock(monkeypatch, tmp_path):
    print("model bench: a drift case that loses lock sets the tracking row to a million ppm")
    figures = run_with_cases(monkeypatch, tmp_path, 85.4, 92.0, (70.0, 60.0), lost=(0, 0, 0, 1))
    assert figures["track_error_ppm"] == 1e6
    assert figures["lost_lock_count"] == 1
    figures = run_with_cases(monkeypatch, tmp_path, 85.4, 92.0, (70.0, 60.0), lost=(1, 0, 0, 0))
    assert figures["track_error_ppm"] == 1e6


def test_tracking_row_leaves_the_foot_out_below_the_window(monkeypatch, tmp_path):
    print("model bench: a foot case of 118 ppm below its band's window leaves the row at 92 ppm")
    figures = run_with_cases(monkeypatch, tmp_path, 85.4, 92.0, (70.0, 60.0))
    assert figures["track_error_ppm"] == 92.0
    assert figures["foot_in_rows"] == 0
    assert figures["foot_track_ppm"] == 118.0
    figures = run_with_cases(monkeypatch, tmp_path, 85.4, 92.0, (70.0, 60.0), foot_inside=True)
    assert figures["track_error_ppm"] == 118.0
    assert figures["foot_in_rows"] == 1


def test_tracking_row_holds_the_recalibration_case(monkeypatch, tmp_path):
    figures = run_with_cases(monkeypatch, tmp_path, 85.4, 92.0, (70.0, 60.0), recal=104.0)
    assert figures["track_error_ppm"] == 104.0
    assert figures["track_filtered_ppm"] == 21.0


def test_triangle_start_found_after_the_hold():
    print("bench: lock at 1.2 us, top held until 5.3 us, triangle from there")
    locked, begin = 1.2e-6, 5.3e-6
    shape = lambda t: np.where(t < begin, 0.0, measure.triangle(t, begin, PERIOD))  # noqa: E731
    probes = probes_from(lambda t: TOP * (1 - DEPTH * shape(t)), 20e-6)
    assert bench.triangle_start(probes, locked, 20e-6) == pytest.approx(begin, rel=0, abs=10e-9)
    found = bench.triangle_tracking(probes_from(lambda t: TOP * (1 - DEPTH * shape(t)), 46e-6), begin, 46e-6)
    assert found["track_ppm"] < 5
    assert found["top_time_us"] == pytest.approx(begin * 1e6, abs=0.02)


def test_preset_writes_strap_ssc_before_the_enable():
    writes = bench.preset_writes(3)
    straps = {address: data for cycle, address, data in writes if cycle == 0}
    assert straps[bench.SSC] == 2000 << 20 | 587
    assert straps[bench.CTRL] & bench.ENABLE
    assert all(address != bench.SSC for cycle, address, _ in writes if cycle > 0)


def listing(*changes):
    return np.array([instant for instant, _ in changes]), np.array([level for _, level in changes])


def test_recalibration_seen_after_the_step():
    print("bench: lock at 8.03 us in band 3, lost at 20.05 us with cal raised, locked again at 27.06 us")
    events = {"clk_en_d": listing((0.0, 0), (8.029e-6, 1), (20.049e-6, 0), (27.057e-6, 1)),
              "cal_d": listing((0.0, 0), (1e-9, 1), (7.477e-6, 0), (20.049e-6, 1), (26.433e-6, 0)),
              "band0_d": listing((0.0, 0), (5.349e-6, 1), (20.065e-6, 0), (24.305e-6, 1)),
              "band1_d": listing((0.0, 0), (3.229e-6, 1), (20.065e-6, 0), (22.185e-6, 1)),
              "band2_d": listing((0.0, 0), (3.229e-6, 0), (20.065e-6, 1), (22.185e-6, 0))}
    first, band = bench.recalibration(events, 20e-6)
    assert first == pytest.approx(8.029e-6, rel=0, abs=1e-12)
    assert band == 3
    held = dict(events, cal_d=listing((0.0, 0), (1e-9, 1), (7.477e-6, 0)))
    with pytest.raises(measure.MeasureError):
        bench.recalibration(held, 20e-6)
    kept = dict(events, clk_en_d=listing((0.0, 0), (8.029e-6, 1)))
    with pytest.raises(measure.MeasureError):
        bench.recalibration(kept, 20e-6)


def test_frequency_windows_end_inside_the_run():
    print("bench: windows from 14.273 us to a run that ends at 57 us")
    probes = probes_from(lambda t: np.full(t.size, TOP), 57e-6 + 1e-9)
    probes = {name: column[probes["time"] <= 57e-6] for name, column in probes.items()}
    for cycles in (1, 4, 8):
        starts, window, frequency = bench.frequency_samples(probes, 14.27305e-6, 57e-6, cycles=cycles)
        assert starts[-1] + window < 57e-6
        assert starts[-1] + window > 57e-6 - 8.5e-9
        assert frequency == pytest.approx(np.full(frequency.size, TOP), rel=1e-9)


@pytest.mark.parametrize("up, down", [(1.2, -3.0), (3.0, -1.2), (-3.0, 1.2)])
def test_lead_figures_take_the_larger_side(up, down):
    print("model: the larger lead charge of either side, whatever its sign")
    found = bench.lead_figures({"up_lead_fc": up, "down_lead_fc": down})
    assert found["pump_lead_max_fc"] == pytest.approx(3.0, abs=1e-9)
    assert found["pump_up_lead_fc"] == pytest.approx(up, abs=1e-9)
    assert found["pump_down_lead_fc"] == pytest.approx(down, abs=1e-9)


@pytest.mark.parametrize("fit", [{"up_lead_fc": 1.0}, {"up_lead_fc": "x", "down_lead_fc": 1.0},
                                 {"up_lead_fc": float("nan"), "down_lead_fc": 1.0}])
def test_lead_figures_refuse_a_garbled_fit(fit):
    with pytest.raises(measure.MeasureError):
        bench.lead_figures(fit)
