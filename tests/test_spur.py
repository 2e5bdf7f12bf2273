"""Known answers for the reference spur measurement."""

import math

import numpy as np
import pytest

from benches import spur

REFERENCE_HZ = 125e6


def uneven_grid(stop, step=20e-12, seed=7):
    """Time points with steps between 0.2 and 1.8 times step, as a transient leaves them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(2 * stop / step)) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def control_voltage(time, amplitude, second=0.0, drift=0.0, phase=0.7):
    """A control voltage with a tone at the reference, a second harmonic and a slow drift."""
    return (1.2 + amplitude * np.sin(2 * np.pi * REFERENCE_HZ * time + phase)
            + second * np.cos(4 * np.pi * REFERENCE_HZ * time) + drift * time / 1e-6)


def test_tone_of_known_amplitude():
    print("spur: 1 mV tone with a 0.3 mV second harmonic and a 20 mV/us drift")
    time = uneven_grid(400e-9)
    value = control_voltage(time, 1e-3, second=0.3e-3, drift=20e-3)
    amplitudes = spur.harmonic_amplitudes(time, value, REFERENCE_HZ, 37e-9, 40)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.005)
    assert amplitudes[1] == pytest.approx(0.3e-3, rel=0.01)
    assert amplitudes[2] < 0.02e-3


def test_spur_of_known_level():
    print("spur: 1 mV at 125 MHz with 84 MHz/V at clk_out is -69.47 dBc")
    time = uneven_grid(400e-9)
    amplitude = spur.tone_amplitude(time, control_voltage(time, 1e-3), REFERENCE_HZ, 10e-9, 40)
    level = spur.fm_spur_dbc(84e6, amplitude, REFERENCE_HZ)
    assert level == pytest.approx(20 * math.log10(84e6 * 1e-3 / 2 / REFERENCE_HZ), abs=0.05)
    assert level == pytest.approx(-69.47, abs=0.05)
    assert spur.fm_spur_dbc(84e6, 2e-3, REFERENCE_HZ) - spur.fm_spur_dbc(84e6, 1e-3, REFERENCE_HZ) == pytest.approx(6.02, abs=0.01)
    assert spur.fm_spur_dbc(84e6, 1e-3, 2 * REFERENCE_HZ) == pytest.approx(level - 6.02, abs=0.01)


def test_output_halves_the_tank_index():
    print("spur: 168 MHz/V at the tank and 1 mV, 0.5 mV at 125 and 250 MHz")
    spurs = spur.output_spurs(168e6, [1e-3, 0.5e-3])
    assert spurs[1] == pytest.approx(-69.47, abs=0.05)
    assert spurs[2] == pytest.approx(-69.47 - 12.04, abs=0.05)


def test_fm_index_of_known_value():
    print("spur: FM sideband of a carrier with index 0.02 against the narrow-band formula")
    modulation = 10e6
    carrier = 16 * modulation
    index = 0.02
    time = uneven_grid(2e-6, step=0.2e-9, seed=3)
    wave = np.cos(2 * np.pi * carrier * time + index * np.sin(2 * np.pi * modulation * time))
    main = spur.tone_amplitude(time, wave, carrier, 0.1e-6, int(1.5e-6 * carrier))
    side = spur.tone_amplitude(time, wave, carrier + modulation, 0.1e-6, int(1.5e-6 * (carrier + modulation)))
    measured = 20 * math.log10(side / main)
    # J1(0.02) / J0(0.02) = 0.010000 / 0.999900
    assert measured == pytest.approx(20 * math.log10(0.0100005), abs=0.05)
    kvco = index * modulation / 1e-3
    assert spur.fm_spur_dbc(kvco, 1e-3, modulation) == pytest.approx(measured, abs=0.05)


def test_worst_spur_in_both_orders():
    print("spur: the highest of two unequal spurs, in both orders")
    assert spur.worst_spur({"n27p86 harmonic 1": -60.0, "n28 harmonic 1": -55.0}) == ("n28 harmonic 1", -55.0)
    assert spur.worst_spur({"n28 harmonic 1": -55.0, "n27p86 harmonic 1": -60.0}) == ("n28 harmonic 1", -55.0)
    assert spur.worst_spur({"a": -50.0, "b": -70.0}) == ("a", -50.0)


def test_pump_currents_and_mismatch():
    print("spur: up 260 uA and down 240 uA with -3 fC of reset charge give +8% mismatch, DAC gains 0.95 and 0.75")
    rows, _, _ = spur.pulse_stimulus(1.5e-9, 8)
    period = 8e-9 / 13.93
    reset = -3e-15
    lsb = 250e-6 * period / 16
    charge = [reset - 1e-15, reset + 260e-6 * 1.5e-9, reset - 240e-6 * 1.5e-9, reset, reset - 0.95 * 8 * lsb, reset + 0.75 * 8 * lsb]
    up, down, zero, positive, negative = spur.pulse_currents(rows, charge, period)
    assert up == pytest.approx(260e-6, rel=1e-9)
    assert down == pytest.approx(240e-6, rel=1e-9)
    assert zero == pytest.approx(reset, rel=1e-9, abs=0)
    assert positive == pytest.approx(0.95, rel=1e-9)
    assert negative == pytest.approx(0.75, rel=1e-9)
    assert spur.mismatch_pct(up, down) == pytest.approx(8.0, rel=1e-9)
    assert spur.mismatch_pct(down, up) == pytest.approx(-8.0, rel=1e-9)


def test_predicted_offset():
    print("spur: -5 fC at zero phase and 250 uA balance 20 ps late; a weak negative DAC moves it later")
    phase, codes, period = spur.edge_plan(spur.SETTINGS["n27p86"], 40, 16)
    exact = codes * period / 16
    offset = spur.predicted_offset(exact, codes, period, (250e-6, 250e-6, -5e-15, 1.0, 1.0))
    assert offset == pytest.approx(20e-12, rel=1e-6, abs=0)
    weak = spur.predicted_offset(exact, codes, period, (250e-6, 250e-6, -5e-15, 1.0, 0.7))
    assert weak > offset + 5e-12
    strong = spur.predicted_offset(exact, codes, period, (250e-6, 250e-6, -5e-15, 0.7, 1.0))
    assert strong < offset - 5e-12


def test_balance_step_lands_on_a_linear_balance():
    print("spur: 250 uA through zero at 37 ps, one step from 10 ps and from 60 ps")
    slope = 250e-6
    balance = 37e-12

    def charge(offset, gain=slope):
        return gain * (offset - balance)

    for offset in (10e-12, 60e-12):
        found = spur.balance_step(offset, charge(offset), slope)
        assert found * 1e12 == pytest.approx(37.0, abs=1e-6)


def test_balance_step_with_slope_errors_of_both_signs():
    print("spur: true slope 20% below and 20% above the 250 uA assumed, one step from 10 ps, balance at 37 ps")
    balance = 37e-12
    offset = 10e-12
    below = spur.balance_step(offset, 200e-6 * (offset - balance), 250e-6)
    above = spur.balance_step(offset, 300e-6 * (offset - balance), 250e-6)
    # short of the balance on the first run's side, then past it
    assert below * 1e12 == pytest.approx(37.0 - 0.2 * 27.0, abs=1e-6)
    assert above * 1e12 == pytest.approx(37.0 + 0.2 * 27.0, abs=1e-6)
    residual_below = 200e-6 * (below - balance) * 1e15
    residual_above = 300e-6 * (above - balance) * 1e15
    assert residual_below == pytest.approx(-1.08, abs=1e-6)
    assert residual_above == pytest.approx(1.62, abs=1e-6)


@pytest.mark.parametrize("arguments", [
    (10e-12, float("nan"), 250e-6), (float("inf"), 1e-15, 250e-6), (10e-12, 1e-15, float("nan")),
    (10e-12, 1e-15, 0.0), (10e-12, 1e-15, -250e-6), (10e-12, 50e-15, 250e-6)])
def test_balance_step_refuses_garbled_inputs(arguments):
    print(f"spur: balance step from {arguments} fails")
    with pytest.raises(spur.SpurError):
        spur.balance_step(*arguments)


def test_model_slope_follows_the_late_side():
    print("spur: 240 uA up and 260 uA down, every edge late, every edge early, half of each")
    pump = (240e-6, 260e-6, 0.0, 1.0, 1.0)
    phase = np.array([-20e-12, -10e-12, 10e-12, 20e-12])
    assert spur.model_slope(phase, pump, 30e-12) * 1e6 == pytest.approx(240, abs=1e-9)
    assert spur.model_slope(phase, pump, -30e-12) * 1e6 == pytest.approx(260, abs=1e-9)
    assert spur.model_slope(phase, pump, 0.0) * 1e6 == pytest.approx(250, abs=1e-9)


def test_mash_sequence():
    print("spur: the MASH at N = 27.86 and at F = 1.0")
    # pins through reset hold modulus 13 and code 0, then the first four edges
    moduli, codes = spur.mash(spur.SETTINGS["n27p86"], 4, 16, skip=0)
    assert [13, *moduli] == [13, 15, 14, 14, 13]
    assert [0, *codes] == [0, -14, 2, 3, 5]
    moduli, codes = spur.mash(spur.SETTINGS["n27p86"], 4000, 16)
    assert np.mean(moduli) == pytest.approx(13.93, abs=2e-3)
    assert set(moduli) <= {12, 13, 14, 15}
    assert np.abs(codes).max() <= 17
    moduli, codes = spur.mash(spur.SETTINGS["n28"], 4000, 16)
    assert np.mean(moduli) == pytest.approx(14.0, abs=1e-3)
    phase, latched, period = spur.edge_plan(spur.SETTINGS["n27p86"], 200, 23)
    assert period == pytest.approx(8e-9 / 13.93, rel=1e-6, abs=0)
    lsb = period / 16 / (135 / 128)
    assert np.max(np.abs(phase - latched * lsb)) < lsb
    assert np.ptp(phase) > 0.8 * period


def test_default_trim(tmp_path):
    print("spur: the default trim is read from the logic, and a missing one fails")
    assert 0 <= spur.default_trim() < 32
    source = tmp_path / "logic.sv"
    source.write_text("localparam logic [8:0]  DEFAULT_QNC   = {1'b1, 3'd0, 5'd23};\n")
    assert spur.default_trim(source) == 23
    source.write_text("localparam logic [8:0]  DEFAULT_SSC = 9'd0;\n")
    with pytest.raises(spur.SpurError):
        spur.default_trim(source)
    with pytest.raises(spur.SpurError):
        spur.default_trim(tmp_path / "none.sv")


def test_stimulus_places_divider_edges():
    print("spur: divider edges at the reference plus offset plus the MASH phase")
    phase, codes, period = spur.edge_plan(spur.SETTINGS["n27p86"], 12, 16)
    lines, reference, divider = spur.stimulus(phase, codes, period, 25e-12)
    assert np.allclose((divider - reference[:12]) * 1e12, (phase + 25e-12) * 1e12, rtol=0, atol=1e-3)
    assert "pwl(" in lines["strobe_q"] and "pwl(" in lines["dac5"]
    assert set(lines) == {"ref", "fdiv_b", "strobe_q", "dac0", "dac1", "dac2", "dac3", "dac4", "dac5"}


def test_stimulus_code_lines_carry_the_unit_count():
    print("spur: code lines carry code + 20, changing at the pin time after the divider edge")
    phase = np.zeros(4)
    codes = np.array([0, 17, -17, 5])
    lines, _, divider = spur.stimulus(phase, codes, 0.57e-9, 0.0)

    def level(text, instant):
        words = text[len("pwl("):-1].split()
        times = np.array([float(word) for word in words[0::2]])
        values = np.array([0.0 if word == "0" else 1.0 for word in words[1::2]])
        return int(np.interp(instant, times, values) > 0.5)

    # the code written after divider edge k is in force from the pin time on
    for k, code in enumerate(codes[1:]):
        settled = divider[k] + spur.edges.DAC_PIN_TIME + spur.LOGIC_EDGE
        word = sum(level(lines[f"dac{bit}"], settled) << bit for bit in range(6))
        assert word == code + 20
        before = divider[k] + spur.edges.DAC_PIN_TIME - spur.LOGIC_EDGE
        assert sum(level(lines[f"dac{bit}"], before) << bit for bit in range(6)) == codes[k] + 20
    with pytest.raises(spur.edges.MeasureError):
        spur.stimulus(phase, np.array([0, 44, 0, 0]), 0.57e-9, 0.0)


@pytest.mark.parametrize("case", ["nan", "backwards", "short", "outside", "fraction", "coarse", "lengths"])
def test_garbled_waveform_fails(case):
    print(f"spur: garbled waveform, {case}")
    time = uneven_grid(400e-9)
    value = control_voltage(time, 1e-3)
    start, cycles = 10e-9, 40
    if case == "nan":
        value[500] = np.nan
    elif case == "backwards":
        time[300], time[301] = time[301], time[300]
    elif case == "short":
        time, value = time[:10], value[:10]
    elif case == "outside":
        start = 100e-9
    elif case == "fraction":
        cycles = 39.5
    elif case == "coarse":
        time, value = time[::200], value[::200]
    elif case == "lengths":
        value = value[:-1]
    with pytest.raises(spur.SpurError):
        spur.tone_amplitude(time, value, REFERENCE_HZ, start, cycles)


@pytest.mark.parametrize("arguments", [(84e6, -1e-3, 125e6), (84e6, 1e-3, 0.0), (float("nan"), 1e-3, 125e6), (84e9, 1.0, 125e6)])
def test_bad_spur_inputs_fail(arguments):
    print(f"spur: FM spur of {arguments} fails")
    with pytest.raises(spur.SpurError):
        spur.fm_spur_dbc(*arguments)


def test_bad_choices_fail():
    print("spur: no spur, a NaN spur, a garbled pulse run")
    with pytest.raises(spur.SpurError):
        spur.worst_spur({})
    with pytest.raises(spur.SpurError):
        spur.worst_spur({"a": float("nan"), "b": -60.0})
    rows, _, _ = spur.pulse_stimulus()
    with pytest.raises(spur.SpurError):
        spur.pulse_currents(rows, [0.0, np.nan, 0.0, 0.0, 0.0, 0.0], 574e-12)
    with pytest.raises(spur.SpurError):
        spur.pulse_currents(rows[:3], [0.0, 1e-15, 0.0], 574e-12)
    with pytest.raises(spur.SpurError):
        spur.pulse_currents(rows[::-1], [0.0] * 6, 574e-12)
    with pytest.raises(spur.SpurError):
        spur.mismatch_pct(-250e-6, 250e-6)


@pytest.mark.parametrize("levels, worst", [
    ({"n27p86": {1: -61.5, 2: -70.2}, "n28": {1: -64.0, 2: -75.3}}, -61.5),
    ({"n27p86": {1: -70.2, 2: -61.5}, "n28": {1: -64.0, 2: -75.3}}, -61.5),
    ({"n27p86": {1: -70.2, 2: -75.3}, "n28": {1: -64.0, 2: -61.5}}, -61.5),
    ({"n27p86": {1: -75.3, 2: -70.2}, "n28": {1: -61.5, 2: -64.0}}, -61.5),
])
def test_spur_row_is_the_worst_of_every_setting_and_harmonic(monkeypatch, levels, worst):
    print(f"spur: the row is {worst} dBc from {levels}")
    locks = {"n27p86": (1.21, 150e6), "n28": (1.23, 152e6)}
    monkeypatch.setattr(spur.Bench, "lock", lambda self: (4, 1.25, locks, 0.2))
    monkeypatch.setattr(spur.Bench, "pump_currents", lambda self, lock_v, load_pf: (250e-6, 245e-6, -3e-15, 1.0, 1.0))
    monkeypatch.setattr(spur.Bench, "run_setting",
                        lambda self, setting, lock_v, kvco, load_pf, pump: (levels[setting], {}))
    figures = spur.Bench(None).measure()
    assert figures["spur_dbc"] == worst
    assert figures["n28_h2_dbc"] == levels["n28"][2]
