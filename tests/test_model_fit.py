"""Known answers for the block fit behind the model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, oscillator  # noqa: E402

GRID = 1e-12
VDD = 1.2


def square(time, pulses):
    level = np.zeros_like(time)
    for start, width in pulses:
        level[(time >= start) & (time < start + width)] = 1.0
    return level


def pump_wave(up_current, down_current, gain_positive, gain_negative, reset=175e-12, leads=((0, 1e-10), (0, 1e-10))):
    """Held-node current of a pump driven as the pump run drives it, with (charge, time) leads for up and down."""
    pulses = fit.pump_pulses(reset)
    stop = fit.PUMP_START + len(fit.PUMP_ROWS) * fit.PUMP_SLOT
    time = np.arange(0, stop, GRID)
    code = sum(np.abs(fit.pin_rest(f"dac{bit}") - square(time, pulses[f"dac{bit}"])) * 2**bit for bit in range(6)) - 20
    strobe = square(time, pulses["strobe"])
    lsb = (up_current + down_current) / 2 / 16
    dac = strobe * code * lsb * np.where(code < 0, gain_negative, gain_positive)
    up, down = square(time, pulses["up"]), square(time, pulses["dn"])
    current = up_current * up - down_current * down - dac
    for leading, (charge, lead_time) in zip((up * (1 - down), down * (1 - up)), leads):
        share = np.zeros_like(time)
        for k in range(1, len(time)):
            share[k] = share[k - 1] + GRID * (leading[k] - share[k - 1]) / lead_time if leading[k] else 0.0
        current += charge / lead_time * np.clip(leading - share, 0, None) * (leading > 0)
    return {"time": time, "i(econtrol)": current, "v(vmid)": np.full_like(time, 1.25)}, reset


def test_pump_fit_known_currents_and_gains():
    print("fit: pump of 240 uA up, 260 uA down, DAC gain 0.9 positive and 1.1 negative")
    wave, reset = pump_wave(240e-6, 260e-6, 0.9, 1.1)
    found = fit.pump_fit(wave)
    assert found["icp_up_ua"] == pytest.approx(240, rel=5e-3)
    assert found["icp_down_ua"] == pytest.approx(260, rel=5e-3)
    assert found["dac_gain_positive"] == pytest.approx(0.9, rel=0.01)
    assert found["dac_gain_negative"] == pytest.approx(1.1, rel=0.01)
    assert found["dac_codes"]["-16"] == pytest.approx(-17.6, rel=0.01)
    assert found["reset_charge_fc"] == pytest.approx(-20e-6 * reset * 1e15, abs=0.1)


def test_pump_fit_lead_charges():
    print("fit: a pulse leading up carries 10 fC more over 100 ps, leading down 4 fC less over 35 ps")
    wave, _ = pump_wave(250e-6, 250e-6, 1.0, 1.0, leads=((10e-15, 100e-12), (-4e-15, 35e-12)))
    found = fit.pump_fit(wave)
    assert found["icp_up_ua"] == pytest.approx(250, rel=5e-3)
    assert found["up_lead_fc"] == pytest.approx(10, abs=0.6)
    assert found["up_lead_ps"] == pytest.approx(100, abs=10)
    assert found["down_lead_fc"] == pytest.approx(-4, abs=0.6)
    assert found["down_lead_ps"] == pytest.approx(35, abs=5)
    plain = fit.pump_fit(pump_wave(250e-6, 250e-6, 1.0, 1.0)[0])
    assert abs(plain["up_lead_fc"]) < 0.3 and abs(plain["down_lead_fc"]) < 0.3


def test_pump_pins_carry_the_unit_count():
    print("fit: pump run pins rest at 20 units and carry 36 and 4 for codes 16 and -16")
    pulses = fit.pump_pulses(175e-12)
    assert [fit.pin_rest(f"dac{bit}") for bit in range(6)] == [0, 0, 1, 0, 1, 0]
    assert fit.pin_rest("up") == 0 and fit.pin_rest("strobe") == 0

    def word(instant):
        return sum((fit.pin_rest(f"dac{bit}") ^ int(square(np.array([instant]), pulses[f"dac{bit}"])[0])) << bit
                   for bit in range(6))

    middle = {code: fit.PUMP_START + k * fit.PUMP_SLOT + fit.PUMP_PULSE_AT + fit.INPUT_PERIOD / 2
              for k, (_, _, code) in enumerate(fit.PUMP_ROWS) if code in (16, -16)}
    assert word(middle[16]) == 36
    assert word(middle[-16]) == 4
    assert word(fit.PUMP_START + fit.PUMP_PULSE_AT) == 20
    assert word(middle[16] + fit.PUMP_SLOT / 2) == 20


def test_pump_fit_swapped_currents():
    wave, _ = pump_wave(260e-6, 240e-6, 1.0, 1.0)
    found = fit.pump_fit(wave)
    assert found["icp_up_ua"] > found["icp_down_ua"]
    assert found["dac_gain"] == pytest.approx(1.0, rel=0.01)


def test_pump_fit_refuses_a_reversed_pump():
    wave, _ = pump_wave(250e-6, 250e-6, 1.0, 1.0)
    wave["i(econtrol)"] = -wave["i(econtrol)"]
    with pytest.raises(fit.FitError):
        fit.pump_fit(wave)


def detector_wave(reference_delay, divider_delay, reset, window):
    """Ideal detector outputs for the detector run's rows."""
    rows = fit.DETECTOR_ROWS
    stop = fit.REFERENCE_START + len(rows) * fit.REFERENCE_PERIOD
    time = np.arange(0, stop, GRID)
    reference_pulses, divider_pulses, up_pulses, down_pulses, flags = [], [], [], [], []
    for k, late in enumerate(rows):
        edge = fit.REFERENCE_START + k * fit.REFERENCE_PERIOD
        divided = edge + late * 1e-9
        reference_pulses.append((edge, fit.REFERENCE_PERIOD / 2))
        divider_pulses.append((divided, fit.REFERENCE_PERIOD / 2))
        up_rise, down_rise = edge + reference_delay, divided + divider_delay
        clear = max(up_rise, down_rise) + reset
        up_pulses.append((up_rise, clear - up_rise))
        down_pulses.append((down_rise, clear - down_rise))
        if abs(late) * 1e-9 > window:
            flags.append((edge + fit.REFERENCE_PERIOD / 2, fit.REFERENCE_PERIOD))
    return {"time": time, "v(ref_source)": VDD * square(time, reference_pulses),
            "v(fdiv_source)": VDD * square(time, divider_pulses), "v(up)": VDD * square(time, up_pulses),
            "v(dn)": VDD * square(time, down_pulses), "v(outside)": VDD * square(time, flags)}


