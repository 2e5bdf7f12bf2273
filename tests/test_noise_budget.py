"""Known answers for the noise budget."""

import numpy as np
import pytest

from model import noise_budget as budget

CARRIER = 3.4825e9
ICP = 250e-6


def test_white_phase_noise_jitter():
    print("noise: -140 dBc/Hz flat, 10 kHz to 20 MHz")
    frequency = budget.integration_grid()
    density = np.full(len(frequency), 2e-14)
    expected = np.sqrt(2e-14 * (2e7 - 1e4)) / (2 * np.pi * CARRIER)
    assert budget.jitter_s(frequency, density, CARRIER) == pytest.approx(expected, rel=1e-3, abs=0)
    assert expected == pytest.approx(28.9e-15, rel=0.01, abs=0)


def test_jitter_refuses_bad_density():
    frequency = budget.integration_grid()
    with pytest.raises(budget.BudgetError):
        budget.jitter_s(frequency, -np.ones(len(frequency)), CARRIER)
    with pytest.raises(budget.BudgetError):
        budget.jitter_s(frequency[::-1], np.ones(len(frequency)), CARRIER)


def test_sine_isf_rms():
    print("noise: a pure sine ISF has Gamma_rms of 1/sqrt(2)")
    phase = np.arange(64) / 64
    assert budget.gamma_rms(np.cos(2 * np.pi * phase)) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert budget.gamma_rms(0.5 + 0 * phase) == pytest.approx(0.5)
    with pytest.raises(budget.BudgetError):
        budget.gamma_rms([np.nan, 1.0])


def test_fourier_fit_of_uneven_samples():
    rng = np.random.default_rng(3)
    phase = np.sort(rng.random(16))
    values = 0.2 + np.cos(2 * np.pi * phase) - 0.3 * np.sin(4 * np.pi * phase)
    coefficients = budget.fourier_fit(phase, values)
    assert budget.fourier_eval(coefficients, [0.0, 0.25, 0.5]) == pytest.approx([1.2, 0.2, -0.8], abs=1e-9)


def test_lc_tank_phase_noise_by_isf():
    print("noise: ideal LC tank with its parallel loss, against the closed form")
    capacitance, resistance, amplitude, temperature = 2e-12, 500.0, 0.4, 300.0
    phase = np.arange(32) / 32
    sensitivity = np.cos(2 * np.pi * phase) / (capacitance * amplitude)
    white = np.mean(sensitivity ** 2) * 4 * budget.BOLTZMANN * temperature / resistance
    noise = {"white_rad2_per_s2_hz": white, "frequency": np.array([1e3, 1e9]), "excess_rad2_per_s2_hz": np.zeros(2)}
    offset = 1e6
    single_sideband = budget.oscillator_phase_density(noise, np.array([offset]))[0] / 2
    closed_form = budget.BOLTZMANN * temperature / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offset) ** 2)
    assert single_sideband == pytest.approx(closed_form, rel=1e-9, abs=0)


def test_crossings_of_a_sampled_sine():
    period = 1 / CARRIER
    time = np.arange(0, 20 * period, period / 200)
    signal = np.sin(2 * np.pi * (time / period - 0.1))
    edges = budget.crossings(time, signal)
    assert edges[:5] == pytest.approx(period * (0.1 + np.arange(5)), abs=1e-16)


