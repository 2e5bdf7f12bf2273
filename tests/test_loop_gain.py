"""Known answers for the loop gain, bandwidth and margin."""

import numpy as np
import pytest

from benches.ngspice import SimulationError
from model import loop_gain

FREQUENCY = np.logspace(4, 9, 2001)
DIVISION = 28.0
KVCO = 145e6


def zero_filter(frequency, resistance, capacitance):
    """R in series with C, the second-order loop's filter."""
    return resistance + 1 / (2j * np.pi * frequency * capacitance)


def second_order(crossover_hz, margin_deg, resistance=7e3):
    """Pump current and C that put a second-order loop's crossover and margin where asked."""
    omega = 2 * np.pi * crossover_hz
    capacitance = np.tan(np.radians(margin_deg)) / (omega * resistance)
    impedance = abs(zero_filter(crossover_hz, resistance, capacitance))
    icp = omega * DIVISION / (impedance * KVCO)
    return icp, capacitance


def test_second_order_crossover_and_margin():
    print("loop gain: second-order loop, 1.5 MHz and 60 degrees")
    icp, capacitance = second_order(1.5e6, 60.0)
    gain = loop_gain.loop_gain(FREQUENCY, icp, zero_filter(FREQUENCY, 7e3, capacitance), KVCO, DIVISION, delay_s=0)
    unity, margin = loop_gain.crossover(FREQUENCY, gain)
    assert unity == pytest.approx(1.5e6, rel=2e-3)
    assert margin == pytest.approx(60.0, abs=0.2)


def test_filter_resistor_alone():
    print("loop gain: 250 uA into 7 kohm, 145 MHz/V, N = 28")
    impedance = np.full(len(FREQUENCY), 7e3 + 0j)
    unity, margin = loop_gain.crossover(FREQUENCY, loop_gain.loop_gain(FREQUENCY, 250e-6, impedance, KVCO, DIVISION))
    assert unity == pytest.approx(1.4423e6, rel=2e-3)
    assert margin == pytest.approx(90.0 - 360 * 1.4423e6 * 4e-9, abs=0.2)


def test_pump_current_scales_crossover():
    print("loop gain: twice the pump current, about twice the crossover")
    icp, capacitance = second_order(1.0e6, 85.0)
    impedance = zero_filter(FREQUENCY, 7e3, capacitance)
    low, _ = loop_gain.crossover(FREQUENCY, loop_gain.loop_gain(FREQUENCY, icp, impedance, KVCO, DIVISION, delay_s=0))
    high, _ = loop_gain.crossover(FREQUENCY, loop_gain.loop_gain(FREQUENCY, 2 * icp, impedance, KVCO, DIVISION, delay_s=0))
    assert low == pytest.approx(1.0e6, rel=2e-3)
    assert high == pytest.approx(2.0e6, rel=0.02)


def test_detector_delay_takes_margin():
    print("loop gain: half a reference period of delay")
    icp, capacitance = second_order(1.5e6, 60.0)
    impedance = zero_filter(FREQUENCY, 7e3, capacitance)
    unity, margin = loop_gain.crossover(FREQUENCY, loop_gain.loop_gain(FREQUENCY, icp, impedance, KVCO, DIVISION))
    assert unity == pytest.approx(1.5e6, rel=2e-3)
    assert margin == pytest.approx(60.0 - 360 * 1.5e6 * 4e-9, abs=0.2)


def test_crossover_needs_a_fall_through_unity():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.crossover(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))
    with pytest.raises(loop_gain.LoopError):
        loop_gain.crossover(FREQUENCY, np.full(len(FREQUENCY), np.nan + 0j))


def linear_fit(slopes=(145e6, 145e6), knee=1.25):
    """Fit record with two-slope tuning curves, 3.5 GHz at vmid in every band."""
    control = np.round(np.arange(0.4, 2.101, 0.05), 3)
    hertz = 3.5e9 + np.where(control < knee, slopes[0] * (control - knee), slopes[1] * (control - knee))
    curve = {"vctrl_v": control.tolist(), "ghz": (hertz / 1e9).tolist()}
    return {"vmid_v": 1.25, "icp_up_ua": 260.0, "icp_down_ua": 240.0, "vco": {str(b): curve for b in range(8)}}