def test_detector_fit_known_delays():
    print("fit: detector with 230 ps and 250 ps delays, 170 ps reset, 1.3 ns window")
    found = fit.detector_fit(detector_wave(230e-12, 250e-12, 170e-12, 1.3e-9), VDD)
    assert found["pfd_delay_ps"] == pytest.approx(230, abs=2)
    assert found["pfd_fdiv_delay_ps"] == pytest.approx(250, abs=2)
    assert found["pfd_reset_ps"] == pytest.approx(170, abs=3)
    assert found["pfd_window_ps"] == pytest.approx(1350, abs=1)


def test_detector_fit_swapped_delays():
    found = fit.detector_fit(detector_wave(250e-12, 230e-12, 170e-12, 1.0e-9), VDD)
    assert found["pfd_delay_ps"] == pytest.approx(250, abs=2)
    assert found["pfd_fdiv_delay_ps"] == pytest.approx(230, abs=2)
    assert found["pfd_window_ps"] == pytest.approx(1050, abs=1)


def test_detector_fit_without_a_window_fails():
    with pytest.raises(fit.FitError):
        fit.detector_fit(detector_wave(230e-12, 230e-12, 170e-12, 3e-9), VDD)


def test_read_table_refuses_garbled_files(tmp_path):
    table = tmp_path / "run.txt"
    table.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 2\n2e-9 3\n")
    found = fit.read_table(table, ["v(a)"])
    assert list(found["v(a)"]) == [1, 2, 3]
    table.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(fit.FitError):
        fit.read_table(table, ["v(a)"])
    with pytest.raises(fit.FitError):
        fit.read_table(table, ["v(b)"])
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "missing.txt", ["v(a)"])


def test_printed_values():
    text = "point3_ghz = 3.481160000e+00\npoint3_vmid = 1.249e+00\n"
    assert fit._printed(text, "point3_ghz") == pytest.approx(3.48116)
    with pytest.raises(fit.FitError):
        fit._printed(text, "point4_ghz")


def test_hermite_passes_through_the_points_and_keeps_the_slope_outside():
    print("oscillator: tuning curve through eight points")
    control = np.array([0.4, 0.7, 0.95, 1.15, 1.35, 1.55, 1.8, 2.1])
    hertz = 3.3e9 + 1.3e8 * control + 2e7 * np.sin(3 * control)
    assert oscillator.hermite(control, hertz, control) == pytest.approx(hertz, rel=1e-12)
    slopes = oscillator.hermite_slopes(control, hertz)
    assert oscillator.hermite(control, hertz, [0.3])[0] == pytest.approx(hertz[0] - 0.1 * slopes[0], rel=1e-12)
    middle = oscillator.hermite(control, hertz, [1.25])[0]
    assert hertz[3] < middle < hertz[4]