def test_phase_steps_recovered():
    print("noise: kick shifts of known size, in both signs")
    period = 1 / CARRIER
    count = np.arange(200)
    kicks = period * (20.3 + 40 * np.arange(4))
    shifts = np.array([0.3e-12, -0.2e-12, 0.1e-12, -0.4e-12])
    edges = count * period + 1e-12
    for start, shift in zip(kicks, shifts):
        edges = np.where(edges > start, edges + shift, edges)
    found, found_period = budget.phase_steps(edges, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert found_period == pytest.approx(period, rel=1e-9, abs=0)


def test_n_side_is_half_a_cycle_on():
    tank = budget.fourier_fit(np.arange(16) / 16, np.cos(2 * np.pi * np.arange(16) / 16))
    zero = np.zeros(len(tank))
    weights = budget.node_weights({"nodes": {"tank_p": {"fourier": tank}, "xvco.base_p": {"fourier": zero},
                                             "xvco.emitter": {"fourier": zero}}}, 0.0)
    assert weights[:2] == pytest.approx([1.0, -1.0], abs=1e-9)


def test_white_charge_sequence_density():
    print("noise: white charge per cycle, flat density 2 sigma^2 f_ref")
    rng = np.random.default_rng(1)
    sigma = 1e-15
    frequency = np.logspace(5, 7, 20)
    density = budget.sequence_density(rng.normal(0, sigma, 1 << 17), frequency)
    assert np.mean(density) == pytest.approx(2 * sigma ** 2 * budget.REFERENCE_HZ, rel=0.05, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.sequence_density(np.zeros(100), frequency)


def test_mash_phase_is_first_order_shaped():
    print("noise: MASH 1-1 phase, uncancelled, rms 1/sqrt(6) of an input period")
    fraction = budget.fraction_code()
    steps, codes = budget.mash_sequence(fraction, cycles=1 << 16)
    assert set(np.unique(steps).tolist()) <= {-1, 0, 1, 2}
    phase = budget.mash_phase(steps, fraction)
    assert np.std(phase) == pytest.approx(1 / np.sqrt(6), rel=0.03)

    # density of the uncancelled charge at a quarter of the reference rate
    charge = ICP * budget.MMD_PERIOD_S * phase
    band = np.linspace(0.2, 0.3, 50) * budget.REFERENCE_HZ
    measured = np.mean(budget.sequence_density(charge, band))
    expected = np.mean(2 * budget.REFERENCE_HZ * (ICP * budget.MMD_PERIOD_S) ** 2 / 12
                       * 4 * np.sin(np.pi * band / budget.REFERENCE_HZ) ** 2)
    assert measured == pytest.approx(expected, rel=0.1, abs=0)


def test_code_follows_the_phase():
    fraction = budget.fraction_code()
    steps, codes = budget.mash_sequence(fraction, cycles=1 << 14, trim=16)  # unity scale
    phase = budget.mash_phase(steps, fraction)
    aligned = np.std(16 * phase - codes)
    assert aligned == pytest.approx(1 / np.sqrt(6), rel=0.05)
    assert np.std(16 * phase - np.roll(codes, 1)) > 10 * aligned


def test_trim_scales_the_code():
    fraction = budget.fraction_code()
    _, plain = budget.mash_sequence(fraction, cycles=1 << 14, trim=16)
    _, low = budget.mash_sequence(fraction, cycles=1 << 14, trim=0)
    assert np.std(low) / np.std(plain) == pytest.approx(112 / 128, rel=0.03)
    with pytest.raises(budget.BudgetError):
        budget.mash_sequence(fraction, cycles=16, trim=40)


def test_dither_changes_the_sequence():
    fraction = budget.fraction_code()
    dithered, _ = budget.mash_sequence(fraction, cycles=4096)
    plain, _ = budget.mash_sequence(fraction, cycles=4096, dither=False)
    assert np.count_nonzero(dithered != plain) > 0
    assert np.sum(dithered) == pytest.approx(np.sum(plain), abs=2)


def test_cancellation_leaves_the_truncation():
    print("noise: ideal DAC leaves rms 1/sqrt(6) of an LSB; a swapped sign doubles the phase charge")
    fraction = budget.fraction_code()
    steps, codes = budget.mash_sequence(fraction, cycles=1 << 15)
    timing = budget.mash_phase(steps, fraction) * budget.MMD_PERIOD_S
    table = np.arange(-31, 32)
    lsb = ICP / 16 * budget.MMD_PERIOD_S
    residue, _ = budget.residue_charge(timing, codes, ICP, ICP, budget.NO_LEAD, table, table * lsb)
    assert np.std(residue) == pytest.approx(lsb / np.sqrt(6), rel=0.05, abs=0)
    bare, _ = budget.residue_charge(timing, codes, ICP, ICP, budget.NO_LEAD, table, table * lsb, cancel=False)
    swapped, _ = budget.residue_charge(timing, codes, ICP, ICP, budget.NO_LEAD, table, -table * lsb)
    assert np.std(swapped) == pytest.approx(2 * np.std(bare), rel=0.05, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.residue_charge(timing, codes, ICP, ICP, budget.NO_LEAD, table[:40], table[:40] * lsb)


def test_balance_offset_in_both_orders():
    print("noise: static offset that balances unequal up and down currents")
    timing = np.array([100e-12, -100e-12] * 50)
    offset = budget.balance_offset(timing, 2.0, 1.0, budget.NO_LEAD, np.zeros(len(timing)))
    assert offset == pytest.approx(-100e-12 / 3, rel=1e-6, abs=0)
    offset = budget.balance_offset(timing, 1.0, 2.0, budget.NO_LEAD, np.zeros(len(timing)))
    assert offset == pytest.approx(100e-12 / 3, rel=1e-6, abs=0)


def test_mismatch_folds_noise_down():
    fraction = budget.fraction_code()
    steps, codes = budget.mash_sequence(fraction, cycles=1 << 16)
    timing = budget.mash_phase(steps, fraction) * budget.MMD_PERIOD_S
    table = np.arange(-31, 32)
    lsb = ICP / 16 * budget.MMD_PERIOD_S
    frequency = np.logspace(4.5, 6, 10)
    matched, _ = budget.residue_charge(timing, codes, ICP, ICP, budget.NO_LEAD, table, table * lsb)
    folded, _ = budget.residue_charge(timing, codes, 1.05 * ICP, 0.95 * ICP, budget.NO_LEAD, table, table * lsb)
    assert np.mean(budget.sequence_density(folded, frequency)) > 10 * np.mean(budget.sequence_density(matched, frequency))


def test_pump_charge_without_lead_is_current_times_width():
    timing = np.random.default_rng(5).uniform(-1e-9, 1e-9, 1000)
    plain = np.where(timing > 0, 254e-6 * timing, 246e-6 * timing)
    for lead in (budget.NO_LEAD, (0.0, 84e-12, 0.0, 19e-12)):
        assert np.array_equal(budget.pump_charge(timing, 254e-6, 246e-6, lead), plain)


def test_pump_charge_with_lead():
    print("noise: 100 and 200 uA, +10 fC over 100 ps up and -4 fC over 20 ps down")
    lead = (10e-15, 100e-12, -4e-15, 20e-12)
    timing = np.array([100, 50, 1000, 0, -20, -1000]) * 1e-12
    charge = budget.pump_charge(timing, 100e-6, 200e-6, lead) * 1e15
    expected = [10 + 10 * (1 - np.exp(-1)), 5 + 10 * (1 - np.exp(-0.5)), 100 + 10 * (1 - np.exp(-10)), 0.0,
                -4 - 4 * (1 - np.exp(-1)), -204.0]
    assert charge == pytest.approx(expected, abs=1e-9)
    assert charge == pytest.approx([16.3212056, 8.9346934, 109.9995460, 0.0, -6.5284822, -204.0], abs=1e-6)


def test_lead_charge_is_the_residue_of_alternating_pulses():
    print("noise: DAC-cancelled pulses of alternating sign leave half the lead charges' difference, +-7 fC")
    table = np.arange(-31, 32)
    lsb = ICP / 16 * budget.MMD_PERIOD_S
    codes = np.array([4, -4] * 8)
    timing = codes / 16 * budget.MMD_PERIOD_S
    lead = (10e-15, 1e-12, -4e-15, 1e-12)
    residue, offset = budget.residue_charge(timing, codes, ICP, ICP, lead, table, table * lsb)
    assert residue * 1e15 == pytest.approx([7.0, -7.0] * 8, abs=1e-9)
    assert offset * 1e12 == pytest.approx(-12.0, abs=1e-9)
    plain, _ = budget.residue_charge(timing, codes, ICP, ICP, budget.NO_LEAD, table, table * lsb)
    assert plain * 1e15 == pytest.approx(np.zeros(16), abs=1e-9)


def test_lead_from_the_fit_record():
    record = {"up_lead_fc": 10.0, "up_lead_ps": 84.0, "down_lead_fc": -3.3, "down_lead_ps": 19.0}
    up_c, up_s, down_c, down_s = budget.pump_lead(record)
    assert (up_c * 1e15, up_s * 1e12, down_c * 1e15, down_s * 1e12) == pytest.approx((10.0, 84.0, -3.3, 19.0), abs=1e-12)
    for key in record:
        with pytest.raises(budget.BudgetError):
            budget.pump_lead({k: v for k, v in record.items() if k != key})
    for garbled in ({"up_lead_fc": "x"}, {"down_lead_fc": None}, {"up_lead_fc": float("nan")}, {"down_lead_ps": 0.0},
                    {"up_lead_ps": -84.0}):
        with pytest.raises(budget.BudgetError):
            budget.pump_lead(record | garbled)
    with pytest.raises(budget.BudgetError):
        budget.pump_lead(None)


def test_pump_duties():
    timing = np.array([200e-12, -100e-12])
    codes = np.array([8, -8])
    duties = budget.pump_duties(timing, codes)
    assert duties["up"] == pytest.approx(100e-12 / 8e-9)
    assert duties["down"] == pytest.approx(50e-12 / 8e-9)
    assert duties["dac"] == pytest.approx(budget.MMD_PERIOD_S / 8e-9)
    assert sum(duties[s] for s in ("up", "down", "both", "off", "dac")) == pytest.approx(1.0)
    assert duties["off"] == pytest.approx(1 - (150e-12 + 150e-12 + budget.MMD_PERIOD_S) / 8e-9)


def test_dac_standing_charge_line():
    print("noise: the DAC line is the strobe state's own excess over idle, times the strobe duty")
    duties = {"off": 0.8, "up": 0.05, "down": 0.04, "both": 0.02, "dac": 0.09}
    density = {"off": np.array([10.0, 4.0]), "up": np.array([30.0, 30.0]), "down": np.array([20.0, 20.0]),
               "both": np.array([50.0, 50.0]), "dac": np.array([70.0, 3.0])}
    bias = {"off": np.array([2.0, 1.0]), "up": np.array([3.0, 3.0]), "down": np.array([2.0, 2.0]),
            "both": np.array([5.0, 5.0]), "dac": np.array([12.0, 1.0])}
    lines = budget.pump_lines(duties, density, bias)
    # own noise: dac 58 and 2, off 8 and 3, so the excess is 50 and none
    assert lines["dac"] == pytest.approx([0.09 * 50, 0.0])
    total = sum(duties[state] * density[state] for state in density)
    assert lines["bias"] == pytest.approx(sum(duties[state] * bias[state] for state in bias))
    assert lines["pump"] + lines["dac"] + lines["bias"] == pytest.approx(total)
    swapped = dict(density, dac=density["off"], off=density["dac"])
    assert budget.pump_lines(duties, swapped, bias)["dac"][0] == pytest.approx(0.0)
    with pytest.raises(budget.BudgetError):
        budget.pump_lines({k: v for k, v in duties.items() if k != "dac"}, density, bias)


def test_short_pulse_ratio_about_the_held_mean():
    print("noise: up and down keep the held mean and take the short pulses' 3.3% mismatch, either sign")
    up, down = budget.short_pulse_currents({"icp_up_ua": 254.125, "icp_down_ua": 245.875}, 250e-6)
    assert up * 1e6 == pytest.approx(254.125, abs=1e-9)
    assert down * 1e6 == pytest.approx(245.875, abs=1e-9)
    up, down = budget.short_pulse_currents({"icp_up_ua": 122.0, "icp_down_ua": 128.0}, 200e-6)
    assert up * 1e6 == pytest.approx(195.2, abs=1e-9)
    assert down * 1e6 == pytest.approx(204.8, abs=1e-9)
    for garbled in ({"icp_up_ua": 250.0}, {"icp_up_ua": "x", "icp_down_ua": 250.0}, {"icp_up_ua": -1.0, "icp_down_ua": 250.0}):
        with pytest.raises(budget.BudgetError):
            budget.short_pulse_currents(garbled, 250e-6)


def test_code_table_covers_the_mash_at_every_trim():
    print("noise: the charge table's codes reach the MASH's largest, and the pins carry code + 20")
    fraction = budget.fraction_code()
    _, codes = budget.mash_sequence(fraction, cycles=1 << 14, trim=31)
    assert np.max(np.abs(codes)) <= budget.LARGEST_CODE
    assert set(np.unique(codes).tolist()) <= set(budget.CODES)
    assert budget.CODE_SEQUENCE[:5] == [0, 1, 0, -1, 0]
    assert "vdac2 dac2_level 0 dc 1.2" in budget.logic_sources(1.2)
    assert "vdac4 dac4_level 0 dc 1.2" in budget.logic_sources(1.2)
    assert "vdac5 dac5_level 0 dc 0" in budget.logic_sources(1.2)


def test_transfers_at_the_extremes():
    frequency = np.array([1e3, 1e9])
    impedance = np.array([1e6 + 0j, 1e3 + 0j])
    gain = np.array([1e6 + 0j, 1e-6 + 0j])
    transfer = budget.transfers(frequency, impedance, 145e6, gain)
    assert abs(transfer["oscillator"][0]) == pytest.approx(1e-6, rel=1e-3)
    assert abs(transfer["oscillator"][1]) == pytest.approx(1.0, rel=1e-3)
    assert abs(transfer["voltage"][1]) == pytest.approx(145e6 / 1e9, rel=1e-3)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_fit({"vmid_v": 1.25})
    with pytest.raises(budget.BudgetError):
        budget.read_fit({"vco": {}, "vmid_v": "x", "icp_up_ua": 250, "icp_down_ua": 250})
    path = tmp_path / "noise.txt"
    path.write_text("1e3 nan\n")
    with pytest.raises(budget.BudgetError):
        budget.read_spectrum(path)
    with pytest.raises(budget.BudgetError):
        budget.read_spectrum(tmp_path / "missing.txt")
    path = tmp_path / "kicks.txt"
    path.write_text("time v(tank_p)\n0 1\n1 2\n")
    with pytest.raises(budget.BudgetError):
        budget.read_columns(path, ["time", "v(tank_n)"])
    with pytest.raises(budget.BudgetError):
        budget.phase_steps(np.arange(5.0), np.array([1.5]), 1.0)


def test_dac_gain_by_sign_in_both_orders():
    codes = np.arange(-31, 32)
    lsb = ICP / 16 * budget.MMD_PERIOD_S
    for positive, negative in ((0.9, 1.1), (1.1, 0.9)):
        charges = np.where(codes > 0, positive, negative) * codes * lsb
        assert budget.dac_gain((codes, charges), ICP, 1) == pytest.approx(positive)
        assert budget.dac_gain((codes, charges), ICP, -1) == pytest.approx(negative)


def test_total_jitter_is_the_root_sum_square():
    print("noise: 0.3 ps and 0.4 ps from two sources make 0.5 ps, and a third of 1.2 ps makes 1.3 ps")
    assert budget.total_jitter_s({"vco": 0.3e-12, "pump": 0.4e-12}) * 1e12 == pytest.approx(0.5, rel=1e-9)
    assert budget.total_jitter_s({"mash": 1.2e-12, "vco": 0.3e-12, "pump": 0.4e-12}) * 1e12 == pytest.approx(1.3, rel=1e-9)