def test_window_spans_the_band_frequency():
    print("loop gain: lock window of a straight tuning curve")
    voltages, kvco, centre = loop_gain.window_points(linear_fit(), 3)
    half = 0.019 * 3.5e9 / 145e6
    assert centre == pytest.approx(3.5e9)
    assert voltages.min() == pytest.approx(1.25 - half, abs=1e-6)
    assert voltages.max() == pytest.approx(1.25 + half, abs=1e-6)
    assert np.allclose(kvco, 145e6, rtol=1e-6)


def test_window_sees_both_slopes_at_a_knee():
    for slopes in ((100e6, 180e6), (180e6, 100e6)):
        _, kvco, _ = loop_gain.window_points(linear_fit(slopes), 0)
        assert kvco.min() == pytest.approx(100e6, rel=1e-6)
        assert kvco.max() == pytest.approx(180e6, rel=1e-6)


def test_pump_current_is_the_mean():
    assert loop_gain.pump_current(linear_fit()) == pytest.approx(250e-6)


def test_lock_point_by_interpolation():
    fit = linear_fit()
    fit["vco"]["5"] = {"vctrl_v": [0.4, 1.25, 2.1], "ghz": [3.3, 3.4825, 3.6]}
    band, control, kvco = loop_gain.lock_point(fit, 3.4825e9)
    assert band == 5
    assert control == pytest.approx(1.25, abs=1e-6)
    assert kvco == pytest.approx(0.1175e9 / 0.85, rel=1e-6)


def test_worst_over_bands_in_both_orders():
    low = {"bw_mhz": [0.9, 1.2], "pm_deg": [61.0, 58.0], "kvco_mhz_per_v": np.array([100.0])}
    high = {"bw_mhz": [1.4, 2.0], "pm_deg": [55.0, 63.0], "kvco_mhz_per_v": np.array([170.0])}
    for per_band in ({0: low, 1: high}, {0: high, 1: low}):
        figures = loop_gain.summarise(per_band)
        assert figures["bw_min_mhz"] == 0.9
        assert figures["bw_max_mhz"] == 2.0
        assert figures["pm_min_deg"] == 55.0


def test_span_points_cover_a_visited_range():
    print("loop gain: a case's range across the knee of a two-slope curve")
    fit = linear_fit((100e6, 180e6))
    voltages, kvco = loop_gain.span_points(fit, 2, 0.8, 1.6)
    assert voltages.min() == pytest.approx(0.8)
    assert voltages.max() == pytest.approx(1.6)
    assert kvco[0] == pytest.approx(100e6, rel=1e-6)
    assert kvco[-1] == pytest.approx(180e6, rel=1e-6)
    # the model's curve rounds the knee, so the slope there lies between the two, within 1%
    assert kvco.min() > 0.99 * 100e6 and kvco.max() < 1.01 * 180e6
    _, below = loop_gain.span_points(fit, 2, 0.6, 1.0)
    assert below == pytest.approx(np.full(below.size, 100e6), rel=1e-6)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.span_points(linear_fit(), 2, 0.3, 1.0)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.span_points(linear_fit(), 2, 1.2, 1.1)


def test_worst_over_bands_and_cases():
    window = {"bw_mhz": [1.2, 1.6], "pm_deg": [61.0, 62.0], "kvco_mhz_per_v": np.array([140.0])}
    case = {"bw_mhz": [0.95, 1.3], "pm_deg": [59.0, 60.0], "kvco_mhz_per_v": np.array([110.0])}
    figures = loop_gain.summarise({0: window}, {"edge": case, "drift-m40c_to_p125c": window})
    assert figures["bw_min_mhz"] == 0.95
    assert figures["bw_max_mhz"] == 1.6
    assert figures["pm_min_deg"] == 59.0
    assert figures["edge_bw_min_mhz"] == 0.95
    assert figures["drift_m40c_to_p125c_bw_max_mhz"] == 1.6
    assert loop_gain.summarise({0: window})["bw_min_mhz"] == 1.2