def test_band_curves_refuse_a_falling_band():
    control = [0.4, 1.25, 2.1]
    good = {"vctrl_v": control, "ghz": [3.4, 3.5, 3.6]}
    bad = {"vctrl_v": control, "ghz": [3.6, 3.5, 3.4]}
    record = {"vco": {str(band): good for band in range(8)}, "varactor_pf": 1.4, "vdd": 1.2}
    assert len(oscillator.band_curves(record)) == 8
    record["vco"]["5"] = bad
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_curves(record)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_curves({"vco": {}})


def test_band_curves_fill_the_bands_not_given_from_the_first():
    print("fit: bands 1 and 4 measured; 0, 2, 3, 5, 6 and 7 run on band 1's curve")
    control = [0.4, 1.25, 2.1]
    record = {"vco": {"1": {"vctrl_v": control, "ghz": [3.4, 3.5, 3.6]}, "4": {"vctrl_v": control, "ghz": [3.2, 3.3, 3.4]}}}
    curves = oscillator.band_curves(record, [1, 4])
    assert sorted(curves) == list(range(8))
    assert curves[4][1][0] / 1e6 == pytest.approx(3200, abs=1e-6)
    for band in (0, 1, 2, 3, 5, 6, 7):
        assert curves[band][1][0] / 1e6 == pytest.approx(3400, abs=1e-6)
    reversed_order = oscillator.band_curves(record, [4, 1])
    assert reversed_order[0][1][0] / 1e6 == pytest.approx(3200, abs=1e-6)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_curves(record, [1, 9])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_curves(record, [2])


class Corner:
    """Stand-in run context: a corner, supplies and a folder, and no simulator."""

    def __init__(self, folder):
        self.corner = "slow"
        self.avdd = 2.375
        self.vdd = 1.14
        self.folder = folder


def tank_rows(asked):
    """Oscillator rows of a tank whose bands sit 60 MHz apart, 3.30 GHz in band 0 at 1.2 V, 150 MHz/V."""
    def measure(context, points, name="oscillator", temperature=None):
        asked.append((name, list(points)))
        return [(3.30 + 0.06 * band + 0.15 * (control - 1.2), 1.19, 0.33 if band == fit.LOAD_BAND else None)
                for band, control in points]
    return measure


@pytest.mark.parametrize("target, band, start_bands, counts", [
    (3.4825, 3, (), [8, 8, 8]), (3.54, 4, (), [8, 8]), (3.4825, 3, (0, 4), [16, 8, 8]), (3.30, 0, (0, 4), [16, 8])])
def test_oscillator_fit_measures_only_the_loops_bands(tmp_path, monkeypatch, target, band, start_bands, counts):
    print(f"fit: oscillator alone for {target} GHz, band {band} nearest at vmid, start bands {start_bands}")
    asked = []
    monkeypatch.setattr(fit, "oscillator_points", tank_rows(asked))
    record, chosen = fit.oscillator_fit(Corner(tmp_path), lambda at_vmid: min(at_vmid, key=lambda b: abs(at_vmid[b] - target)),
                                        start_bands)
    assert chosen == band
    assert set(record["vco"]) == {str(fit.LOAD_BAND), str(band), *map(str, start_bands)}
    assert record["vmid_v"] == pytest.approx(1.19, abs=1e-12)
    assert record["varactor_pf"] == pytest.approx(0.33, abs=1e-12)
    assert record["vco"][str(band)]["ghz"][0] == pytest.approx(3.30 + 0.06 * band - 0.12, abs=1e-12)
    assert "icp_up_ua" not in record and "pfd_delay_ps" not in record
    assert [len(points) for _, points in asked] == counts
    assert all(control == pytest.approx(1.19, abs=1e-12) for _, control in asked[1][1])
    assert (tmp_path / "fit.json").is_file()


def test_oscillator_fit_refuses_a_band_it_cannot_reach(tmp_path, monkeypatch):
    print("fit: a band choice outside the eight bands fails")
    monkeypatch.setattr(fit, "oscillator_points", tank_rows([]))
    for wrong in (9, -1, None):
        with pytest.raises(fit.FitError):
            fit.oscillator_fit(Corner(tmp_path), lambda at_vmid: wrong)