def test_missing_or_garbled_fit_fails():
    fit = linear_fit()
    del fit["vco"]["2"]
    with pytest.raises(loop_gain.LoopError):
        loop_gain.window_points(fit, 2)
    fit = linear_fit()
    fit["vco"]["1"] = {"vctrl_v": [0.4, 1.0, 2.1], "ghz": [3.4, float("nan"), 3.6]}
    with pytest.raises(loop_gain.LoopError):
        loop_gain.window_points(fit, 1)
    fit = linear_fit()
    fit["vco"]["1"] = {"vctrl_v": [0.4, 1.0, 2.1], "ghz": [3.6, 3.5, 3.4]}
    with pytest.raises(loop_gain.LoopError):
        loop_gain.window_points(fit, 1)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.pump_current({"icp_up_ua": 250.0})


def test_garbled_impedance_file_fails(tmp_path):
    path = tmp_path / "impedance_0.txt"
    path.write_text("1e4 7000\n2e4 7000\n")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_impedance(path)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_impedance(tmp_path / "missing.txt")


def test_filter_points_must_sit_where_asked():
    loop_gain.check_levels("point0_vctrl_v = 1.2500\npoint1_vctrl_v = 0.9000\n", [1.25, 0.9])
    with pytest.raises(loop_gain.LoopError):
        loop_gain.check_levels("point0_vctrl_v = 0.6250\npoint1_vctrl_v = 0.9000\n", [1.25, 0.9])
    with pytest.raises(loop_gain.LoopError):
        loop_gain.check_levels("point0_vctrl_v = 1.2500\n", [1.25, 0.9])


BIAS_FILE = """* Intermediate Transient Solution
* Circuit: * loop filter bias point
.ic v(avdd) = 2.625
.ic v(tank_p) = 2.62261
.ic v(xvco.base_p) = 2.1342
.ic v(xvco.xqp.s1) = 3.2e-10
.ic v(xvco.shifted) = 0.4123
.ic v(vctrl) = 1.3
.ic v(in) = 1.3
.ic v(xlf.zero) = 1.3
.ic v(hold) = 1.3
.ic v(xdiv2.master_p) = 2.45824
"""


def test_nodeset_keeps_block_nodes_only(tmp_path):
    path = tmp_path / "bias.ic"
    path.write_text(BIAS_FILE)
    assert loop_gain.read_nodeset(path) == {"avdd": 2.625, "tank_p": 2.62261, "xvco.base_p": 2.1342,
                                             "xdiv2.master_p": 2.45824}


def test_missing_or_garbled_bias_file_fails(tmp_path):
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_nodeset(tmp_path / "missing.ic")
    path = tmp_path / "bias.ic"
    path.write_text(BIAS_FILE.replace(".ic v(tank_p) = 2.62261", ".ic v(tank_p) = high"))
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_nodeset(path)
    path.write_text(".ic v(avdd) = 2.625\n.ic v(vctrl) = 1.3\n")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_nodeset(path)


def test_deck_presets_nodes_and_has_no_transient_fallback():
    deck = loop_gain.filter_deck([1.2, 1.3], nodeset={"tank_p": 2.5, "xvco.base_p": 2.0})
    assert ".nodeset v(tank_p)=2.5\n.nodeset v(xvco.base_p)=2\n" in deck
    assert "\noptran 1 1 1 0 1u 0\n" in deck
    assert deck.count("\nop\n") == 2
    assert "wrnodev" not in deck
    assert "wrnodev bias.ic" in loop_gain.filter_deck([1.2], bias_file="bias.ic")


class StuckContext:
    """Stands in for benches.ngspice.Context: writes the bias file, then its filter run times out."""

    def __init__(self, folder):
        self.folder = folder
        self.minutes = []

    def run(self, name, title, body, minutes=90):
        self.minutes.append(minutes)
        if "wrnodev" in body:
            (self.folder / "bias.ic").write_text(BIAS_FILE)
            return "point0_vctrl_v = 1.25\n", 0.7
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes")


def test_filter_run_times_out_within_minutes(tmp_path):
    context = StuckContext(tmp_path)
    with pytest.raises(SimulationError):
        loop_gain.filter_impedance(context, np.array([1.2, 1.25, 1.3]))
    assert len(context.minutes) == 2
    assert all(0 < minutes <= 10 for minutes in context.minutes)
